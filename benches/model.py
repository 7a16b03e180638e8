import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.core import inphase_sum, quadrature, run_corner  # noqa: E402
from model.noise import Switching, noise_figures, report_lines  # noqa: E402
from model.simulate import ModelError  # noqa: E402

TERMS = ("loop", "envelope", "kappa", "static_vds", "dp_swing", "switch_curve", "sum", "full", "loop_go_b")


def print_mode(mode, result):
    print(f"iip2_se_{mode}_static_dbm = {result.iip2_se_static_dbm:.2f}")
    print(f"iip2_se_{mode}_dpquiet_dbm = {result.iip2_se_dpquiet_dbm:.2f}")
    print(f"iip2_uncancelled_{mode}_dbm = {result.iip2_uncancelled_dbm:.2f}")
    for condition, terms in result.terms.items():
        for name in TERMS:
            print(f"term_{mode}_{condition}_{name}_re = {terms[name].real:.5f}")
            print(f"term_{mode}_{condition}_{name}_mag = {abs(terms[name]):.5f}")
        print(f"sum_inphase_{mode}_{condition}_pct = {100 * inphase_sum(terms):.3f}")
        print(f"sum_inphase_{mode}_{condition}_abs_pct = {100 * abs(inphase_sum(terms)):.3f}")
        print(f"quadrature_{mode}_{condition}_pct = {100 * quadrature(terms):.3f}")
    print(f"loop_gain_{mode}_10mhz = {abs(result.loop_gain):.2f}")
    print(f"fit_rms_{mode}_pct = {100 * max(fit['rms'] for fit in result.fit_residual.values()):.3f}")
    print(f"fit_peak_{mode}_pct = {100 * max(fit['peak'] for fit in result.fit_residual.values()):.3f}")
    print(f"drain_shift_{mode}_mv = {1e3 * (result.lo['dp'] - result.operating_point['dp']):.1f}")
    print(f"duty_{mode}_pct = {100 * result.duty:.2f}")
    for condition, swing in result.dp_swing.items():
        print(f"swing_{mode}_dp_f1_{condition}_mv = {1e3 * swing:.3f}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    try:
        results = run_corner(workdir, header, netlist)
        for mode, result in results.items():
            print_mode(mode, result)
        print(f"iip2_se_hl_dbm = {results['hl'].iip2_se_dbm:.2f}")
        print(f"iip2_se_lp_dbm = {results['lp'].iip2_se_dbm:.2f}")
        print(f"iip3_hl_dbm = {results['hl'].iip3_dbm:.2f}")

        # worst over modes and LO conditions; a negative sum counts by its size
        cases = [terms for result in results.values() for terms in result.terms.values()]
        print(f"sum_inphase_worst_pct = {100 * max(abs(inphase_sum(terms)) for terms in cases):.3f}")
        print(f"quadrature_worst_pct = {100 * max(quadrature(terms) for terms in cases):.3f}")

        # DSB noise figure, an estimate from .noise with the LO static (no periodic noise analysis)
        switchings = {mode: Switching(t_cross=result.t_cross, period=result.period, gm_sw=result.gm_sw)
                      for mode, result in results.items()}
        figures = noise_figures(workdir, header, netlist, switchings)
        for mode, figure in figures.items():
            print("\n".join(report_lines(figure, mode)))
        print("nf_dsb is an estimate from .noise densities with the LO static, "
              "because ngspice has no periodic noise analysis")
        worse = max(figures, key=lambda mode: figures[mode].nf_dsb_db)
        print(f"nf_dsb_db = {figures[worse].nf_dsb_db:.2f}")
        for contributor, share in figures[worse].shares_pct.items():
            print(f"nf_share_{contributor}_pct = {share:.2f}")
    except ModelError as error:
        raise SystemExit(f"model: {error}")


if __name__ == "__main__":
    main()
