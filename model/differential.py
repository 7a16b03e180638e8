import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.noise import SOURCE_HALF_OHM, ModelError
from model.ifside import if_offset
from model.transconductor import P_TONE_DBM

RANK = 10                   # the 10th worst of 1000 copies is the worst 1 %
F_TONES = 2.435e9           # centre of the two tones, where the gate divider is read

# The LO input inverters see the 0.4 V EMF through 50 ohm and the 0.4 pF coupling as
# 0.358 V peak at their gates (.ac of lunmix_lobuf at tt, idle bias, the core as its load,
# netlists of commit 0f44855). A trip offset d moves its phase's edges by d / (2 pi f_LO A)
# along that sine. The slope is taken at the sine's centre, because the trip points sit
# about 22 mV under it, where the slope is 0.2 % less.
LO_GATE_AMPLITUDE = 0.358

COLUMNS = ("main_bias_gate_p_mv", "main_bias_gate_n_mv", "imain_p_ma", "imain_n_ma", "gm_p_ms", "gm_n_ms",
           "gm_imbalance_pct", "rl_imbalance_pct", "cin_imbalance_pct", "switch_offset_p_mv", "switch_offset_n_mv",
           "lo_trip_offset_p_mv", "lo_trip_offset_n_mv")
IF_COLUMNS = ("rl_p_ohm", "rl_n_ohm", "bleed_p_ma", "bleed_n_ma")


@dataclass
class Nominal:
    i1: float               # A, RF current amplitude per side per tone
    i2: complex             # A, IM2 current per side at 10 MHz
    di2_dvos: complex       # A/V, IM2 change per volt on the main gate against the bias gates
    duty: float             # fraction of the LO period in which LOP stands above LON
    slope: float            # V/s, d(LOP - LON)/dt where they cross
    period: float           # s, LO period
    p_in_dbm: float         # per tone
    divider: complex        # v(g)/e of one side at the tones, e the EMF behind its 50 ohm
    cin: float              # F, nominal input capacitor
    lo_gate_amplitude: float = LO_GATE_AMPLITUDE


def nominal_of(result, cin):
    """Nominal of one mode from the model's ModeResult, run with mismatch off.

    ModeResult.duty is LOP's own duty at VDD/2. The shares need the part of the period
    with LOP above LON, which is ModeResult.pair_duty."""
    return Nominal(i1=result.i1, i2=result.i2, di2_dvos=result.di2_dvos, duty=result.pair_duty,
                   slope=result.slope, period=result.period, p_in_dbm=P_TONE_DBM, divider=result.divider, cin=cin)


# COPIES

def read_copies(path, columns=COLUMNS):
    """The columns of the mismatch bench's copies.csv, one array each."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise ModelError(f"{path}: empty file")
    header = rows[0]
    missing = [column for column in columns if column not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise ModelError(f"{path}: no copy")

    values = {column: [] for column in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ModelError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        for column in columns:
            text = row[header.index(column)]
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: {column} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {column} is {text}")
            values[column].append(value)
    return {column: np.array(column_values) for column, column_values in values.items()}


# TERMS

def effective_offsets(vos_p, vos_n, vmm):
    """Offset of each main device against the mean of the two bias devices, which share NB.

    vos_s is side s's main-to-bias gate offset, vmm the main-to-main offset (p less n)."""
    w_p = vos_p / 2 + (vmm + vos_n) / 2
    w_n = vos_n / 2 + (vos_p - vmm) / 2
    return w_p, w_n


def gate_amplitudes(divider, cin, frequency, cin_imbalance):
    """Each side's RF amplitude at the main gate over the nominal, with Cin at (1 +- imbalance/2)."""
    source = SOURCE_HALF_OHM + 1 / (2j * math.pi * frequency * cin)
    gate = divider * source / (1 - divider)
    amplitudes = []
    for sign in (1, -1):
        capacitor = cin * (1 + sign * np.asarray(cin_imbalance) / 2)
        side = gate / (SOURCE_HALF_OHM + 1 / (2j * math.pi * frequency * capacitor) + gate)
        amplitudes.append(np.abs(side / divider))
    return amplitudes


def pair_shares(duty, switch_p, switch_n, trip_p, trip_n, slope, period, lo_gate_amplitude):
    """Share of each pair's current that goes to its own output (pair p to IFP, n to IFN).

    A switch offset vsw, the gate voltage the LOP switch needs over the LON switch to balance
    the pair, shortens the LOP switch's half by vsw / slope at each crossing. A trip offset
    delays its phase's rise and hastens its fall, and each crossing of LOP - LON moves by half
    the difference of the two phases' shifts. The part common to both phases cancels."""
    omega_amplitude = 2 * math.pi / period * lo_gate_amplitude
    common = -(np.asarray(trip_p) - np.asarray(trip_n)) / (omega_amplitude * period)
    d_p = duty - 2 * np.asarray(switch_p) / (slope * period) + common
    d_n = duty - 2 * np.asarray(switch_n) / (slope * period) + common
    return d_p, d_n


def iip2(p_in_dbm, wanted, im2):
    """P_in + 20 log10(wanted / IM2); a copy whose IM2 is exactly zero gets +inf."""
    wanted, im2 = np.abs(wanted), np.abs(im2)
    with np.errstate(divide="ignore"):
        return p_in_dbm + 20 * np.log10(wanted) - 20 * np.log10(im2)


# PER COPY

# Columns read at the mode's own bias. High-linearity columns carry no suffix.
BIAS_COLUMNS = ("main_bias_gate_p_mv", "main_bias_gate_n_mv", "imain_p_ma", "imain_n_ma", "gm_p_ms", "gm_n_ms",
                "gm_imbalance_pct")


def mode_column(column, mode):
    if mode == "hl" or column not in BIAS_COLUMNS:
        return column
    stem, unit = column.rsplit("_", 1)
    return f"{stem}_{mode}_{unit}"


def side_currents(nominal, copies):
    """Each side's RF and IM2 current of every copy, and the pairs' shares."""
    gm_mean = (copies["gm_p_ms"] + copies["gm_n_ms"]) / 2
    vmm = (copies["imain_p_ma"] - copies["imain_n_ma"]) / gm_mean       # mA / mS = V
    w_p, w_n = effective_offsets(1e-3 * copies["main_bias_gate_p_mv"], 1e-3 * copies["main_bias_gate_n_mv"], vmm)

    gm_imbalance = copies["gm_imbalance_pct"] / 100
    a_p, a_n = gate_amplitudes(nominal.divider, nominal.cin, F_TONES, copies["cin_imbalance_pct"] / 100)
    i1_p = nominal.i1 * a_p * (1 + gm_imbalance / 2)
    i1_n = nominal.i1 * a_n * (1 - gm_imbalance / 2)
    i2_p = (nominal.i2 + nominal.di2_dvos * w_p) * a_p ** 2 * (1 + gm_imbalance / 2)
    i2_n = (nominal.i2 + nominal.di2_dvos * w_n) * a_n ** 2 * (1 - gm_imbalance / 2)

    d_p, d_n = pair_shares(nominal.duty, 1e-3 * copies["switch_offset_p_mv"], 1e-3 * copies["switch_offset_n_mv"],
                           1e-3 * copies["lo_trip_offset_p_mv"], 1e-3 * copies["lo_trip_offset_n_mv"],
                           nominal.slope, nominal.period, nominal.lo_gate_amplitude)
    return i1_p, i1_n, i2_p, i2_n, d_p, d_n


def if_im2(nominal, side, h_if, copies, i2_p, i2_n, d_p, d_n):
    """10 MHz IM2 of v(IFP) - v(IFN) of every copy (V), on the IF side's transient frame.

    The nominal circuit's own IM2 (the drawn core's asymmetry among it) is side.vd0. Mismatch adds
    the pairs' shares of the main devices' IM2 through the load, the IF DC offset, R_L imbalance
    on the common-mode IM2 at the IF pins, and the switch offsets' own IM2 in the pairs."""
    # shares of each side's IM2, scaled to the transient's own IM2 currents
    relative_p, relative_n = i2_p / nominal.i2, i2_n / nominal.i2
    drawn = (2 * d_p - 1) * side.i2[0] * relative_p - (2 * d_n - 1) * side.i2[1] * relative_n
    balanced = (2 * nominal.duty - 1) * (side.i2[0] - side.i2[1])
    shares = h_if / 2 * (drawn - balanced)

    # DC offset at the IF from the copy's imbalance alone
    r_p, r_n = copies["rl_p_ohm"], copies["rl_n_ohm"]
    i_p, i_n = 1e-3 * copies["imain_p_ma"], 1e-3 * copies["imain_n_ma"]
    bleed_p, bleed_n = 1e-3 * copies["bleed_p_ma"], 1e-3 * copies["bleed_n_ma"]
    offset = if_offset(r_p, r_n, i_p, i_n, d_p, d_n, bleed_p, bleed_n, side.vdd)
    mean = [(a + b) / 2 for a, b in ((r_p, r_n), (i_p, i_n), (bleed_p, bleed_n))]
    offset -= if_offset(mean[0], mean[0], mean[1], mean[1], nominal.duty, nominal.duty, mean[2], mean[2], side.vdd)

    switches = 1e-3 * (copies["switch_offset_p_mv"] - copies["switch_offset_n_mv"])
    return (side.vd0 + shares + side.s_vdc * offset + copies["rl_imbalance_pct"] / 100 * side.vcm0
            + side.s_switch * switches)


def copies_iip2(nominal, copies, mode="hl", side=None, h_if=None):
    """Single-ended IIP2 (dBm) of every copy in one mode, and with the IF side's figures of the
    same mode, the differential IIP2 too."""
    copies = {column: copies[mode_column(column, mode)] for column in COLUMNS + IF_COLUMNS
              if mode_column(column, mode) in copies}
    missing = [column for column in COLUMNS if column not in copies]
    if missing:
        raise ModelError(f"the copies lack {', '.join(missing)}")
    i1_p, i1_n, i2_p, i2_n, d_p, d_n = side_currents(nominal, copies)
    result = {
        "iip2_se_p_dbm": iip2(nominal.p_in_dbm, i1_p, i2_p),
        "iip2_se_n_dbm": iip2(nominal.p_in_dbm, i1_n, i2_n),
    }
    if side is not None:
        missing = [column for column in IF_COLUMNS if column not in copies]
        if missing:
            raise ModelError(f"the copies lack {', '.join(missing)}")
        im2 = if_im2(nominal, side, h_if, copies, i2_p, i2_n, d_p, d_n)
        # the sides are driven in antiphase, so their RF currents add in the IF difference
        wanted = side.wanted * (i1_p + i1_n) / (2 * nominal.i1)
        result["iip2_diff_dbm"] = iip2(side.p_in_dbm, wanted, im2)
        result["im2_diff"] = im2
    return result


# SUMMARY

def worst(values, rank=RANK):
    """The rank-th lowest value."""
    values = np.asarray(values, dtype=float)
    if np.any(np.isnan(values)):
        raise ModelError("a copy's IIP2 is NaN")
    if values.size < rank:
        raise ModelError(f"{values.size} copies, at least {rank} needed")
    return float(np.sort(values)[rank - 1])


def summary(result, rank=RANK):
    """The spread of each copy's worse single-ended side and, where the result has them, the 10th
    worst and the median differential IIP2."""
    single = np.minimum(result["iip2_se_p_dbm"], result["iip2_se_n_dbm"])
    if not np.all(np.isfinite(single)):
        raise ModelError("a copy has no single-ended IM2")
    mean, sigma = float(np.mean(single)), float(np.std(single, ddof=1))
    figures = {
        "iip2_se_mean_dbm": mean,
        "iip2_se_sigma_db": sigma,
        "iip2_se_3sigma_dbm": mean - 3 * sigma,
    }
    if "iip2_diff_dbm" in result:
        tenth = worst(result["iip2_diff_dbm"], rank)
        if not math.isfinite(tenth):
            raise ModelError(f"fewer than {rank} copies have any differential IM2")
        figures["iip2_diff_dbm"] = tenth
        figures["iip2_diff_median_dbm"] = float(np.median(result["iip2_diff_dbm"]))
    return figures


def share_over(result, limit_dbm):
    """Percentage of copies whose worse single-ended side reaches limit_dbm."""
    single = np.minimum(result["iip2_se_p_dbm"], result["iip2_se_n_dbm"])
    return 100 * float(np.mean(single >= limit_dbm))


def copies_summary(nominal, path, side=None, h_if=None):
    columns = COLUMNS + (IF_COLUMNS if side is not None else ())
    return summary(copies_iip2(nominal, read_copies(Path(path), columns), side=side, h_if=h_if))
