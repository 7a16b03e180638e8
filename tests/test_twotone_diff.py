import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import twotone_diff  # noqa: E402
from crossings import CrossingsError  # noqa: E402

WANTED = 1.4e5      # uV, the weaker IF tone


def log_text(re, im, iip2=50.0):
    figures = {"iip2_diff_hl_dbm": iip2, "im2_diff_hl_re_uv": re, "im2_diff_hl_im_uv": im,
               "if_diff_hl_30mhz_mv": 150.0, "if_diff_hl_40mhz_mv": 140.0, "im2_cm_hl_uv": 500.0,
               "im2_quad_diff_hl_ua": 0.01, "im2_quad_cm_hl_ua": 0.7}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_fit_of_a_circular_gaussian_gives_the_rayleigh_tail():
    # |IM2| of a zero-mean circular Gaussian is Rayleigh: 1 % of copies lie above 3.035 sigma
    rng = np.random.default_rng(5)
    sigma = 10.0
    phasors = rng.normal(0, sigma, 5000) + 1j * rng.normal(0, sigma, 5000)
    fitted = twotone_diff.fitted_iip2(phasors, WANTED, draws=400_000)
    expected = -25 + 20 * math.log10(WANTED / (sigma * math.sqrt(-2 * math.log(0.01))))
    assert np.quantile(fitted, 0.01) == pytest.approx(expected, abs=0.15)


def test_fit_keeps_the_common_offset():
    rng = np.random.default_rng(6)
    spread = rng.normal(0, 1.0, 400) + 1j * rng.normal(0, 1.0, 400)
    near = np.quantile(twotone_diff.fitted_iip2(spread, WANTED, draws=200_000), 0.01)
    far = np.quantile(twotone_diff.fitted_iip2(spread + 30.0, WANTED, draws=200_000), 0.01)
    # an offset of 30 sigma sets the worst copies near 30 + 2.33 sigma
    assert far == pytest.approx(-25 + 20 * math.log10(WANTED / 32.33), abs=0.2)
    assert far < near - 15


def test_fit_needs_three_samples():
    with pytest.raises(CrossingsError, match="at least 3"):
        twotone_diff.fitted_iip2(np.array([1 + 1j, 2 - 1j]), WANTED)


def test_summary_in_either_order(tmp_path):
    values = [(40.0, 5.0), (-3.0, 1.0), (2.0, -2.0), (10.0, 10.0), (-1.0, -4.0)]
    for order in (values, values[::-1]):
        samples = {}
        for index, (re, im) in enumerate(order, start=1):
            path = tmp_path / f"{index}.log"
            path.write_text(log_text(re, im, iip2=40.0 + index))
            samples[index] = twotone_diff.run_figures(path)
        summary = twotone_diff.transistor_summary(samples)
        assert summary["worst"] == 41.0 and summary["median"] == 43.0 and summary["count"] == 5
        assert summary["under"] == 4


def test_run_logs(tmp_path):
    assert twotone_diff.run_figures(tmp_path / "absent.log") is None
    short = tmp_path / "short.log"
    short.write_text("iip2_diff_hl_dbm = 50.0\n")
    assert twotone_diff.run_figures(short) is None
    garbled = tmp_path / "garbled.log"
    garbled.write_text(log_text(1.0, 2.0).replace("= 150.0", "= 1x50"))
    with pytest.raises(CrossingsError, match="unreadable figure"):
        twotone_diff.run_figures(garbled)
