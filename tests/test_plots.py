import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"
LIMITS = plots.limits()


def pixels(path):
    height, width = imread(path).shape[:2]
    return width, height


def sheet_run(folder, gains=True):
    conv = folder / "spec" / "conv_if" / "tt"
    conv.mkdir(parents=True)
    lines = []
    for mode, top in (("hl", 9.7), ("lp", 6.0)):
        for mhz in plots.IF_MHZ if gains else plots.IF_MHZ[:-1]:
            lines.append(f"gain_{mode}_if{mhz}_db = {top - mhz / 100:.3f}")
    (conv / "run.log").write_text("\n".join(lines) + "\n")

    blocker = folder / "spec" / "blocker_wave" / "tt"
    blocker.mkdir(parents=True)
    time = np.arange(40e-9, 160e-9, 20e-12)
    for mode, level in (("hl", 1e-3), ("lp", 0.5e-3)):
        current = level * (1 + 0.02 * (time > 80e-9)) + 1e-4 * np.sin(2 * np.pi * 2.45e9 * time)
        rows = [f"{t:.6e} {i:.6e} {t:.6e} {i:.6e}" for t, i in zip(time, current)]
        (blocker / f"blocker_{mode}.txt").write_text("\n".join(rows) + "\n")
    return folder


def edited_model(tmp_path, corner, old, new):
    model = tmp_path / "model"
    shutil.copytree(CASES / "model", model)
    log = model / "spec" / "model" / corner / "run.log"
    log.write_text(log.read_text().replace(old, new))
    return model


# RECORD

def test_reads_the_worse_side_by_condition_corner_and_mode():
    series = plots.transistor_iip2(CASES / "twotone_full.rst")
    assert series[("LO static", "tt", "high-linearity")] == pytest.approx(29.4)
    assert series[("LO buffer running", "ff_cold_rchigh", "low-power")] == pytest.approx(19.3)
    assert series[("LO static", "ff_cold_rchigh", "high-linearity")] is None


def test_record_without_a_condition_fails(tmp_path):
    text = (CASES / "twotone_full.rst").read_text().replace("LO buffer running\n-----------------",
                                                            "LO idle\n-------")
    (tmp_path / "record.rst").write_text(text)
    with pytest.raises(PlotError, match="no table 'LO buffer running'"):
        plots.transistor_iip2(tmp_path / "record.rst")


# PLOTS

def test_iip2_plot_with_the_model_reports_the_failed_run(tmp_path):
    missing = plots.iip2_plot(CASES / "twotone_full.rst", CASES / "model", tmp_path, LIMITS)
    assert "LO static, hl, ff_cold_rchigh" in missing
    assert "LO static, hl, ss_hot" in missing
    assert not [name for name in missing if name.endswith(", tt") or "lp, ff_cold_rchigh" in name]
    assert pixels(tmp_path / "iip2_corners.png") == (600, 400)


def test_model_series_without_its_figure_fails(tmp_path):
    model = edited_model(tmp_path, "ss_hot", "iip2_se_lp_dbm", "iip2_se_lq_dbm")
    with pytest.raises(PlotError, match="not printed: iip2_se_lp_dbm"):
        plots.iip2_plot(CASES / "twotone_full.rst", model, tmp_path, LIMITS)
    with pytest.raises(PlotError, match="no run.log or command.log"):
        plots.iip2_plot(CASES / "twotone_full.rst", tmp_path / "absent", tmp_path, LIMITS)


def test_noise_shares(tmp_path):
    plots.noise_plot(CASES / "model", tmp_path, LIMITS)
    assert pixels(tmp_path / "noise_shares.png") == (600, 400)


def test_noise_without_a_contributor_fails(tmp_path):
    model = edited_model(tmp_path, "tt", "nf_share_lp_bleed_pct = 0.0\n", "")
    with pytest.raises(PlotError, match="nf_share_lp_bleed_pct"):
        plots.noise_plot(model, tmp_path, LIMITS)


def test_histogram(tmp_path):
    plots.histogram_plot(CASES / "copies.csv", tmp_path, LIMITS)
    assert pixels(tmp_path / "iip2_diff_histogram.png") == (600, 400)


def test_histogram_without_the_column_or_with_a_bad_number_fails(tmp_path):
    text = (CASES / "copies.csv").read_text()
    (tmp_path / "other.csv").write_text(text.replace("iip2_diff_hl_dbm", "gm_imbalance_pct"))
    with pytest.raises(PlotError, match="no column iip2_diff_hl_dbm"):
        plots.histogram_plot(tmp_path / "other.csv", tmp_path, LIMITS)
    (tmp_path / "garbled.csv").write_text(text.replace("61.7", "6l.7"))
    with pytest.raises(PlotError, match="could not convert"):
        plots.histogram_plot(tmp_path / "garbled.csv", tmp_path, LIMITS)
    (tmp_path / "nan.csv").write_text(text.replace("61.7", "nan"))
    with pytest.raises(PlotError, match="NaN"):
        plots.histogram_plot(tmp_path / "nan.csv", tmp_path, LIMITS)


def test_gain_and_blocker_plots(tmp_path):
    sheet = sheet_run(tmp_path / "sheet")
    plots.gain_plot(sheet, tmp_path, LIMITS)
    plots.blocker_plot(sheet, tmp_path, LIMITS)
    assert pixels(tmp_path / "gain_if.png") == (600, 400)
    assert pixels(tmp_path / "blocker_current.png") == (600, 400)


def test_gain_plot_with_a_missing_frequency_fails(tmp_path):
    sheet = sheet_run(tmp_path / "sheet", gains=False)
    with pytest.raises(PlotError, match="gain_hl_if200_db"):
        plots.gain_plot(sheet, tmp_path, LIMITS)


# LIMITS

def test_limits_are_the_rows_of_the_configuration():
    assert LIMITS["gain_hl"] == 6 and LIMITS["gain_lp"] == 3
    assert LIMITS["iip2_se_hl"] == 25 and LIMITS["iip2_se_lp"] == 20
    assert LIMITS["iip2_diff_hl"] == 45 and LIMITS["blocker_shift"] == 5 and LIMITS["nf_dsb"] == 14
    assert LIMITS["if_pole_loaded"] == 60 and LIMITS["mc_share_hl"] == 99


def test_plot_without_its_limit_row_fails(tmp_path):
    table = {name: value for name, value in LIMITS.items() if name != "iip2_diff_hl"}
    with pytest.raises(PlotError, match="no row iip2_diff_hl"):
        plots.histogram_plot(CASES / "copies.csv", tmp_path, table)


def test_limit_lines_are_labelled(tmp_path, monkeypatch):
    labels = []
    monkeypatch.setattr(plots, "save", lambda figure, path: labels.extend(
        text.get_text() for axes in figure.axes if axes.get_legend() for text in axes.get_legend().get_texts()))
    plots.iip2_plot(CASES / "twotone_full.rst", CASES / "model", tmp_path, LIMITS)
    plots.histogram_plot(CASES / "copies.csv", tmp_path, LIMITS)
    plots.blocker_plot(sheet_run(tmp_path / "sheet"), tmp_path, LIMITS)
    assert "high-linearity limit +25 dBm" in labels and "low-power limit +20 dBm" in labels
    assert "limit +45 dBm" in labels
    assert labels.count("limit ±5 %") == 2


def test_share_counts_the_worse_side_against_each_mode_limit(tmp_path, monkeypatch):
    labels = []
    monkeypatch.setattr(plots, "save", lambda figure, path: labels.extend(
        text.get_text() for axes in figure.axes for text in axes.get_legend().get_texts()))
    plots.share_plot(CASES / "copies.csv", tmp_path, LIMITS)
    assert "high-linearity: 75.0 % of copies over the limit" in labels
    assert "low-power: 50.0 % of copies over the limit" in labels
    assert "limit +25 dBm, target 99 % of copies" in labels


def test_share_plot_size_and_missing_column(tmp_path):
    plots.share_plot(CASES / "copies.csv", tmp_path, LIMITS)
    assert pixels(tmp_path / "iip2_se_share.png") == (600, 500)
    text = (CASES / "copies.csv").read_text().replace("iip2_se_n_lp_dbm", "iip2_se_x_dbm")
    (tmp_path / "other.csv").write_text(text)
    with pytest.raises(PlotError, match="no column iip2_se_n_lp_dbm"):
        plots.share_plot(tmp_path / "other.csv", tmp_path, LIMITS)
