import math

import numpy as np
import pytest

from model.ifside import FRAME, LEAD_IN, SWITCH_OFFSET, deck, if_side, read_run
from model.netlist import NetlistError, flatten, offset_gates, read_subcircuits
from model.simulate import ModelError

NETLIST = """* two levels, as the schematic core has them
.subckt lunmix_quad dp dn lop lon ifp ifn vss
xs1 ifp lop dp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12
xs2 ifn lon dp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12
xs3 ifn lop dn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12
xs4 ifp lon dn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.45 nf=12
.ends lunmix_quad
.subckt lunmix_core dp dn lop lon ifp ifn vss
xquad dp dn lop lon ifp ifn vss lunmix_quad
.ends lunmix_core
"""


# GATE OFFSET

def test_offset_reaches_only_the_chosen_switch():
    subcircuits = read_subcircuits(NETLIST)
    devices = [device for device in flatten(subcircuits, "lunmix_core") if device.name == "xquad.xs1"]
    text = offset_gates(NETLIST, "lunmix_core", devices, "swoff", 3e-3)
    quad = read_subcircuits(text)["lunmix_quad"][1]
    assert "vswoff lop lop_swoff dc 0.003" in quad
    assert any(line.startswith("xs1 ifp lop_swoff dp vss") for line in quad)
    assert any(line.startswith("xs3 ifn lop dn vss") for line in quad)
    assert sum(line.startswith("vswoff") for line in quad) == 1
    assert not any("swoff" in line for line in read_subcircuits(text)["lunmix_core"][1])


def test_offset_on_a_missing_device_fails():
    subcircuits = read_subcircuits(NETLIST)
    devices = [device for device in flatten(subcircuits, "lunmix_core") if device.name == "xquad.xs1"]
    devices[0].name = "xquad.xs9"
    with pytest.raises(NetlistError, match="1 device lines found"):
        offset_gates(NETLIST, "lunmix_core", devices, "swoff", 3e-3)


def test_deck_injects_equal_and_opposite_currents():
    text = deck("header.spice", "netlist.spice", "ifside_inject", 5e-6)
    assert "iinjp vdd ifp dc 5e-06" in text and "iinjn vdd ifn dc -5e-06" in text
    assert f"tran 2e-12 {LEAD_IN + FRAME:g} 0 2e-12" in text


# RUNS

def write_run(path, im2, vdc, tone=0.13, i2=(3e-7, 3e-7)):
    time = np.linspace(0, LEAD_IN + FRAME, 30001)
    phase = 2 * math.pi * 10e6 * (time - LEAD_IN)
    difference = vdc + abs(im2) * np.cos(phase + np.angle(im2)) + tone * np.cos(2 * math.pi * 30e6 * time) \
        + 1.1 * tone * np.cos(2 * math.pi * 40e6 * time)
    common = 1.45 + 5e-4 * np.cos(phase)
    columns = [common + difference / 2, common - difference / 2, 1e-3 + i2[0] * np.cos(phase),
               1e-3 + i2[1] * np.cos(phase)]
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write("".join(f"{instant: .8e} {column[index]: .8e} " for column in columns) + "\n")
    return path


def test_run_figures_and_sensitivities(tmp_path):
    base = read_run(write_run(tmp_path / "base.txt", complex(2e-6, -1e-6), 1e-3))
    assert base["vd"] == pytest.approx(complex(2e-6, -1e-6), abs=2e-9)
    assert base["vdc"] == pytest.approx(1e-3, abs=1e-7)
    assert min(base["if"]) == pytest.approx(0.13, rel=1e-4)
    assert abs(base["vcm"]) == pytest.approx(5e-4, rel=1e-3)

    inject = read_run(write_run(tmp_path / "inject.txt", complex(2e-6 + 20e-6, -1e-6 - 5e-6), 6e-3))
    switch = read_run(write_run(tmp_path / "switch.txt", complex(2e-6 - 9e-6, -1e-6 + 2e-6), 1e-3))
    side = if_side({"base": base, "inject": inject, "switch": switch}, 1.8)
    assert side.s_vdc == pytest.approx(complex(20e-6, -5e-6) / 5e-3, rel=1e-3)
    assert side.s_switch == pytest.approx(complex(-9e-6, 2e-6) / SWITCH_OFFSET, rel=1e-3)
    assert side.wanted == pytest.approx(0.13, rel=1e-4) and side.vdd == 1.8

    # an injection that lowers the offset gives the opposite sensitivity
    lower = read_run(write_run(tmp_path / "lower.txt", complex(2e-6 + 20e-6, -1e-6 - 5e-6), -4e-3))
    opposite = if_side({"base": base, "inject": lower, "switch": switch}, 1.8)
    assert opposite.s_vdc == pytest.approx(-side.s_vdc, rel=1e-3)


def test_injection_that_moved_nothing_fails(tmp_path):
    base = read_run(write_run(tmp_path / "base.txt", complex(2e-6, -1e-6), 1e-3))
    with pytest.raises(ModelError, match="moved the DC offset"):
        if_side({"base": base, "inject": base, "switch": base}, 1.8)


def test_cut_run_fails(tmp_path):
    path = write_run(tmp_path / "base.txt", complex(2e-6, -1e-6), 1e-3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20000]) + "\n")
    with pytest.raises(ModelError, match="truncated run"):
        read_run(path)
