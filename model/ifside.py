import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.netlist import NetlistError, core_groups, flatten, offset_gates, read_subcircuits
from model.simulate import ModelError, finish, start
from model.spectrum import SpectrumError, read_wrdata, tone_phasors
from model.transconductor import P_TONE_DBM, tone_emf

F1, F2, F_LO = 2.43e9, 2.44e9, 2.4e9
F_IM2 = F2 - F1
F_IF = (F1 - F_LO, F2 - F_LO)
LEAD_IN, FRAME, STEP = 50e-9, 100e-9, 2e-12

# PERTURBATIONS
# Equal and opposite DC currents into IFP and IFN set the IF DC offset with no device changed.
# The gate offset is on pair p's LOP switch, which then needs that much more gate than its
# partner, as a copy's switch_offset_p does.
INJECT = 5e-6
SWITCH_OFFSET = 3e-3
RUNS = ("base", "inject", "switch")
VECTORS = ("v(ifp)", "v(ifn)", "i(vsp)", "i(vsn)")


@dataclass
class IfSide:
    """The IF side's second-order figures at one corner, high-linearity mode, LO running.

    Phasors are on the two-tone transient's own frame, which every run shares."""
    vd0: complex            # V, 10 MHz IM2 of v(IFP) - v(IFN) without mismatch
    vcm0: complex           # V, 10 MHz IM2 of (v(IFP) + v(IFN)) / 2
    wanted: float           # V, the weaker IF tone of v(IFP) - v(IFN)
    vdc0: float             # V, DC of v(IFP) - v(IFN)
    i2: tuple               # A, 10 MHz IM2 of each main device's drain current (p, n)
    s_vdc: complex          # V of IM2 per V of IF DC offset
    s_switch: complex       # V of IM2 per V of (switch_offset_p - switch_offset_n)
    vdc_inject: float       # V, the IF DC offset that the injection made
    vdd: float              # V, the corner's supply
    p_in_dbm: float = P_TONE_DBM


def deck(header, netlist, name, inject=0.0):
    emf = tone_emf()
    return f"""lunmix model IF side {name}
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vmode mode 0 {{vdd}}
iref vdd iref 50u

* LO, 0.4 V sines through 50 ohm
vlop elop 0 sin(0 0.4 {F_LO:g})
vlon elon 0 sin(0 -0.4 {F_LO:g})
rlop elop loinp 50
rlon elon loinn 50
xlobuf loinp loinn lop lon vdd 0 lunmix_lobuf

* RF TONES, each half 50 ohm to ground
v1p e1p 0 sin(0 {emf!r} {F1:g})
v2p e2p e1p sin(0 {emf!r} {F2:g})
v1n e1n 0 sin(0 {-emf!r} {F1:g})
v2n e2n e1n sin(0 {-emf!r} {F2:g})
rrfp e2p rfp 50
rrfn e2n rfn 50

cout ifp ifn 2p
rout ifp ifn 10k
iinjp vdd ifp dc {inject!r}
iinjn vdd ifn dc {-inject!r}

xcore rfp rfn lop lon ifp ifn nb nb sp sn 0 lunmix_core
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode nb vbp vdd 0 lunmix_bias
vsp sp 0 0
vsn sn 0 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-9 method=gear
.control
save {' '.join(VECTORS)}
tran {STEP:g} {LEAD_IN + FRAME:g} 0 {STEP:g}
wrdata {name}.txt {' '.join(VECTORS)}
.endc
.end
"""


def switch_netlist(netlist, workdir):
    """A copy of the netlist with pair p's LOP switch behind a gate offset."""
    text = Path(netlist).read_text()
    try:
        groups = core_groups(flatten(read_subcircuits(text), "lunmix_core"))
        changed = offset_gates(text, "lunmix_core", groups["switch_p_lop"][0], "swoff", SWITCH_OFFSET)
    except NetlistError as error:
        raise ModelError(f"netlist {netlist}: {error}") from None
    path = Path(workdir) / "netlist_switch_offset.spice"
    path.write_text(changed)
    return path.resolve()


def read_run(path):
    """Tones of one run: 10 MHz IM2, the IF tones and DC of the IF difference, IM2 of both sides."""
    try:
        time, values = read_wrdata(path)
        if values.shape[1] != len(VECTORS):
            raise ModelError(f"{path}: {values.shape[1]} vectors, {len(VECTORS)} expected")
        frame = (LEAD_IN, LEAD_IN + FRAME)
        difference = tone_phasors(time, values[:, 0] - values[:, 1], [F_IM2, *F_IF, 0.0], *frame)
        common = tone_phasors(time, (values[:, 0] + values[:, 1]) / 2, [F_IM2], *frame)
        sides = [tone_phasors(time, values[:, column], [F_IM2], *frame)[0] for column in (2, 3)]
    except SpectrumError as error:
        raise ModelError(str(error)) from None
    return {"vd": difference[0], "if": np.abs(difference[1:3]), "vdc": difference[3].real, "vcm": common[0],
            "i2": tuple(sides)}


def start_if_side(workdir, header, netlist):
    """Starts the IF side's three two-tone runs, which take longer than the rest of the model."""
    workdir = Path(workdir).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    decks = {
        "base": deck(header, netlist, "ifside_base"),
        "inject": deck(header, netlist, "ifside_inject", INJECT),
        "switch": deck(header, switch_netlist(netlist, workdir), "ifside_switch"),
    }
    return [start(workdir, f"ifside_{run}", text) for run, text in decks.items()]


def collect_if_side(workdir, started, vdd):
    """Waits for the runs that start_if_side started, and reads their figures."""
    failure = None
    for process in started:
        try:
            finish(process)
        except ModelError as error:
            failure = failure or error
    if failure:
        raise failure
    runs = {run: read_run(Path(workdir).resolve() / f"ifside_{run}.txt") for run in RUNS}
    return if_side(runs, vdd)


def if_side(runs, vdd):
    base, inject, switch = runs["base"], runs["inject"], runs["switch"]
    shift = inject["vdc"] - base["vdc"]
    if abs(shift) < 1e-4:
        raise ModelError(f"the IF injection moved the DC offset by {1e3 * shift:.3f} mV only")
    return IfSide(vd0=complex(base["vd"]), vcm0=complex(base["vcm"]), wanted=float(np.min(base["if"])),
                  vdc0=float(base["vdc"]), i2=base["i2"],
                  s_vdc=complex((inject["vd"] - base["vd"]) / shift),
                  s_switch=complex((switch["vd"] - base["vd"]) / SWITCH_OFFSET),
                  vdc_inject=float(shift), vdd=float(vdd))


# IF DC OFFSET OF A COPY

def if_offset(r_p, r_n, i_p, i_n, d_p, d_n, bleed_p, bleed_n, vdd, r_out=10e3):
    """DC of v(IFP) - v(IFN) from each side's R_L, main current, pair share and bleed current.

    Pair p draws d_p of its current from IFP and the rest from IFN, pair n d_n from IFN."""
    r_p, r_n = np.asarray(r_p, dtype=float), np.asarray(r_n, dtype=float)
    draw_p = d_p * i_p + (1 - d_n) * i_n - bleed_p
    draw_n = (1 - d_p) * i_p + d_n * i_n - bleed_n
    g_p, g_n, g_out = 1 / r_p, 1 / r_n, 1 / r_out
    # nodal equations of IFP and IFN, solved copy by copy
    a11, a12, a21, a22 = g_p + g_out, -g_out, -g_out, g_n + g_out
    b1, b2 = g_p * vdd - draw_p, g_n * vdd - draw_n
    determinant = a11 * a22 - a12 * a21
    v_p = (b1 * a22 - a12 * b2) / determinant
    v_n = (a11 * b2 - a21 * b1) / determinant
    return v_p - v_n


def wanted_dbm(side, im2):
    """Differential IIP2 (dBm) from the weaker IF tone and each copy's IM2 (V)."""
    with np.errstate(divide="ignore"):
        return side.p_in_dbm + 20 * math.log10(side.wanted) - 20 * np.log10(np.abs(im2))
