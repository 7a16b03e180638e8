import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import twotone_mc  # noqa: E402
from crossings import LIMITS as LIMITS_FILE, CrossingsError  # noqa: E402

LIMITS = {"hl": 25.0, "lp": 20.0}


def sample_log(out, sample, text):
    folder = out / "twotone" / "spec" / twotone_mc.BENCH / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def copies():
    worse_hl = np.arange(100, dtype=float) / 10 + 20      # 20.0 to 29.9 dBm
    worse_lp = np.arange(100, dtype=float) / 10 + 15
    return {"iip2_se_p_dbm": worse_hl, "iip2_se_n_dbm": worse_hl + 1,
            "iip2_se_p_lp_dbm": worse_lp + 1, "iip2_se_n_lp_dbm": worse_lp}


def test_limits_are_the_specification_rows():
    assert twotone_mc.mode_limits(LIMITS_FILE) == LIMITS


def test_samples_are_ranked_among_the_copies(tmp_path):
    sample_log(tmp_path, 1, "iip2_se_hl_dbm = 25.05\niip2_se_lp_dbm = 30\n")
    sample_log(tmp_path, 2, "iip2_se_hl_dbm = 19.5\n")
    samples = {n: twotone_mc.sample_figures(tmp_path, "twotone", twotone_mc.BENCH, n) for n in (1, 2, 3)}
    assert samples[3] is None
    path = tmp_path / "record.rst"
    absent = twotone_mc.write_report(samples, copies(), LIMITS, [["signoff", "sim"]],
                                     {"commit": "0000000", "started": "2000-01-01 00:00"}, path)
    text = path.read_text()
    assert "51 of 100" in text and "100 of 100" in text and "0 of 100" in text
    assert "sample 2, high-linearity: +19.50 dBm against +25 dBm." in text
    assert "50.0 %" in text
    assert len(absent) == 3


def test_garbled_figure_fails(tmp_path):
    sample_log(tmp_path, 1, "iip2_se_hl_dbm = nan%\n")
    with pytest.raises(CrossingsError):
        twotone_mc.sample_figures(tmp_path, "twotone", twotone_mc.BENCH, 1)
