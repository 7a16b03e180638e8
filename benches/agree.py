import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import twotone  # noqa: E402
from model.agreement import largest_error  # noqa: E402
from model.core import run_corner  # noqa: E402
from model.simulate import MODES, ModelError  # noqa: E402
from model.spectrum import SpectrumError, iip2_dbm  # noqa: E402

RUNS = 2     # two-tone runs at once, one ngspice thread each

# The LO-running runs take about twice as long, so they start first. DP is held quiet in
# high-linearity mode only, where the DP swing weighs most.
CASES = (("hl", "running"), ("lp", "running"), ("hl", "static"), ("lp", "static"), ("hl", "dpquiet"))


def transistor_run(workdir, header, mode, condition):
    """Worse-side IIP2 and the drain spectra of one two-tone run of the extracted core."""
    hold = condition == "dpquiet"
    lo = twotone.LO_RUNNING if condition == "running" else twotone.LO_STATIC
    probes = twotone.DP_VOLTAGES + (twotone.HOLD_CURRENTS if hold else ())
    spectra = twotone.simulate(workdir, header, f"twotone_{mode}_{condition}", mode, (True, True),
                               lo=lo, hold=hold, probes=probes)
    sides = [iip2_dbm(twotone.P_TONE_DBM, [current["f1"], current["f2"]], current["im2"]) for current in spectra[:2]]
    return sides, spectra


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    model_dir = workdir / "model"
    model_dir.mkdir(exist_ok=True)

    try:
        results = run_corner(model_dir, header, netlist, modes=MODES)
        with ThreadPoolExecutor(max_workers=RUNS) as pool:
            runs = dict(zip(CASES, pool.map(lambda case: transistor_run(workdir, header, *case), CASES)))

        model = {mode: {"static": results[mode].iip2_se_static_dbm, "dpquiet": results[mode].iip2_se_dpquiet_dbm,
                        "running": results[mode].iip2_se_dbm} for mode in MODES}
        transistors = {mode: {} for mode in MODES}
        for (mode, condition), (sides, spectra) in runs.items():
            transistors[mode][condition] = min(sides)
            for side, value in zip(("sp", "sn"), sides):
                print(f"tran_iip2_se_{mode}_{condition}_{side}_dbm = {value:.2f}")
            twotone.print_drains(f"{mode}_{condition}", spectra, condition == "dpquiet")
            print(f"model_swing_{mode}_dp_f1_{condition}_mv = {1e3 * results[mode].dp_swing[condition]:.3f}")

        for (mode, condition) in CASES:
            print(f"model_iip2_se_{mode}_{condition}_dbm = {model[mode][condition]:.2f}")
            print(f"tran_iip2_se_{mode}_{condition}_dbm = {transistors[mode][condition]:.2f}")
        for mode in MODES:
            print(f"iip2_se_{mode}_err_db = {model[mode]['static'] - transistors[mode]['static']:.2f}")
            print(f"iip2_se_{mode}_lo_err_db = {model[mode]['running'] - transistors[mode]['running']:.2f}")
        for mode in (mode for mode, condition in CASES if condition == "dpquiet"):
            changes = [figures[mode]["dpquiet"] - figures[mode]["static"] for figures in (model, transistors)]
            print(f"model_dpquiet_change_{mode}_db = {changes[0]:.2f}")
            print(f"tran_dpquiet_change_{mode}_db = {changes[1]:.2f}")
            print(f"dpquiet_change_{mode}_same_sign = {int(changes[0] * changes[1] > 0)}")

        for condition, name in (("static", "iip2_se_err_db"), ("running", "iip2_se_lo_err_db")):
            error = largest_error({mode: model[mode][condition] for mode in MODES},
                                  {mode: transistors[mode][condition] for mode in MODES}, MODES)
            print(f"{name} = {error:.2f}")
    except (ModelError, SpectrumError) as error:
        raise SystemExit(f"agree: {error}")


if __name__ == "__main__":
    main()
