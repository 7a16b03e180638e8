import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.differential import (IF_COLUMNS, COLUMNS, Nominal, copies_iip2, copies_summary, effective_offsets,
                                gate_amplitudes, iip2, nominal_of, pair_shares, read_copies, summary, worst)
from model.ifside import IfSide, if_offset
from model.noise import ModelError

CASES = Path(__file__).resolve().parent / "cases" / "differential"
COPIES = CASES / "copies.csv"

I2_P = complex(1.0e-6, 2.0e-7)
I2_N = complex(0.7e-6, -1.0e-7)
PERIOD = 1 / 2.4e9
SLOPE = 50e9

SIDE = IfSide(vd0=complex(2e-6, -1e-6), vcm0=complex(6e-4, 1.5e-4), wanted=0.13, vdc0=0.0,
              i2=(complex(3.3e-7, -0.8e-7), complex(3.1e-7, -1.2e-7)), s_vdc=complex(3.7e-3, -1e-3),
              s_switch=complex(-3.1e-3, 0.7e-3), vdc_inject=5.7e-3, vdd=1.8)
H_IF = complex(-1100, 240)      # V/A, v(IFP) - v(IFN) per A drawn from DP into DN at 10 MHz

NOMINAL = Nominal(i1=1.2e-3, i2=complex(3e-7, -1e-7), di2_dvos=complex(2e-5, 5e-6), duty=0.52, slope=SLOPE,
                  period=PERIOD, p_in_dbm=-25.0, divider=complex(0.78, -0.12), cin=0.61e-12)


# IF DC OFFSET

def test_if_offset_of_unequal_resistors_against_the_thevenin_answer():
    # both sides draw 0.5 mA net; apart, the IF nodes differ by -0.5 mA (R_p - R_n), and the
    # 10 kohm across them divides that by its share of the loop
    r_p, r_n = 765.58, 750.42
    expected = -0.5e-3 * (r_p - r_n) * 10e3 / (10e3 + r_p + r_n)
    assert if_offset(r_p, r_n, 1e-3, 1e-3, 0.52, 0.52, 0.5e-3, 0.5e-3, 1.8) == pytest.approx(expected, rel=1e-12)
    assert if_offset(r_n, r_p, 1e-3, 1e-3, 0.52, 0.52, 0.5e-3, 0.5e-3, 1.8) == pytest.approx(-expected, rel=1e-12)


def test_if_offset_of_bleed_and_shares():
    # a bleed that sources 5 uA more into IFP lifts it; pair p sending more of its current to IFP lowers it
    r = 758.0
    loop = 10e3 / (10e3 + 2 * r)
    assert if_offset(r, r, 1e-3, 1e-3, 0.5, 0.5, 0.505e-3, 0.5e-3, 1.8) == pytest.approx(5e-6 * r * loop, rel=1e-12)
    assert if_offset(r, r, 1e-3, 1e-3, 0.51, 0.5, 0.5e-3, 0.5e-3, 1.8) == pytest.approx(-0.02e-3 * r * loop,
                                                                                       rel=1e-12)


# OFFSETS AND SHARES

def test_offsets_through_the_shared_bias_node():
    # bias device p 1 mV strong: both mains lose half of it
    assert effective_offsets(-1e-3, 0.0, 0.0) == pytest.approx((-0.5e-3, -0.5e-3))
    # main device p 1 mV strong: side p alone moves
    assert effective_offsets(1e-3, 0.0, 1e-3) == pytest.approx((1e-3, 0.0))
    # both mains strong against both bias devices
    assert effective_offsets(1e-3, 1e-3, 0.0) == pytest.approx((1e-3, 1e-3))


def test_switch_offset_shortens_its_lop_switch():
    d_p, d_n = pair_shares(0.5, 2e-3, 0.0, -20e-3, -20e-3, SLOPE, PERIOD, 0.358)
    assert d_p == pytest.approx(0.5 - 2 * 2e-3 / (SLOPE * PERIOD))
    assert d_n == pytest.approx(0.5)


def test_trip_offsets_against_a_sampled_lo():
    # Each phase is a hard limiter of its gate sine at its own trip point. The pair sends its
    # current to the higher gate and splits it evenly while both phases stand high together.
    amplitude, trip_p, trip_n = 0.358, -18e-3, -24e-3
    phase = 2 * np.pi * (np.arange(2_000_000) + 0.5) / 2_000_000
    gate = amplitude * np.sin(phase)
    lop = (gate > trip_p).astype(float)
    lon = (-gate > trip_n).astype(float)
    sampled = np.mean(0.5 + 0.5 * np.sign(lop - lon))
    d_p, d_n = pair_shares(0.5, 0.0, 0.0, trip_p, trip_n, SLOPE, PERIOD, amplitude)
    assert d_p == d_n
    # first order in trip / amplitude: the sine's curvature 20 mV off centre leaves 5e-6
    assert d_p == pytest.approx(sampled, abs=1e-5)
    assert d_p == pytest.approx(0.5 - 6e-3 / (2 * math.pi * amplitude))


def test_gate_amplitude_follows_cin_through_the_divider():
    omega = 2 * math.pi * 2.435e9
    cin = 0.61e-12
    gate = 1 / (1j * omega * 0.16e-12) + 300

    def divider(capacitance):
        return gate / (50 + 1 / (1j * omega * capacitance) + gate)

    a_p, a_n = gate_amplitudes(divider(cin), cin, 2.435e9, np.array([0.0, 0.04]))
    assert a_p == pytest.approx([1, abs(divider(cin * 1.02) / divider(cin))], rel=1e-9)
    assert a_n == pytest.approx([1, abs(divider(cin * 0.98) / divider(cin))], rel=1e-9)
    assert a_p[1] > 1 > a_n[1]


# COPIES

def test_copies_give_the_known_answers():
    copies = read_copies(COPIES, COLUMNS + IF_COLUMNS)
    result = copies_iip2(NOMINAL, copies, side=SIDE, h_if=H_IF)
    i1, i2, duty = NOMINAL.i1, NOMINAL.i2, NOMINAL.duty
    r = 758.0
    loop = 10e3 / (10e3 + 2 * r)
    shift = -2 * 2e-3 / (SLOPE * PERIOD)       # pair p's share with its LOP switch 2 mV weaker
    im2 = {
        0: SIDE.vd0,                                                                        # balanced
        1: SIDE.vd0 + SIDE.s_vdc * -0.5e-3 * (765.58 - 750.42) * 10e3 / (10e3 + 765.58 + 750.42)
        + 0.02 * SIDE.vcm0,                                                                 # R_L 2 %
        2: SIDE.vd0 + H_IF / 2 * 2 * shift * SIDE.i2[0] + SIDE.s_vdc * -r * 2 * shift * 1e-3 * loop
        + SIDE.s_switch * 2e-3,                                                             # switch pair p 2 mV
        7: SIDE.vd0 + SIDE.s_vdc * 5e-6 * r * loop,                                         # bleed p 1 %
    }
    for copy, value in im2.items():
        assert result["im2_diff"][copy] == pytest.approx(value, rel=1e-9, abs=1e-15)
        expected = -25 + 20 * math.log10(SIDE.wanted / abs(value))
        assert result["iip2_diff_dbm"][copy] == pytest.approx(expected, abs=1e-9)

    # a factor of 2 or a sign on any term moves the figure
    assert abs(result["iip2_diff_dbm"][1] - result["iip2_diff_dbm"][0]) > 1
    assert abs(result["iip2_diff_dbm"][2] - result["iip2_diff_dbm"][0]) > 1

    # without the IF side the model gives single-ended figures only
    assert "iip2_diff_dbm" not in copies_iip2(NOMINAL, copies)
    with pytest.raises(ModelError, match="bleed_p_ma"):
        copies_iip2(NOMINAL, read_copies(COPIES), side=SIDE, h_if=H_IF)

    # Cin 2 %
    a_p, a_n = gate_amplitudes(NOMINAL.divider, NOMINAL.cin, 2.435e9, 0.02)

    single = -25 + 20 * math.log10(i1 / abs(i2))
    assert result["iip2_se_p_dbm"][0] == pytest.approx(single) and result["iip2_se_n_dbm"][0] == pytest.approx(single)
    side_p = -25 + 20 * math.log10(i1 / abs(i2 + NOMINAL.di2_dvos * 1 / 3 * 1e-3))
    assert result["iip2_se_p_dbm"][3] == pytest.approx(side_p) and result["iip2_se_n_dbm"][3] == pytest.approx(single)
    assert result["iip2_se_p_dbm"][6] == pytest.approx(single - 20 * math.log10(a_p))


def test_nominal_takes_the_pair_duty_not_the_phase_duty():
    # the model's LO run: each phase above VDD/2 for 53 % of the period, antiphase, so LOP
    # stands above LON for exactly half of it
    result = SimpleNamespace(i1=NOMINAL.i1, i2=NOMINAL.i2, di2_dvos=NOMINAL.di2_dvos, duty=0.53, pair_duty=0.5,
                             slope=SLOPE, period=PERIOD, divider=NOMINAL.divider)
    nominal = nominal_of(result, NOMINAL.cin)
    assert nominal.duty == 0.5
    assert (nominal.slope, nominal.period, nominal.p_in_dbm, nominal.cin) == (SLOPE, PERIOD, -25.0, NOMINAL.cin)

    # equal pairs then send equal shares either way, so a gm imbalance adds nothing to the
    # nominal circuit's own IM2
    result = copies_iip2(nominal, read_copies(COPIES, COLUMNS + IF_COLUMNS), side=SIDE, h_if=H_IF)
    assert result["im2_diff"][4] == pytest.approx(SIDE.vd0, rel=1e-12)
    assert result["im2_diff"][0] == pytest.approx(SIDE.vd0, rel=1e-12)


def test_tenth_worst_in_either_order():
    values = np.arange(1000, dtype=float) * 0.01 + 40
    assert worst(values) == pytest.approx(40.09)
    assert worst(values[::-1]) == pytest.approx(40.09)
    shuffled = np.random.default_rng(3).permutation(values)
    assert worst(shuffled) == pytest.approx(40.09)
    assert worst(np.concatenate(([math.inf] * 5, values[::-1]))) == pytest.approx(40.09)
    with pytest.raises(ModelError, match="at least 10"):
        worst(values[:9])
    with pytest.raises(ModelError, match="NaN"):
        worst(np.append(values, math.nan))


def test_summary_of_the_copies():
    diff = np.arange(1000, dtype=float)[::-1] + 50
    side_p = np.full(1000, 30.0)
    side_n = np.where(np.arange(1000) % 2, 28.0, 32.0)
    figures = summary({"iip2_diff_dbm": diff, "iip2_se_p_dbm": side_p, "iip2_se_n_dbm": side_n})
    assert figures["iip2_diff_dbm"] == 59
    assert figures["iip2_diff_median_dbm"] == pytest.approx(549.5)
    assert figures["iip2_se_mean_dbm"] == pytest.approx(29.0)
    sigma = np.std(np.minimum(side_p, side_n), ddof=1)
    assert figures["iip2_se_sigma_db"] == pytest.approx(sigma)
    assert figures["iip2_se_3sigma_dbm"] == pytest.approx(29.0 - 3 * sigma)
    with pytest.raises(ModelError, match="any differential IM2"):
        summary({"iip2_diff_dbm": np.full(1000, math.inf), "iip2_se_p_dbm": side_p, "iip2_se_n_dbm": side_n})


def test_summary_from_the_file_needs_ten_copies():
    with pytest.raises(ModelError, match="at least 10"):
        copies_summary(NOMINAL, COPIES, SIDE, H_IF)


# COPIES.CSV

def test_broken_copies_file_fails(tmp_path):
    lines = COPIES.read_text().splitlines()
    header = lines[0].split(",")

    missing = tmp_path / "missing.csv"
    column = header.index("rl_imbalance_pct")
    missing.write_text("\n".join(",".join(line.split(",")[:column] + line.split(",")[column + 1:])
                                 for line in lines) + "\n")
    with pytest.raises(ModelError, match="no column rl_imbalance_pct"):
        read_copies(missing)

    garbled = tmp_path / "garbled.csv"
    fields = lines[2].split(",")
    fields[header.index("switch_offset_p_mv")] = "0.0x1"
    garbled.write_text("\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n")
    with pytest.raises(ModelError, match=r"garbled.csv:3: switch_offset_p_mv is not a number"):
        read_copies(garbled)

    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 3)[0]]) + "\n")
    with pytest.raises(ModelError, match="fields"):
        read_copies(short)

    infinite = tmp_path / "infinite.csv"
    fields = lines[1].split(",")
    fields[header.index("gm_p_ms")] = "inf"
    infinite.write_text("\n".join([lines[0], ",".join(fields)]) + "\n")
    with pytest.raises(ModelError, match="gm_p_ms is inf"):
        read_copies(infinite)

    header_only = tmp_path / "header.csv"
    header_only.write_text(lines[0] + "\n")
    with pytest.raises(ModelError, match="no copy"):
        read_copies(header_only)
    with pytest.raises(ModelError, match="cannot read"):
        read_copies(tmp_path / "absent.csv")
