import math
import re
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from model.mismatch import MismatchError, read_raw
from model.netlist import NetlistError, flatten, load_groups, read_subcircuits
from model.simulate import ModelError, start, wait

F_IF = 25e6
HARMONICS = (1, 3, 5)        # LO harmonics whose sidebands fold into the IF
SILENT_FRACTION = 0.1        # of 4kTR, under which a resistor model counts as silent
CHECK_FREQUENCY = 1e6
REFERENCE_OHM = 1e3
SWITCH_GAMMA = 1.0           # taken for the 0.15 um switches; 2/3 holds for long channels
SOURCE_HALF_OHM = 50
DECK_FAULT = re.compile(r"^\s*error\b|not a valid .* line", re.IGNORECASE)

CONTRIBUTORS = ("main", "bias", "switches", "lobuf", "bleed", "rl", "re", "rb", "source")
RF_SIDE = ("main", "bias", "re", "rb", "source")
IF_SIDE = ("switches", "bleed", "rl")

# top-level nets of each cell's ports, as the decks below connect them
INSTANCES = {
    "xcore": ("lunmix_core", ["rfp", "rfn", "lop", "lon", "ifp", "ifn", "nb", "nb", "0", "0", "0"]),
    "xload": ("lunmix_load", ["ifp", "ifn", "vbp", "vdd", "0"]),
    "xbias": ("lunmix_bias", ["iref", "mode", "nb", "vbp", "vdd", "0"]),
    "xlobuf": ("lunmix_lobuf", ["loinp", "loinn", "lop", "lon", "vdd", "0"]),
}

# the same with NB and NR apart, when the bias bank has its own NR port
SPLIT_INSTANCES = {**INSTANCES,
                   "xcore": ("lunmix_core", ["rfp", "rfn", "lop", "lon", "ifp", "ifn", "nb", "nr", "0", "0", "0"]),
                   "xbias": ("lunmix_bias", ["iref", "mode", "nb", "nr", "vbp", "vdd", "0"])}


def instances_for(netlist_text):
    subcircuits = read_subcircuits(netlist_text)
    bias = subcircuits.get("lunmix_bias")
    return SPLIT_INSTANCES if bias and "nr" in bias[0] else INSTANCES


@dataclass
class Switching:
    t_cross: float                  # s per crossing in which both switches of a pair conduct
    period: float                   # s, LO period
    gm_sw: float                    # S, one switch in the crossing
    lobuf_density: float = None     # V^2/Hz of LOP - LON; None runs the buffer's own .noise


@dataclass
class ResistorCheck:
    model: str
    params: str
    resistance: float
    four_kt: float
    ratio: float                    # .noise density over 4kTR

    @property
    def silent(self):
        return self.ratio < SILENT_FRACTION


@dataclass
class NoiseResult:
    nf_dsb_db: float
    shares_pct: dict
    densities: dict                 # V^2/Hz at the IF output, per contributor
    source_signal: float            # V^2/Hz, the source in the two signal sidebands
    checks: list = field(default_factory=list)

    @property
    def silent_kinds(self):
        return sorted({check.model for check in self.checks if check.silent})


# BANDS

def band_weight(n):
    """Power conversion of one sideband at n LO by a square-wave LO."""
    return (2 / (n * math.pi)) ** 2


def bands(f_lo, harmonics=HARMONICS):
    return [(n, n * f_lo + sign * F_IF) for n in harmonics for sign in (-1, 1)]


# NGSPICE

def run_deck(workdir, name, text, outputs):
    workdir = Path(workdir)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    code, log = wait(start(workdir, name, text))
    if code != 0:
        raise ModelError(f"ngspice failed on deck {name}, see {name}/{name}.log")
    # ngspice drops a line it can't read with a warning and still exits 0
    for line in log.splitlines():
        if DECK_FAULT.search(line):
            raise ModelError(f"ngspice failed on deck {name}: {line.strip()}")


def read_plots(path, count, deck):
    try:
        plots = read_raw(path)
    except MismatchError as error:
        raise ModelError(f"deck {deck}: {error}") from None
    if len(plots) != count:
        raise ModelError(f"deck {deck}: {Path(path).name} holds {len(plots)} plots, {count} expected")
    for plot in plots:
        for name, values in plot["vectors"].items():
            if not np.all(np.isfinite(values)):
                raise ModelError(f"deck {deck}: {name} is not finite in {Path(path).name}")
    return plots


def single_value(plot, name, deck, frequency=None):
    values = plot["vectors"].get(name)
    if values is None:
        raise ModelError(f"deck {deck}: no vector {name} in plot {plot['name']!r}")
    if values.size != 1:
        raise ModelError(f"deck {deck}: {name} has {values.size} points, one expected")
    if frequency is not None:
        found = plot["vectors"].get("frequency")
        if found is None or found.size != 1 or not math.isclose(found[0].real, frequency, rel_tol=1e-9):
            raise ModelError(f"deck {deck}: plot {plot['name']!r} is not at {frequency:g} Hz")
    return values[0]


def frequency_runs(command, frequencies, raw, vectors="", tail=""):
    lines = []
    for frequency in frequencies:
        lines += [f"{command} lin 1 {frequency!r} {frequency!r} {tail}".rstrip(),
                  f"write {raw} {vectors}".rstrip(), "destroy all"]
    return lines


def noise_runs(output, source, frequencies, raw, vectors=""):
    # One point per summary, or ngspice keeps no device's own noise.
    return frequency_runs(f"noise {output} {source}", frequencies, raw, vectors, tail="1")


def control(lines):
    return [".control", "set filetype=ascii", "set appendwrite", *lines, ".endc", ".end", ""]


# NOISE VECTORS

def device_totals(plot, deck):
    """Output density (V^2/Hz) of each device, without the parts it is made of."""
    names = {name for name in plot["vectors"] if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in sorted(names):
        # ngspice-45 names a device's parts after the device, with a dot or an underscore
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > len("onoise")]
        if not any(name[:index] in names for index in cuts):
            totals[name] = single_value(plot, name, deck).real ** 2
    total = single_value(plot, "onoise_spectrum", deck).real ** 2
    if not math.isclose(sum(totals.values()), total, rel_tol=1e-6, abs_tol=1e-40):
        raise ModelError(f"deck {deck}: the devices' noise adds to {sum(totals.values()):.6e} V^2/Hz, "
                         f"not to onoise_spectrum {total:.6e}")
    return totals


def instance_path(vector):
    words = vector[len("onoise") + 1:].split(".")
    # a subcircuit's device is named with its letter first (m.xcore.x0.m...)
    if len(words) > 1 and len(words[0]) == 1:
        words = words[1:]
    return tuple(words)


def group_densities(totals, devices, deck):
    """Sum the totals per contributor. devices maps an instance path to (contributor, needs a vector)."""
    found = {path: False for path in devices}
    sums = {}
    for vector, density in totals.items():
        words = instance_path(vector)
        paths = [words[:length] for length in range(len(words), 0, -1) if words[:length] in devices]
        if not paths:
            raise ModelError(f"deck {deck}: noise vector {vector} belongs to no device the model groups")
        path = paths[0]
        contributor = devices[path][0]
        if contributor is None:
            raise ModelError(f"deck {deck}: {'.'.join(path)} carries noise but is in no group")
        found[path] = True
        sums[contributor] = sums.get(contributor, 0.0) + density
    missing = [".".join(path) for path, (_, needed) in devices.items() if needed and not found[path]]
    if missing:
        raise ModelError(f"deck {deck}: no noise vector for {', '.join(sorted(missing)[:6])}"
                         + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return sums


# GROUPS

def _dummy(device):
    # a dummy finger has every terminal on one net
    return "idle" if device.kind in ("nfet", "pfet") and len(set(device.nets)) == 1 else None


def _core(device, main_gates):
    # By terminals alone, so a core whose coupling is miswired (a planted fault) still gets its noise groups.
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    if device.kind == "nfet":
        if {drain, source} & {"sp", "sn"}:
            return "main"
        if "nb" in (drain, source):
            return "bias"
        if gate in ("lop", "lon"):
            return "switches"
        return _dummy(device)
    if device.kind == "res" and "nr" in device.nets[:2]:
        far = device.nets[1] if device.nets[0] == "nr" else device.nets[0]
        return "re" if far in main_gates else "rb"
    return None


def _bleed(device):
    return "bleed" if device.kind == "pfet" else None


def _bias_bank(device):
    # The bleed reference reaches the IF through the bleed gates, the rest of the bank through NB.
    if device.kind == "res":
        return "bias"
    if device.kind not in ("nfet", "pfet"):
        return None
    return "bleed" if {device.nets[0], device.nets[2]} & {"vbp", "blref"} else "bias"


def _lobuf(device):
    return "lobuf"


def classify(cell, devices):
    """Contributor of each device of a cell, None for the noiseless ones."""
    if cell == "lunmix_core":
        known = {}
        main_gates = {device.nets[1] for device in devices
                      if device.kind == "nfet" and {device.nets[0], device.nets[2]} & {"sp", "sn"}}
        rule = partial(_core, main_gates=main_gates)
    elif cell == "lunmix_load":
        known = {device.name: group.split("_")[0] for group, (parts, _) in load_groups(devices).items()
                 for device in parts}
        rule = _bleed
    else:
        known = {}
        rule = {"lunmix_bias": _bias_bank, "lunmix_lobuf": _lobuf}[cell]
    contributors = {}
    for device in devices:
        if device.name in known:
            contributors[device.name] = known[device.name]
        elif device.kind == "cap":
            contributors[device.name] = None
        else:
            contributors[device.name] = rule(device)
            if contributors[device.name] is None:
                raise ModelError(f"{cell}: {device.name} ({device.model}) is in no noise group")
    return contributors


@dataclass
class Placed:
    path: tuple
    contributor: str
    device: object
    nets: list                      # top-level net names


def place_cells(netlist_text, instances):
    try:
        subcircuits = read_subcircuits(netlist_text)
        placed = []
        for instance in instances:
            cell, connections = instances_for(netlist_text)[instance]
            if cell not in subcircuits:
                raise ModelError(f"the netlist has no subcircuit {cell}")
            ports = dict(zip(subcircuits[cell][0], connections))
            devices = flatten(subcircuits, cell)
            contributors = classify(cell, devices)
            for device in devices:
                nets = [ports.get(net, net if net in ("0", "gnd") else f"{instance}.{net}") for net in device.nets]
                placed.append(Placed((instance, *device.name.split(".")), contributors[device.name], device, nets))
    except NetlistError as error:
        raise ModelError(f"netlist: {error}") from None
    return placed


# RESISTOR CHECK

def check_resistors(workdir, header, netlist, kinds, name="resistors"):
    """Run each (model, params) alone and compare its .noise density with 4kTR.

    A 1 kohm ngspice resistor gives 4kT at the deck's own temperature."""
    kinds = list(dict.fromkeys(kinds))
    if not kinds:
        return []
    lines = [f"{name}: each resistor kind alone", f".include {Path(header).resolve()}"]
    if netlist:
        lines.append(f".include {Path(netlist).resolve()}")
    lines += ["iref 0 nref dc 0 ac 1", f"rref nref 0 {REFERENCE_OHM!r}"]
    for index, (model, params) in enumerate(kinds):
        lines += [f"i{index} 0 n{index} dc 0 ac 1", f"x{index} n{index} 0 0 {model} {params}".rstrip()]
    runs = ["op"]
    for node, source in [("nref", "iref")] + [(f"n{index}", f"i{index}") for index in range(len(kinds))]:
        runs += noise_runs(f"v({node})", source, [CHECK_FREQUENCY], f"{name}_noise.raw", "onoise_spectrum")
    nodes = " ".join(f"v(n{index})" for index in range(len(kinds)))
    runs += [f"ac lin 1 {CHECK_FREQUENCY!r} {CHECK_FREQUENCY!r}", f"write {name}_ac.raw {nodes}"]
    run_deck(workdir, name, "\n".join(lines + control(runs)), [f"{name}_noise.raw", f"{name}_ac.raw"])

    noise = read_plots(Path(workdir) / f"{name}_noise.raw", len(kinds) + 1, name)
    (ac,) = read_plots(Path(workdir) / f"{name}_ac.raw", 1, name)
    four_kt = single_value(noise[0], "onoise_spectrum", name, CHECK_FREQUENCY) ** 2 / REFERENCE_OHM
    if not four_kt > 0:
        raise ModelError(f"deck {name}: the reference resistor is silent")
    checks = []
    for index, (model, params) in enumerate(kinds):
        resistance = single_value(ac, f"v(n{index})", name).real
        if not resistance > 0:
            raise ModelError(f"deck {name}: {model} {params} reads {resistance:g} ohm")
        density = single_value(noise[index + 1], "onoise_spectrum", name, CHECK_FREQUENCY) ** 2
        checks.append(ResistorCheck(model, params, resistance, four_kt, density / (four_kt * resistance)))
    return checks


def silent_density(check, transfer):
    """4kTR of a silent resistor at the output: a current 4kT/R across it, through its own transfer."""
    return check.four_kt / check.resistance * np.abs(transfer) ** 2


# DECKS

@dataclass
class Deck:
    name: str
    lines: list                     # the circuit, headers included
    instances: list                 # cell instances whose devices are grouped
    bench: dict                     # bench elements: instance path to contributor
    output: tuple                   # nets of the .noise output, "0" for ground
    source: str                     # the .noise input source
    probes: dict = field(default_factory=dict)   # transfer probes: name to the two nets it drives
    expected: tuple = ()            # contributors that must have a device


def lo_lines(lo):
    if lo == "static":
        # LOP held high and LON low through 50 ohm, so one switch of each pair conducts
        return ["vlohi lohi 0 {vdd}", "rlop lohi lop 50 noisy=0", "rlon lon 0 50 noisy=0"]
    # the LO port idle: each pin's 50 ohm source with no EMF, the buffer at its idle bias
    return ["vlo elop 0 dc 0 ac 0.5", "elo elon 0 elop 0 -1", "rlop elop loinp 50", "rlon elon loinn 50"]


def mixer_lines(name, header, netlist, mode, lo, instances):
    lines = [f"{name}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", "",
             "vdd vdd 0 {vdd}", f"vmode mode 0 {'{vdd}' if mode == 'hl' else '0'}", "iref vdd iref 50u",
             *lo_lines(lo), "",
             "* RF SOURCE",
             "vrf erfp 0 dc 0 ac 0.5", "erf erfn 0 erfp 0 -1",
             f"rrfp erfp rfp {SOURCE_HALF_OHM}", f"rrfn erfn rfn {SOURCE_HALF_OHM}", "",
             "* IF LOAD",
             # The 10 kohm stands for the next stage's input, whose noise is not the mixer's.
             "cout ifp ifn 2p", "rout ifp ifn 10k noisy=0", ""]
    table = instances_for(Path(netlist).read_text())
    for instance in instances:
        cell, connections = table[instance]
        lines.append(f"{instance} {' '.join(connections)} {cell}")
    return lines


def simulate(workdir, deck, frequencies, injections):
    """The .noise at each frequency, then the .ac transfer of each injected current to the output."""
    name = deck.name
    positive, negative = deck.output
    output = f"v({positive},{negative})" if negative != "0" else f"v({positive})"
    vectors = f"v({positive})" + (f" v({negative})" if negative != "0" else "")
    lines = list(deck.lines) + ["", "* TRANSFER PROBES"]
    lines += [f"iinj_{key} {node_a} {node_b} dc 0 ac 0" for key, (node_a, node_b) in injections.items()]
    runs = ["op"] + noise_runs(output, deck.source, frequencies, f"{name}_noise.raw")
    runs.append(f"alter {deck.source} acmag=0")
    for key in injections:
        runs.append(f"alter iinj_{key} acmag=1")
        runs += frequency_runs("ac", frequencies, f"{name}_{key}.raw", vectors)
        runs.append(f"alter iinj_{key} acmag=0")
    outputs = [f"{name}_noise.raw"] + [f"{name}_{key}.raw" for key in injections]
    run_deck(workdir, name, "\n".join(lines + control(runs)), outputs)

    noise = []
    for plot, frequency in zip(read_plots(Path(workdir) / f"{name}_noise.raw", len(frequencies), name), frequencies):
        single_value(plot, "onoise_spectrum", name, frequency)
        noise.append(device_totals(plot, name))
    transfers = {}
    for key in injections:
        plots = read_plots(Path(workdir) / f"{name}_{key}.raw", len(frequencies), name)
        values = []
        for plot, frequency in zip(plots, frequencies):
            value = single_value(plot, f"v({positive})", name, frequency)
            if negative != "0":
                value -= single_value(plot, f"v({negative})", name)
            values.append(value)
        transfers[key] = np.array(values)
    return noise, transfers


def contributions(workdir, deck, placed, checks, frequencies):
    """Densities per contributor at each frequency, with the silent resistors added at their own
    transfers, and the transfers of the deck's probes."""
    by_kind = {(check.model, check.params): check for check in checks}
    devices = {path: (contributor, True) for path, contributor in deck.bench.items()}
    silent = {}
    for part in placed:
        if part.path[0] not in deck.instances:
            continue
        check = by_kind.get((part.device.model, part.device.params)) if part.device.kind == "res" else None
        if part.device.kind == "res" and check is None:
            raise ModelError(f"deck {deck.name}: resistor {'.'.join(part.path)} was not checked for silence")
        quiet = check is not None and check.silent
        devices[part.path] = (part.contributor, part.contributor is not None and not quiet)
        if quiet and part.contributor is not None:
            silent["_".join(part.path)] = (part.nets[0], part.nets[1], part.contributor, check)
    present = {contributor for contributor, _ in devices.values()}
    missing = [contributor for contributor in deck.expected if contributor not in present]
    if missing:
        raise ModelError(f"deck {deck.name}: no device for {', '.join(missing)}")

    injections = dict(deck.probes)
    injections.update({key: (node_a, node_b) for key, (node_a, node_b, _, _) in silent.items()})
    noise, transfers = simulate(workdir, deck, frequencies, injections)
    per_frequency = []
    for index, totals in enumerate(noise):
        sums = group_densities(totals, devices, deck.name)
        for key, (_, _, contributor, check) in silent.items():
            sums[contributor] = sums.get(contributor, 0.0) + silent_density(check, transfers[key][index])
        if sums.pop("idle", 0.0) > 0:
            raise ModelError(f"deck {deck.name}: a dummy device carries noise")
        per_frequency.append(sums)
    return per_frequency, {key: transfers[key] for key in deck.probes}


def resistor_kinds(placed):
    return [(part.device.model, part.device.params) for part in placed if part.device.kind == "res"]


# NOISE FIGURE

def _check_switching(switching):
    for name in ("t_cross", "period", "gm_sw"):
        value = getattr(switching, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"switching.{name} must be a positive number, not {value!r}")
    if 2 * switching.t_cross >= switching.period:
        raise ModelError("the crossings fill the whole LO period")
    density = switching.lobuf_density
    if density is not None and not (isinstance(density, (int, float)) and math.isfinite(density) and density >= 0):
        raise ModelError(f"switching.lobuf_density must be a density, not {density!r}")


def noise_figure(workdir, header, netlist, mode, switching):
    """DSB noise figure estimate in mode 'hl' or 'lp'."""
    return noise_figures(workdir, header, netlist, {mode: switching})[mode]


def noise_figures(workdir, header, netlist, switchings):
    """DSB noise figure estimates, mode to NoiseResult: .noise with the LO static, folded by each
    mode's switching function. The resistor kinds do not depend on the mode, so they are checked once."""
    for mode, switching in switchings.items():
        if mode not in ("hl", "lp"):
            raise ModelError(f"unknown mode {mode!r}")
        _check_switching(switching)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    placed = place_cells(Path(netlist).read_text(), list(INSTANCES))
    checks = check_resistors(workdir, header, netlist, resistor_kinds(placed), name="noise_resistors")
    if not checks:
        raise ModelError("the netlist holds no resistor, so the deck's 4kT is unknown")
    return {mode: mode_noise(workdir, header, netlist, mode, switching, placed, checks)
            for mode, switching in switchings.items()}


def mode_noise(workdir, header, netlist, mode, switching, placed, checks):
    sidebands = bands(1 / switching.period)
    frequencies = [F_IF] + [frequency for _, frequency in sidebands]

    # MIXER, LO STATIC
    name = f"noise_{mode}"
    instances = ["xcore", "xload", "xbias"]
    deck = Deck(name, mixer_lines(name, header, netlist, mode, "static", instances), instances,
                {("rrfp",): "source", ("rrfn",): "source"}, ("ifp", "ifn"), "vrf",
                probes={"quad": ("0", "ifp")}, expected=RF_SIDE + IF_SIDE)
    sums, probes = contributions(workdir, deck, placed, checks, frequencies)
    quad = np.abs(probes["quad"]) ** 2
    if not np.all(quad > 0):
        raise ModelError(f"deck {name}: no transfer from the quad to the IF output")
    lobuf = switching.lobuf_density
    if lobuf is None:
        lobuf = lobuf_density(workdir, header, netlist, mode, placed, checks, frequencies)
    densities, source_signal = fold(sums, quad, sidebands, switching, checks[0].four_kt, lobuf)
    if not source_signal > 0:
        raise ModelError(f"deck {name}: the source has no noise in the signal sidebands")
    total = sum(densities.values())
    shares = {contributor: 100 * densities[contributor] / total for contributor in CONTRIBUTORS}
    return NoiseResult(10 * math.log10(total / source_signal), shares, densities, source_signal, checks)


def fold(sums, quad, sidebands, switching, four_kt, lobuf):
    """Output densities per contributor at the IF with the LO running, and the source's share in
    the two signal sidebands. sums[0] is at the IF, sums[k] at sidebands[k - 1]; quad holds
    |v(ifp,ifn) / i|^2 of a current under the quad at the same frequencies."""
    densities = {contributor: 0.0 for contributor in CONTRIBUTORS}
    source_signal = 0.0

    # RF side referred under the quad and folded by the LO, IF side as it stands
    for index, (n, _) in enumerate(sidebands, start=1):
        refer = band_weight(n) * quad[0] / quad[index]
        for contributor in RF_SIDE:
            densities[contributor] += sums[index].get(contributor, 0.0) * refer
        if n == 1:
            source_signal += sums[index].get("source", 0.0) * refer
    for contributor in IF_SIDE:
        densities[contributor] += sums[0].get(contributor, 0.0)

    # SWITCH PAIRS IN THE CROSSINGS
    window = 2 * switching.t_cross / switching.period
    densities["switches"] += 2 * 2 * four_kt * SWITCH_GAMMA * switching.gm_sw * window * quad[0]
    # Each pair's share is added in power. A gate noise common to both pairs cancels at the
    # differential output, so this is an upper bound.
    densities["lobuf"] += 2 * lobuf * switching.gm_sw ** 2 * window * quad[0]
    return densities, source_signal


def lobuf_density(workdir, header, netlist, mode, placed, checks, frequencies):
    """Density of LOP - LON from the idle buffer and its 50 ohm LO sources, averaged over the
    frequencies, because the crossing window samples the gate noise over a wide band."""
    name = f"noise_lobuf_{mode}"
    instances = list(INSTANCES)
    bench = {("rrfp",): "source", ("rrfn",): "source", ("rlop",): "lobuf", ("rlon",): "lobuf"}
    deck = Deck(name, mixer_lines(name, header, netlist, mode, "idle", instances), instances, bench,
                ("lop", "lon"), "vlo", expected=("lobuf",))
    sums, _ = contributions(workdir, deck, placed, checks, frequencies)
    return float(np.mean([at["lobuf"] for at in sums]))


def report_lines(result, mode):
    """Figure lines for a bench, with the silent resistor kinds named on a line of their own."""
    lines = [f"nf_dsb_{mode}_db = {result.nf_dsb_db:.2f}"]
    lines += [f"nf_share_{mode}_{contributor}_pct = {share:.2f}" for contributor, share in result.shares_pct.items()]
    lines.append(f"nf_silent_kinds_{mode} = {len(result.silent_kinds)}")
    lines.append(f"silent in .noise, 4kTR added: {', '.join(result.silent_kinds) or 'no resistor kind'}")
    return lines
