import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.spectrum import SpectrumError, iip2_dbm, read_wrdata, tone_amplitudes  # noqa: E402

P_TONE_DBM = -25.0
F1, F2 = 2.43e9, 2.44e9
LEAD_IN, FRAME = 50e-9, 100e-9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# resistor and capacitor model files of the low corner and their high counterparts
RESCAP_HIGH = (
    ("parameters_res_low.spice", "parameters_res_high.spice"),
    ("parameters_cap_low.spice", "parameters_cap_high.spice"),
    ("res_low__cap_low.spice", "res_high__cap_high.spice"),
    ("res_low__cap_low__lin.spice", "res_high__cap_high__lin.spice"),
)

# per-side EMF peak of one tone from the 100 ohm differential source
TONE_EMF = math.sqrt(8 * 100 * 1e-3 * 10 ** (P_TONE_DBM / 10)) / 2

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

xcore rfp rfn {gates} ifp ifn nb nb sp sn 0 lunmix_core
xload ifp ifn vbp vdd 0 lunmix_load
xbias iref mode nb vbp vdd 0 lunmix_bias
vsp sp 0 0
vsn sn 0 0
{extra}
.options reltol=1e-5 abstol=1e-13 vntol=1e-9 method=gear
.control
save i(vsp) i(vsn)
tran 2p {stop} 0 2p
wrdata {out} i(vsp) i(vsn)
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


def simulate(workdir, header, name, mode, tones, uncancelled=False, lo=LO_STATIC):
    amplitude = [TONE_EMF if tone else 0.0 for tone in tones]
    deck = DECK.format(
        name=name, header=header, netlist=os.environ["SIGNOFF_NETLIST"], lo=lo[0], gates=lo[1],
        mode_level="{vdd}" if mode == "hl" else "0",
        a1=amplitude[0], a2=amplitude[1], na1=-amplitude[0], na2=-amplitude[1], f1=F1, f2=F2,
        extra="cshunt nb 0 1u\n" if uncancelled else "",
        stop=LEAD_IN + FRAME, out=f"{name}.txt")
    (workdir / f"{name}.sp").write_text(deck)
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}, see {name}.log")
    time, values = read_wrdata(workdir / f"{name}.txt")
    spectra = []
    for column in range(2):
        amplitudes = tone_amplitudes(time, values[:, column], [F1, F2, F2 - F1], LEAD_IN, LEAD_IN + FRAME)
        spectra.append(dict(zip(("f1", "f2", "im2"), amplitudes)))
    return spectra


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rescap", choices=("corner", "high"), default="corner",
                        help="high: resistors and capacitors moved to their high corner")
    parser.add_argument("--lo", choices=("static", "running"), default="static",
                        help="running: the quad driven by the LO buffer from a 0.4 V sine through 50 ohm")
    parser.add_argument("--cancelled-only", action="store_true",
                        help="skip the uncancelled and one-tone reference runs")
    args = parser.parse_args()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text(SPICEINIT)
    header = os.environ["SIGNOFF_HEADER"]
    if args.rescap == "high":
        header = high_capacitance_header(header, workdir)
    lo = LO_RUNNING if args.lo == "running" else LO_STATIC
    worst_margin = math.inf
    try:
        for mode in ("hl", "lp"):
            twotone = simulate(workdir, header, f"twotone_{mode}", mode, (True, True), lo=lo)
            iip2s = []
            for side, current in zip(("sp", "sn"), twotone):
                iip2s.append(iip2_dbm(P_TONE_DBM, [current["f1"], current["f2"]], current["im2"]))
                print(f"iip2_se_{mode}_{side}_dbm = {iip2s[-1]:.2f}")
            print(f"iip2_se_{mode}_dbm = {min(iip2s):.2f}")
            if args.cancelled_only:
                continue

            plain = simulate(workdir, header, f"uncancelled_{mode}", mode, (True, True), uncancelled=True, lo=lo)
            floor = simulate(workdir, header, f"onetone_{mode}", mode, (True, False), lo=lo)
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
