import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402
from results import ResultsError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"


def project(tmp_path):
    folder = tmp_path / "project"
    shutil.copytree(CASES, folder)
    return folder


def update(folder, report=None):
    return results.update(report or folder / "report.json", folder / "signoff/lunmix.toml",
                          folder / "signoff/pending", folder / "README.md", "1234567", "the CI run")


def table(folder):
    rows = {}
    for line in (folder / "README.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("Row",):
            rows[cells[0]] = cells
    return rows


def edited_report(folder, change):
    report = json.loads((folder / "report.json").read_text())
    change(report)
    path = folder / "edited.json"
    path.write_text(json.dumps(report))
    return path


# TABLE

def test_every_row_in_order_with_its_worst_corner_and_status(tmp_path):
    folder = project(tmp_path)
    update(folder)
    rows = table(folder)
    assert list(rows) == ["gain_hl", "iip2_diff_hl", "nf_dsb", "imain_hl", "if_pole_loaded", "kappa_hl",
                          "blocker_shift_lp"]
    assert rows["gain_hl"][2:] == ["at least 6 dB", "7.541 dB", "ss_hot", "specification", "met"]
    assert rows["iip2_diff_hl"][2:5] == ["at least +45 dBm", "+60.81 dBm", "tt sample 1"]
    assert rows["nf_dsb"][2:] == ["at most 14 dB", "10.49 dB", "tt", "specification", "met (stretch)"]
    assert rows["imain_hl"][2:] == ["0.95 to 1.05 mA", "0.9652 mA", "ss_cold", "project", "met"]
    assert rows["if_pole_loaded"][-1] == "pending"
    assert rows["blocker_shift_lp"][2:] == ["at most 5 %", "5.8 %", "ss_cold", "project", "missed"]


def test_figure_is_the_first_sentence_of_the_row_description(tmp_path):
    folder = project(tmp_path)
    update(folder)
    rows = table(folder)
    assert rows["kappa_hl"][1] == "v(gb)/v(g) at 2.43 GHz, high-linearity mode (transistors)"
    assert rows["imain_hl"][1].startswith("Each main device's current")
    assert rows["blocker_shift_lp"][1] == "`blocker.ishift_lp_pct`"


def test_run_commit_and_verdict_are_stated_and_the_rest_is_kept(tmp_path):
    folder = project(tmp_path)
    update(folder)
    text = (folder / "README.md").read_text()
    assert "in the CI run on commit 1234567, which ended SIGNOFF OPEN" in text
    assert "an old table" not in text and "an old item" not in text
    assert text.startswith("# lunmix\n\nThe mixer.\n") and text.endswith("The end.\n")


def test_open_items_are_the_pending_rows_with_their_first_sentence(tmp_path):
    folder = project(tmp_path)
    update(folder)
    text = (folder / "README.md").read_text()
    items = [line for line in text.splitlines() if line.startswith("- `")]
    assert items == ["- `lunmix:spec:if_pole_loaded`: The loaded IF pole stays under 60 MHz after three attempts.",
                     "- `crossings_if_pole`: The loaded IF pole also misses 60 MHz at the crossings."]


def test_a_second_run_gives_the_same_file(tmp_path):
    folder = project(tmp_path)
    update(folder)
    first = (folder / "README.md").read_text()
    update(folder)
    assert (folder / "README.md").read_text() == first


# FAILURES

def test_row_missing_from_the_report_fails(tmp_path):
    folder = project(tmp_path)
    report = edited_report(folder, lambda report: report["checks"]["spec"]["items"].pop(0))
    with pytest.raises(ResultsError, match="row gain_hl: not in the report"):
        update(folder, report)


def test_row_without_a_figure_fails(tmp_path):
    folder = project(tmp_path)

    def no_value(report):
        report["checks"]["spec"]["items"][2]["text"] = "4 of 4 runs gave no value: at tt, no line 'imain_hl_ma'"
    with pytest.raises(ResultsError, match="row imain_hl: no figure in the report"):
        update(folder, edited_report(folder, no_value))


def test_pending_row_whose_runs_gave_no_figure_says_so(tmp_path):
    folder = project(tmp_path)

    def no_value(report):
        report["checks"]["spec"]["items"][3]["text"] = ("1 of 40 runs gave no value: at ss_hot sample 11, no line "
                                                        "'pole_loaded_mhz = number' was printed")
    update(folder, edited_report(folder, no_value))
    row = table(folder)["if_pole_loaded"]
    assert row[3:5] == ["no figure in 1 of 40 runs", "ss_hot sample 11"] and row[-1] == "pending"


def test_stretch_row_without_its_note_fails(tmp_path):
    folder = project(tmp_path)
    report = edited_report(folder, lambda report: report["checks"]["spec"]["notes"].pop())
    with pytest.raises(ResultsError, match="row nf_dsb: the report has no figure"):
        update(folder, report)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("{\"verdict\": \"OPEN\", \"checks\"", "not JSON"),
    ("{\"checks\": {}}", "no verdict"),
    ("{\"verdict\": \"OPEN\", \"checks\": {}}", "no spec check"),
])
def test_unreadable_report_fails(tmp_path, text, message):
    folder = project(tmp_path)
    path = folder / "broken.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ResultsError, match=message):
        update(folder, path)


def test_readme_without_markers_fails_and_is_left_alone(tmp_path):
    folder = project(tmp_path)
    readme = folder / "README.md"
    readme.write_text(readme.read_text().replace("<!-- end results -->\n", ""))
    before = readme.read_text()
    with pytest.raises(ResultsError, match="no marker lines"):
        update(folder)
    assert readme.read_text() == before


def test_pending_row_without_a_reason_fails(tmp_path):
    folder = project(tmp_path)
    (folder / "signoff/pending").write_text("lunmix:spec:if_pole_loaded\n")
    with pytest.raises(ResultsError, match="has no reason"):
        update(folder)


def test_command_line_exits_non_zero_with_a_message(tmp_path):
    folder = project(tmp_path)
    command = [sys.executable, str(Path(results.__file__)), "--report", str(folder / "absent.json"),
               "--config", str(folder / "signoff/lunmix.toml"), "--pending", str(folder / "signoff/pending"),
               "--readme", str(folder / "README.md"), "--commit", "x", "--run", "y"]
    finished = subprocess.run(command, capture_output=True, text=True)
    assert finished.returncode != 0
    assert "results: cannot read" in finished.stderr
    assert "an old table" in (folder / "README.md").read_text()
