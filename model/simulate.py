import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.mismatch import MismatchError, read_raw
from model.netlist import NetlistError, read_subcircuits

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"
MODES = ("hl", "lp")
CONDITIONS = ("static", "running", "dpquiet")

# AC GRID
GRID_STEP = 10e6      # the two-tone frame's bin
GRID_BINS = 820       # 0 to 8.19 GHz, past the third harmonic of the tones
LOOP_FREQUENCY = 10e6
REFER_START, REFER_STEP, REFER_POINTS = 25e6, 50e6, 241   # 25 MHz to 12.025 GHz, holds n LO +- 25 MHz

# SWEEPS AROUND THE OPERATING POINT
GATE_SPAN, GATE_STEP = 0.08, 0.005
DRAIN_LOW, DRAIN_HIGH, DRAIN_STEP = -0.1, 0.4, 0.025
BIAS_DRAIN_SPAN, BIAS_DRAIN_STEP = 0.1, 0.01
SWITCH_DIFF = 0.002
SWITCH_SPAN, SWITCH_STEP = 1.0, 0.025    # common LO level from vdd - 1 V up to vdd
LOAD_STEP = 0.01

# LO BUFFER RUN
LO_LEAD_IN, LO_STOP, LO_STEP = 10e-9, 20e-9, 2e-12
LO_FREQUENCY = 2.4e9

# DP HOLD
# The two-tone bench's 20 pF of MIM per drain (11 squares of 30 um), here behind a
# resistor that the control block switches between 1 mohm and 1 Tohm.
HOLD_UNITS = 11
HOLD_ON, HOLD_OFF = 1e-3, 1e12


class ModelError(Exception):
    pass


# CORE NODES

@dataclass(frozen=True)
class Nodes:
    g1: str
    g2: str
    gb1: str
    gb2: str
    dp: str = "xcore.dp"
    dn: str = "xcore.dn"


def core_nodes(netlist):
    """Gate nodes of the core as a top deck reaches them: flat names when extracted."""
    try:
        subcircuits = read_subcircuits(Path(netlist).read_text())
    except OSError as error:
        raise ModelError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    except NetlistError as error:
        raise ModelError(f"netlist {netlist}: {error}") from None
    if "lunmix_core" not in subcircuits:
        raise ModelError(f"netlist {netlist} has no lunmix_core")
    words = {word for line in subcircuits["lunmix_core"][1] for word in line.split()}
    if "xgm_g1" in words:
        prefix = "xcore.xgm_"
    elif "lunmix_gm" in words and "lunmix_gm" in subcircuits:
        prefix = "xcore.xgm."
    else:
        raise ModelError(f"netlist {netlist}: lunmix_core has neither xgm_g1 nor an xgm instance")
    return Nodes(*(prefix + name for name in ("g1", "g2", "gb1", "gb2")))


def split_return(netlist):
    """True when the bias bank has its own NR port, so NB and NR are apart at the top."""
    subcircuits = read_subcircuits(Path(netlist).read_text())
    if "lunmix_bias" not in subcircuits:
        raise ModelError(f"netlist {netlist} has no lunmix_bias")
    return "nr" in subcircuits["lunmix_bias"][0]


def loop_probe(netlist):
    """The node on the bias bank's side of the loop probe."""
    return "nrb" if split_return(netlist) else "nbx"


# RUNNING NGSPICE

@dataclass
class Deck:
    name: str
    workdir: Path
    folder: Path
    process: subprocess.Popen
    log: object


def start(workdir, name, text):
    """ngspice in batch mode on one deck, in a run folder of its own (workdir/name)."""
    # ngspice reads .spiceinit as it starts, so a folder shared with a deck that is
    # still starting could hand it a half-written file (a negative Pclm in the LO buffer).
    workdir = Path(workdir).resolve()
    folder = workdir / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return Deck(name, workdir, folder, process, log)


def wait(deck):
    """Exit code and log text of a started deck; what it wrote moves up into its workdir."""
    code = deck.process.wait()
    deck.log.close()
    own = {".spiceinit", f"{deck.name}.sp", f"{deck.name}.log"}
    for path in deck.folder.iterdir():
        if path.name not in own:
            path.replace(deck.workdir / path.name)
    return code, (deck.folder / f"{deck.name}.log").read_text(errors="replace")


def finish(deck):
    code, log = wait(deck)
    where = f"{deck.name}/{deck.name}.log"
    if code != 0:
        raise ModelError(f"deck {deck.name}: ngspice exited with {code}, see {where}")
    # ngspice reports some netlist faults and still exits with 0
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise ModelError(f"deck {deck.name}: {line.strip()} (see {where})")


def run(workdir, name, text):
    finish(start(workdir, name, text))


# STRICT READING

def read_plot(path, names, points=None):
    """The single plot of an ngspice ASCII raw file, as the named vectors, every value finite."""
    path = Path(path)
    try:
        plots = read_raw(path)
    except MismatchError as error:
        raise ModelError(str(error)) from None
    if len(plots) != 1:
        raise ModelError(f"{path}: {len(plots)} plots, expected one")
    found = plots[0]["vectors"]
    vectors = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise ModelError(f"{path}: no vector {name}")
        values = found[key]
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} is not finite")
        if points is not None and values.size != points:
            raise ModelError(f"{path}: {name} has {values.size} points, expected {points} (short sweep)")
        vectors[name] = values
    return vectors


def read_grid(path, names, start, step, points):
    """An AC plot whose frequencies must be start + k step, k = 0 .. points - 1."""
    vectors = read_plot(path, ["frequency", *names], points)
    expected = start + step * np.arange(points)
    if not np.allclose(vectors["frequency"].real, expected, rtol=1e-9, atol=1e-3):
        raise ModelError(f"{path}: frequencies are not the expected grid")
    return {name: vectors[name] for name in names}


def sweep_points(start, stop, step):
    count = round((stop - start) / step) + 1
    if count < 2 or abs(start + (count - 1) * step - stop) > 1e-9:
        raise ModelError(f"sweep {start} to {stop} by {step} is not whole steps")
    return count


# DECKS

def _hold():
    lines = ["* DP HOLD"]
    for side in "pn":
        lines.append(f"rhold{side} xcore.d{side} hold{side} {HOLD_OFF:g}")
        lines += [f"xhold{side}{unit} hold{side} 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for unit in range(HOLD_UNITS)]
    return "\n".join(lines)


def _grid_ac(points, start, step):
    return f"ac lin {points} {start:.6g} {start + (points - 1) * step:.6g}"


def blocks_deck(header, netlist, nodes):
    """S1 and S3: operating point, then the .ac runs of each mode and LO condition."""
    g = nodes
    probe = loop_probe(netlist)
    bias_ports = "ib nrb" if probe == "nrb" else "ib"
    grid = _grid_ac(GRID_BINS, 0.0, GRID_STEP)
    loop = _grid_ac(1, LOOP_FREQUENCY, GRID_STEP)
    refer = _grid_ac(REFER_POINTS, REFER_START, REFER_STEP)
    operating = (f"v(vdd) v(nr) v(nbx) v({g.g1}) v({g.g2}) v({g.gb1}) v({g.gb2}) v({g.dp}) v({g.dn}) "
                 "v(ifp) v(ifn) v(vbp) i(vsp) i(vsn) i(vib)")
    analyses = [
        # name, sources driven, sweep, vectors
        ("rf", ("vrfp", "vrfn"), grid, f"v({g.g1}) v({g.g2}) v({g.gb1}) v({g.gb2}) v({g.dp}) v({g.dn})"),
        ("env", ("ix",), grid, f"v({g.g1}) v({g.g2}) v({g.gb1}) v({g.gb2})"),
        ("diff", ("idp",), grid, f"v({g.dp}) v({g.dn}) v(ifp) v(ifn)"),
        ("cm", ("icp", "icn"), grid, f"v({g.dp}) v({g.dn})"),
        ("loopv", ("vprobe",), loop, f"v({probe}) v(nr)"),
        ("loopi", ("iprobe",), loop, "i(vprobe)"),
    ]
    control = ["set filetype=ascii", "op", "let vddlevel = v(vdd)", "set vddvalue = $&vddlevel"]
    for mode in MODES:
        control.append(f"alter vmode dc = {'$vddvalue' if mode == 'hl' else 0}")
        for condition in CONDITIONS:
            control += [f"* {mode.upper()} {condition.upper()}",
                        f"alter vlon dc = {0 if condition == 'running' else '$vddvalue'}",
                        *(f"alter rhold{side} = {HOLD_ON if condition == 'dpquiet' else HOLD_OFF:g}" for side in "pn")]
            if condition == "static":
                control += ["op", f"write {mode}_op.raw {operating}"]
            runs = analyses + ([("refer", ("idp",), refer, "v(ifp) v(ifn)")] if condition == "running" else [])
            for name, sources, sweep, vectors in runs:
                control += [f"alter {source} acmag = 1" for source in sources]
                control += [sweep, f"write {mode}_{condition}_{name}.raw {vectors}"]
                control += [f"alter {source} acmag = 0" for source in sources]
    return f"""lunmix model blocks
.include {header}
.include {netlist}

* SUPPLIES AND MODE
vdd vdd 0 {{vdd}}
vmode mode 0 {{vdd}}
iref vdd iref 50u

* QUAD GATES HELD
vlop lop 0 {{vdd}}
vlon lon 0 {{vdd}}

* RF PORT, each half 50 ohm
vrfp erfp 0 dc 0 ac 0
vrfn erfn 0 dc 0 ac 0 180
rrfp erfp rfp 50
rrfn erfn rfn 50

* IF LOAD
cout ifp ifn 2p
rout ifp ifn 10k

xcore rfp rfn lop lon ifp ifn nbx nr sp sn 0 lunmix_core
vsp sp 0 0
vsn sn 0 0
xload ifp ifn vbp vdd 0 lunmix_load
vib ib nbx 0
xbias iref mode {bias_ports} vbp vdd 0 lunmix_bias

* LOOP PROBE
* Series voltage and shunt current injection at the NB and NR join, as in the stability bench.
vprobe nr {probe} dc 0 ac 0
iprobe 0 {probe} dc 0 ac 0

* INJECTIONS
ix nbx 0 dc 0 ac 0
idp {g.dp} {g.dn} dc 0 ac 0
icp {g.dp} 0 dc 0 ac 0
icn {g.dn} 0 dc 0 ac 0

{_hold()}

{OPTIONS}
.control
{chr(10).join(control)}
.endc
.end
"""


def sweep_plan(level, vdd):
    """The .dc sweeps of one mode around its operating point, as (name, command, vectors, points)."""
    nr, nb, ifl = level["nr"], level["nb"], level["if"]
    gate = (nr - GATE_SPAN, nr + GATE_SPAN, GATE_STEP)
    drain = (DRAIN_LOW, DRAIN_HIGH, DRAIN_STEP)
    bias_drain = (nb - BIAS_DRAIN_SPAN, nb + BIAS_DRAIN_SPAN, BIAS_DRAIN_STEP)
    common = (vdd - SWITCH_SPAN, vdd, SWITCH_STEP)
    difference = (-SWITCH_DIFF, SWITCH_DIFF, SWITCH_DIFF)
    load = (ifl - LOAD_STEP, ifl + LOAD_STEP, LOAD_STEP)

    def dc(*pairs):
        words = " ".join(f"{source} {start:.6f} {stop:.6f} {step:.6f}" for source, (start, stop, step) in pairs)
        count = 1
        for _, span in pairs:
            count *= sweep_points(*span)
        return f"dc {words}", count

    return [("main", *dc(("vnrs", gate), ("vdps", drain))),
            ("bias", *dc(("vnrs", gate), ("vnbs", bias_drain))),
            ("switch", *dc(("vlop", difference), ("vlon", common))),
            ("load_on", *dc(("vlc", load))),
            ("load_off", *dc(("vlc", load)))]


SWEEP_VECTORS = {
    "main": "v({g1}) v({g2}) v({dp}) v({dn}) i(vsp) i(vsn)",
    "bias": "v({gb1}) v({gb2}) v(nbx) i(vnbs)",
    "switch": "v(lop) v(lon) i(vifp) i(vifn) i(vsp)",
    "load_on": "v(lc) i(vlcp) i(vlcn)",
    "load_off": "v(lc) i(vlcp) i(vlcn)",
}


def sweeps_deck(header, netlist, nodes, levels, vdd):
    """S2 and S6 with the NB and NR join opened: device sweeps, switch pair and load copy."""
    names = {"g1": nodes.g1, "g2": nodes.g2, "gb1": nodes.gb1, "gb2": nodes.gb2, "dp": nodes.dp, "dn": nodes.dn}
    control = ["set filetype=ascii"]
    for mode in MODES:
        level = levels[mode]
        control += [f"* {mode.upper()}",
                    f"alter vnrs dc = {level['nr']:.6f}", f"alter vnbs dc = {level['nb']:.6f}",
                    f"alter vifs dc = {level['if']:.6f}", f"alter vlc dc = {level['if']:.6f}",
                    f"alter vbpc dc = {level['vbp']:.6f}", "alter vdps dc = 0", "alter vlop dc = 0",
                    f"alter vlon dc = {vdd:.6f}", "alter vsn dc = 0"]
        for name, command, _ in sweep_plan(level, vdd):
            if name == "switch":
                # M2 lifted off, so each IF pin carries one switch of the pair on DP
                control.append(f"alter vsn dc = {vdd:.6f}")
            if name == "load_off":
                control.append(f"alter vbpc dc = {vdd:.6f}")
            control += [command, f"write {mode}_{name}.raw {SWEEP_VECTORS[name].format(**names)}"]
            if name == "switch":
                control += ["alter vsn dc = 0", f"alter vlon dc = {vdd:.6f}", "alter vlop dc = 0"]
    return f"""lunmix model sweeps
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* GATES AND BIAS DRAINS, the NB and NR join opened
vnrs nr 0 0
vnbs nbx 0 0

* QUAD GATES AND IF LEVEL, moved together by vdps
vdps dps 0 0
vlon lon dps {{vdd}}
vlop lop lon 0
vifs ifs dps 0
vifp ifs ifp 0
vifn ifs ifn 0

rrfp rfp 0 50
rrfn rfn 0 50
xcore rfp rfn lop lon ifp ifn nbx nr sp sn 0 lunmix_core
vsp sp 0 0
vsn sn 0 0

* LOAD COPY
vlc lc 0 0
vlcp lc lcp 0
vlcn lc lcn 0
vbpc vbpc 0 0
xloadc lcp lcn vbpc vdd 0 lunmix_load

{OPTIONS}
.control
{chr(10).join(control)}
.endc
.end
"""


LO_VECTORS = "v(vdd) v(lop) v(lon) v({dp}) v({dn}) v(ifp) v(ifn) i(vsp) i(vsn)"


def lo_deck(header, netlist, nodes):
    """S4: the LO buffer from the bench's sines, loaded by the biased core, in both modes."""
    vectors = LO_VECTORS.format(dp=nodes.dp, dn=nodes.dn)
    split = split_return(netlist)
    join, feed = ("nb nr", "nb nr") if split else ("nb nb", "nb")
    control = ["set filetype=ascii", f"save {vectors}"]
    for mode in MODES:
        if mode == "lp":
            control.append("alter vmode dc = 0")
        control += [f"tran {LO_STEP:g} {LO_STOP:g} {LO_LEAD_IN:g} {LO_STEP:g}", f"write {mode}_lo.raw {vectors}"]
    return f"""lunmix model LO buffer
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vmode mode 0 {{vdd}}
iref vdd iref 50u

* LO, 0.4 V sines through 50 ohm
vlop elop 0 sin(0 0.4 {LO_FREQUENCY:g})
vlon elon 0 sin(0 -0.4 {LO_FREQUENCY:g})
rlop elop loinp 50
rlon elon loinn 50
xlobuf loinp loinn lop lon vdd 0 lunmix_lobuf

rrfp rfp 0 50
rrfn rfn 0 50
cout ifp ifn 2p
rout ifp ifn 10k
xcore rfp rfn lop lon ifp ifn {join} sp sn 0 lunmix_core
vsp sp 0 0
vsn sn 0 0
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode {feed} vbp vdd 0 lunmix_bias

.options method=gear
.control
{chr(10).join(control)}
.endc
.end
"""
