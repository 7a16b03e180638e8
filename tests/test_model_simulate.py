import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from model.core import lo_figures, operating_points
from model import simulate
from model.simulate import ModelError, Nodes, core_nodes, read_grid, read_plot, run

CASES = Path(__file__).resolve().parent / "cases" / "model"
GRID = ["v(xcore.xgm_g1)", "v(xcore.dp)"]


# HELPERS

def write_raw(path, vectors):
    """A real ASCII raw file in ngspice's layout, first vector the scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def copy_case(tmp_path, text=None):
    path = tmp_path / "grid.raw"
    if text is None:
        shutil.copy(CASES / "grid.raw", path)
    else:
        path.write_text(text)
    return path


# STRICT READING

def test_reads_the_grid():
    vectors = read_grid(CASES / "grid.raw", GRID, 0.0, 10e6, 3)
    assert vectors["v(xcore.xgm_g1)"][1] == pytest.approx(complex(0.75, 0.015))
    assert vectors["v(xcore.dp)"][2] == pytest.approx(complex(11.0, -5.0))


def test_missing_output_raises(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        read_plot(tmp_path / "absent.raw", GRID)
    with pytest.raises(ModelError, match="hl_op.raw"):
        operating_points(tmp_path, Nodes("g1", "g2", "gb1", "gb2"))


def test_truncated_output_raises(tmp_path):
    text = (CASES / "grid.raw").read_text()
    with pytest.raises(ModelError):
        read_plot(copy_case(tmp_path, text[:text.rindex(",")]), GRID)
    with pytest.raises(ModelError, match="numbers"):
        read_plot(copy_case(tmp_path, "\n".join(text.rstrip().splitlines()[:-3]) + "\n"), GRID)


def test_garbled_output_raises(tmp_path):
    text = (CASES / "grid.raw").read_text()
    with pytest.raises(ModelError, match="not a number"):
        read_plot(copy_case(tmp_path, text.replace("7.400000000000000e-01", "7.4OOOOOOOOOOOOOe-01")), GRID)


def test_nan_raises(tmp_path):
    text = (CASES / "grid.raw").read_text()
    with pytest.raises(ModelError, match="not finite"):
        read_plot(copy_case(tmp_path, text.replace("1.100000000000000e+01", "nan")), GRID)


def test_missing_vector_raises():
    with pytest.raises(ModelError, match="no vector v\\(xcore.dn\\)"):
        read_plot(CASES / "grid.raw", ["v(xcore.dn)"])


def test_short_sweep_or_other_grid_raises():
    with pytest.raises(ModelError, match="short sweep"):
        read_plot(CASES / "grid.raw", GRID, 4)
    with pytest.raises(ModelError, match="expected grid"):
        read_grid(CASES / "grid.raw", GRID, 0.0, 20e6, 3)


def test_ngspice_error_fails_the_deck(tmp_path):
    deck = "broken deck\nx1 a b no_such_cell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError, match="deck broken"):
        run(tmp_path, "broken", deck)


# CORE NODES

def test_gate_nodes_follow_the_netlist():
    assert core_nodes(CASES / "extracted.spice").g1 == "xcore.xgm_g1"
    assert core_nodes(CASES / "schematic.spice").gb2 == "xcore.xgm.gb2"
    with pytest.raises(ModelError, match="no lunmix_core"):
        core_nodes(CASES / "grid.raw")


# LO BUFFER FIGURES

VDD, PERIOD, EDGE = 1.8, 1 / 2.4e9, 50e-12
TIME = np.arange(10e-9, 20e-9, 0.5e-12)


def trapezoid(duty, delay=0.0):
    """An LO phase that rises at each period's start (plus delay) and stays above VDD/2 for `duty`."""
    phase = ((TIME - delay) / PERIOD) % 1.0
    high = phase < duty
    distance = np.where(high, np.minimum(phase, duty - phase), -np.minimum(phase - duty, 1 - phase))
    return VDD * np.clip(0.5 + distance / (EDGE / PERIOD), 0, 1)


def lo_raw(tmp_path, lop, lon, dp=None):
    flat = np.full_like(TIME, 1.0) if dp is None else dp
    vectors = {"time": TIME, "v(vdd)": np.full_like(TIME, VDD), "v(lop)": lop, "v(lon)": lon,
               "v(xcore.dp)": flat, "v(xcore.dn)": flat, "v(ifp)": np.full_like(TIME, 1.43),
               "v(ifn)": np.full_like(TIME, 1.43), "i(vsp)": np.full_like(TIME, 1e-3),
               "i(vsn)": np.full_like(TIME, 1e-3)}
    write_raw(tmp_path / "hl_lo.raw", vectors)
    return lo_figures(tmp_path, "hl", Nodes("g1", "g2", "gb1", "gb2"))


def test_lo_figures_of_a_known_trapezoid(tmp_path):
    vdd, period, duty, edge = VDD, PERIOD, 0.53, EDGE
    ramp = edge / period
    lop = trapezoid(duty)
    # DP dips by up to 0.1 V in the middle half of each edge, flat elsewhere
    dp = 1.0 - 0.1 * np.maximum(0, 1 - 2 * np.abs(2 * lop / vdd - 1))
    figures = lo_raw(tmp_path, lop, vdd - lop, dp)
    assert figures["duty"] == pytest.approx(duty, abs=1e-4)
    # LON as LOP's complement: LOP stands above LON exactly while it stands above VDD/2
    assert figures["pair_duty"] == pytest.approx(duty, abs=1e-4)
    assert figures["period"] == pytest.approx(period, rel=1e-4)
    assert figures["transition"] == pytest.approx(0.6 * edge, rel=1e-3)
    assert figures["slope"] == pytest.approx(2 * vdd / edge, rel=1e-3)
    assert figures["v_cross"] == pytest.approx(vdd / 2, abs=1e-3)
    assert figures["dp"] == pytest.approx(1.0 - 0.05 * ramp, abs=1e-5)
    assert figures["r_on"] == pytest.approx(430.0, rel=1e-9)


@pytest.mark.parametrize("duty_p, duty_n, delay, pair_duty", [
    (0.53, 0.53, 0.0, 0.5),      # antiphase phases of equal duty, as the buffer drives them
    (0.53, 0.53, 20e-12, 0.5),   # LON late on both edges moves both crossings alike
    (0.54, 0.52, 0.0, 0.51),     # the longer phase holds the pair for half the difference
])
def test_pair_duty_is_not_the_phase_duty(tmp_path, duty_p, duty_n, delay, pair_duty):
    figures = lo_raw(tmp_path, trapezoid(duty_p), trapezoid(duty_n, PERIOD / 2 + delay))
    assert figures["duty"] == pytest.approx(duty_p, abs=1e-4)
    assert figures["pair_duty"] == pytest.approx(pair_duty, abs=1e-4)


def test_lo_with_too_few_periods_fails(tmp_path):
    lop = np.where(TIME < 12e-9, trapezoid(0.53), VDD)
    with pytest.raises(ModelError, match="LOP: [0-9] rising edges, expected over 10"):
        lo_raw(tmp_path, lop, trapezoid(0.53, PERIOD / 2))


# RUN FOLDERS

SLOW_DECK = """slow rc
r1 a 0 1k
c1 a 0 1n
i1 0 a pulse(0 1m 0 1n 1n 1u 2u)
.control
tran 1n 400u
echo ngbehavior is $ngbehavior
.endc
.end
"""


def test_a_running_deck_keeps_its_spiceinit(tmp_path, monkeypatch):
    first = simulate.start(tmp_path, "first", SLOW_DECK)
    init = (Path(os.readlink(f"/proc/{first.process.pid}/cwd")) / ".spiceinit").resolve()
    written = []
    write_text = Path.write_text

    def recording(self, *args, **kwargs):
        written.append(self.resolve())
        return write_text(self, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", recording)
    second = simulate.start(tmp_path, "second", SLOW_DECK)
    logs = [simulate.wait(deck) for deck in (first, second)]
    assert init not in written
    for code, log in logs:
        assert code == 0
        assert "ngbehavior is hsa" in log


def test_deck_outputs_reach_the_workdir(tmp_path):
    run(tmp_path, "rc", "rc\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nset filetype=ascii\nwrite rc.raw v(a)\n.endc\n.end\n")
    assert read_plot(tmp_path / "rc.raw", ["v(a)"], 1)["v(a)"][0] == pytest.approx(1.0)
