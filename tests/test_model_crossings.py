import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import model_crossings  # noqa: E402
import twotone_full  # noqa: E402
from crossings import LIMITS, CrossingsError, crossing_corners, parse_output  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss_cold")


def record(tmp_path):
    figures, failures = parse_output((CASES / "twotone_full" / "signoff.log").read_text(),
                                     list(twotone_full.CONDITIONS))
    corners = [corner for corner in crossing_corners(LIMITS) if corner["name"] in CORNERS]
    path = tmp_path / "record.rst"
    twotone_full.write_report(corners, [], figures, failures, twotone_full.mode_limits(LIMITS), ["signoff", "sim"],
                              "1234567", "2000-01-01 00:00", "build/x", path)
    return path


def test_record_is_read_back_by_condition_corner_and_mode(tmp_path):
    values, commit = model_crossings.read_record(record(tmp_path))
    assert commit == "1234567"
    assert values[("static", "ss_cold", "hl")] == pytest.approx(24.94)
    assert values[("static", "ss_cold", "lp")] is None
    assert ("running", "tt", "lp") in values


def test_differences_take_the_model_less_the_transistors(tmp_path):
    values, commit = model_crossings.read_record(record(tmp_path))
    corners = [corner for corner in crossing_corners(LIMITS) if corner["name"] in CORNERS]
    log = tmp_path / "spec" / "model" / "ss_cold" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("iip2_se_hl_static_dbm = 26.94\niip2_se_hl_dbm = 30.00\niip2_se_lp_static_dbm = 21.00\n")
    figures = {name: model_crossings.read_figures(tmp_path, name) for name in CORNERS}
    differences, problems = model_crossings.write_report(corners, figures, values, commit, ["signoff", "sim"],
                                                         "7654321", "2000-01-01 00:00", tmp_path / "out.rst")
    static = {(name, label): difference for _, difference, name, label in differences["static"]}
    assert static[("ss_cold", "high-linearity")] == pytest.approx(2.0)
    assert "LO static, high-linearity, tt: the model bench printed no figure." in problems
    assert "LO static, low-power, ss_cold: the two-tone record holds no figure." in problems


def test_garbled_model_figure_fails(tmp_path):
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("iip2_se_hl_dbm = 30.0.1\n")
    with pytest.raises(CrossingsError, match="unreadable figure"):
        model_crossings.read_figures(tmp_path, "tt")


def test_record_without_tables_fails(tmp_path):
    path = tmp_path / "empty.rst"
    path.write_text("Two-tone record\n===============\n")
    with pytest.raises(CrossingsError, match="no table"):
        model_crossings.read_record(path)
