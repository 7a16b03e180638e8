import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.simulate import start, wait  # noqa: E402
from model.spectrum import SpectrumError, iip2_dbm, read_wrdata, tone_amplitudes, tone_phasors  # noqa: E402

P_TONE_DBM = -25.0
F1, F2 = 2.43e9, 2.44e9
LEAD_IN, FRAME = 50e-9, 100e-9

# resistor and capacitor model files of the low corner and their high counterparts
RESCAP_HIGH = (
    ("parameters_res_low.spice", "parameters_res_high.spice"),
    ("parameters_cap_low.spice", "parameters_cap_high.spice"),
    ("res_low__cap_low.spice", "res_high__cap_high.spice"),
    ("res_low__cap_low__lin.spice", "res_high__cap_high__lin.spice"),
)

# per-side EMF peak of one tone from the 100 ohm differential source
TONE_EMF = math.sqrt(8 * 100 * 1e-3 * 10 ** (P_TONE_DBM / 10)) / 2

# DP HOLD
# About 20 pF of MIM from each main drain to ground, 3 ohm at the tones against
# the 50 ohm seen into the static quad, so DP and DN stand nearly still at RF.
# A bench condition for the model's agreement check, never part of the IP.
HOLD_UNITS = 11
HOLD_MIN_F = 10e-12   # half the hold; less means it missed the drain
DP_HOLD = "* DP HOLD\n" + "".join(
    f"vhold{side} xcore.d{side} hold{side} 0\n" + "".join(
        f"xhold{side}{unit} hold{side} 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
        for unit in range(HOLD_UNITS))
    for side in "pn")
DP_VOLTAGES = ("v(xcore.dp)", "v(xcore.dn)")

# IF PROBES
# 0 V sources between the core's IF outputs and the load, for the quad's own currents
IF_PROBES = "vqifp qifp ifp 0\nvqifn qifn ifn 0\n"
IF_VECTORS = ("v(ifp)", "v(ifn)", "i(vqifp)", "i(vqifn)")
F_IF = (F1 - 2.4e9, F2 - 2.4e9)
# The bias loop and the IF load settle slower than the single-ended frame allows for.
DIFF_LEAD_IN = 150e-9
HOLD_CURRENTS = ("i(vholdp)", "i(vholdn)")

DECK = """twotone {name}
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vmode mode 0 {mode_level}
iref vdd iref 50u
{lo}

* RF TONES, each half 50 ohm to ground
v1p e1p 0 sin(0 {a1} {f1})
v2p e2p e1p sin(0 {a2} {f2})
v1n e1n 0 sin(0 {na1} {f1})
v2n e2n e1n sin(0 {na2} {f2})
rrfp e2p rfp 50
rrfn e2n rfn 50

cout ifp ifn 2p
rout ifp ifn 10k

xcore rfp rfn {gates} {core_if} nb nb sp sn 0 lunmix_core
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode nb vbp vdd 0 lunmix_bias
vsp sp 0 0
vsn sn 0 0
{extra}
.options reltol=1e-5 abstol=1e-13 vntol=1e-9 method=gear
.control
save {vectors}
tran 2p {stop} 0 2p
wrdata {out} {vectors}
.endc
.end
"""


# quad gates held at the rail, or driven by the LO buffer from the bench sine
LO_STATIC = ("vlo lo 0 {vdd}", "lo lo")
LO_RUNNING = ("""vlop elop 0 sin(0 0.4 2.4g)
vlon elon 0 sin(0 -0.4 2.4g)
rlop elop loinp 50
rlon elon loinn 50
xlobuf loinp loinn lop lon vdd 0 lunmix_lobuf""", "lop lon")


def high_capacitance_header(header, workdir):
    """Copy of a low-R, low-C corner header with the passives moved to their high corner."""
    text = Path(header).read_text()
    for low, high in RESCAP_HIGH:
        if text.count(low) != 1:
            raise SystemExit(f"twotone: the corner header has no single include of {low}")
        text = text.replace(low, high)
    path = workdir / "header_rescap_high.spice"
    path.write_text(text)
    return path


def simulate(workdir, header, name, mode, tones, uncancelled=False, lo=LO_STATIC, hold=False, probes=(), lead_in=LEAD_IN,
             if_probes=False):
    amplitude = [TONE_EMF if tone else 0.0 for tone in tones]
    vectors = ("i(vsp)", "i(vsn)") + tuple(probes) + (IF_VECTORS if if_probes else ())
    deck = DECK.format(
        name=name, header=Path(header).resolve(), netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(), lo=lo[0], gates=lo[1],
        mode_level="{vdd}" if mode == "hl" else "0", core_if="qifp qifn" if if_probes else "ifp ifn",
        a1=amplitude[0], a2=amplitude[1], na1=-amplitude[0], na2=-amplitude[1], f1=F1, f2=F2,
        extra=("cshunt nb 0 1u\n" if uncancelled else "") + (DP_HOLD if hold else "") + (IF_PROBES if if_probes else ""),
        vectors=" ".join(vectors), stop=lead_in + FRAME, out=f"{name}.txt")
    code, _ = wait(start(workdir, name, deck))
    if code != 0:
        raise SystemExit(f"ngspice failed on {name}, see {name}/{name}.log")
    time, values = read_wrdata(workdir / f"{name}.txt")
    spectra = []
    for column in range(len(vectors)):
        amplitudes = tone_amplitudes(time, values[:, column], [F1, F2, F2 - F1], lead_in, lead_in + FRAME)
        spectra.append(dict(zip(("f1", "f2", "im2"), amplitudes)))
    return spectra


def phasors(workdir, name, columns, frequencies, lead_in):
    """Complex amplitudes of a run's columns (sums and differences of its vectors) on the grid."""
    time, values = read_wrdata(workdir / f"{name}.txt")
    result = {}
    for label, weights in columns.items():
        signal = values @ np.asarray(weights, dtype=float)
        result[label] = tone_phasors(time, signal, frequencies, lead_in, lead_in + FRAME)
    return result


def print_drains(mode, spectra, hold):
    """RF swing at DP and DN per tone, and with the hold, the capacitance that carries it."""
    drains = spectra[2:4]
    for side, drain in zip(("dp", "dn"), drains):
        for tone in ("f1", "f2"):
            print(f"swing_{mode}_{side}_{tone}_mv = {1e3 * drain[tone]:.3f}")
    if not hold:
        return
    for side, drain, current in zip(("dp", "dn"), drains, spectra[4:6]):
        farads = current["f1"] / (2 * math.pi * F1 * drain["f1"]) if drain["f1"] > 0 else 0.0
        print(f"hold_{mode}_{side}_pf = {1e12 * farads:.2f}")
        if farads < HOLD_MIN_F:
            raise SystemExit(f"twotone: the DP hold carries {1e12 * farads:.2f} pF at xcore.{side}, "
                             f"so it is not on the drain")


def differential(workdir, header, mode):
    """Differential IIP2 at IFP - IFN with the LO running, and the quad's IF currents beside it."""
    name = f"diff_{mode}"
    spectra = simulate(workdir, header, name, mode, (True, True), lo=LO_RUNNING, lead_in=DIFF_LEAD_IN, if_probes=True)
    time, values = read_wrdata(workdir / f"{name}.txt")
    frame = (DIFF_LEAD_IN, DIFF_LEAD_IN + FRAME)
    grid = (*F_IF, F2 - F1)
    # columns: i(vsp) i(vsn) v(ifp) v(ifn) i(vqifp) i(vqifn)
    signals = {
        "vdiff": values[:, 2] - values[:, 3], "vcm": (values[:, 2] + values[:, 3]) / 2,
        "iqdiff": values[:, 4] - values[:, 5], "iqcm": values[:, 4] + values[:, 5],
    }
    tones = {label: tone_phasors(time, signal, grid, *frame) for label, signal in signals.items()}
    vdiff = tones["vdiff"]
    figure = iip2_dbm(P_TONE_DBM, np.abs(vdiff[:2]), abs(vdiff[2]))
    print(f"iip2_diff_{mode}_dbm = {figure:.2f}")
    print(f"im2_diff_{mode}_re_uv = {1e6 * vdiff[2].real:.5f}")
    print(f"im2_diff_{mode}_im_uv = {1e6 * vdiff[2].imag:.5f}")
    for tone, frequency in zip(vdiff[:2], F_IF):
        print(f"if_diff_{mode}_{frequency / 1e6:.0f}mhz_mv = {1e3 * abs(tone):.4f}")
    print(f"im2_cm_{mode}_uv = {1e6 * abs(tones['vcm'][2]):.4f}")
    print(f"im2_quad_diff_{mode}_ua = {1e6 * abs(tones['iqdiff'][2]):.5f}")
    print(f"im2_quad_cm_{mode}_ua = {1e6 * abs(tones['iqcm'][2]):.5f}")
    for side, current in zip(("sp", "sn"), spectra[:2]):
        print(f"im2_{side}_{mode}_ua = {1e6 * current['im2']:.5f}")
        print(f"iip2_se_{mode}_{side}_dbm = {iip2_dbm(P_TONE_DBM, [current['f1'], current['f2']], current['im2']):.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rescap", choices=("corner", "high"), default="corner",
                        help="high: resistors and capacitors moved to their high corner")
    parser.add_argument("--lo", choices=("static", "running"), default="static",
                        help="running: the quad driven by the LO buffer from a 0.4 V sine through 50 ohm")
    parser.add_argument("--cancelled-only", action="store_true",
                        help="skip the uncancelled and one-tone reference runs")
    parser.add_argument("--dp-quiet", action="store_true",
                        help="hold DP and DN at RF with about 20 pF of MIM to ground each (bench condition)")
    parser.add_argument("--dp-swing", action="store_true",
                        help="print the RF swing at DP and DN per tone (implied by --dp-quiet)")
    parser.add_argument("--diff", choices=("hl", "lp"),
                        help="differential IIP2 at IFP - IFN in this mode, LO running, and nothing else")
    args = parser.parse_args()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    if args.diff:
        try:
            differential(workdir, header, args.diff)
        except SpectrumError as error:
            raise SystemExit(f"twotone: {error}")
        return
    if args.rescap == "high":
        header = high_capacitance_header(header, workdir)
    lo = LO_RUNNING if args.lo == "running" else LO_STATIC
    probes = ()
    if args.dp_swing or args.dp_quiet:
        probes = DP_VOLTAGES + (HOLD_CURRENTS if args.dp_quiet else ())
    condition = dict(lo=lo, hold=args.dp_quiet)
    worst_margin = math.inf
    try:
        for mode in ("hl", "lp"):
            twotone = simulate(workdir, header, f"twotone_{mode}", mode, (True, True), probes=probes, **condition)
            iip2s = []
            for side, current in zip(("sp", "sn"), twotone):
                iip2s.append(iip2_dbm(P_TONE_DBM, [current["f1"], current["f2"]], current["im2"]))
                print(f"iip2_se_{mode}_{side}_dbm = {iip2s[-1]:.2f}")
            print(f"iip2_se_{mode}_dbm = {min(iip2s):.2f}")
            if probes:
                print_drains(mode, twotone, args.dp_quiet)
            if args.cancelled_only:
                continue

            plain = simulate(workdir, header, f"uncancelled_{mode}", mode, (True, True), uncancelled=True, **condition)
            floor = simulate(workdir, header, f"onetone_{mode}", mode, (True, False), **condition)
            margins = []
            for side, current, reference, single in zip(("sp", "sn"), twotone, plain, floor):
                bare = iip2_dbm(P_TONE_DBM, [reference["f1"], reference["f2"]], reference["im2"])
                margins.append(20 * math.log10(current["im2"] / single["im2"]))
                print(f"iip2_uncancelled_{mode}_{side}_dbm = {bare:.2f}")
                print(f"floor_margin_{mode}_{side}_db = {margins[-1]:.2f}")
            print(f"floor_margin_{mode}_db = {min(margins):.2f}")
            worst_margin = min(worst_margin, *margins)
        if not args.cancelled_only:
            print(f"floor_margin_db = {worst_margin:.2f}")
    except SpectrumError as error:
        raise SystemExit(f"twotone: {error}")


if __name__ == "__main__":
    main()
