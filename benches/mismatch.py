import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.core import run_corner  # noqa: E402
from model.differential import copies_iip2, nominal_of, share_over, summary  # noqa: E402
from model.mismatch import (MismatchError, batch_header, imbalance, main_bias_offset,  # noqa: E402
                            mismatch_off, mismatch_switch, pair_offset, read_raw, slope, spread, vector, worst_low)
from model.netlist import (NetlistError, bias_ratio, core_groups, flatten, lobuf_groups, load_groups,  # noqa: E402
                           read_subcircuits)
from model.ifside import collect_if_side, start_if_side  # noqa: E402
from model.simulate import ModelError, start, wait  # noqa: E402

COPIES = 1000
# ngspice's run time grows much faster than the count of kit instances (1000 copies
# in one deck ran over 10 minutes and took 7 GB), so the copies run in decks of 50,
# each seeded from the sample's own seed.
BATCH = 50

# BIAS OF THE COPIES
MAIN_CURRENT = {"hl": 1e-3, "lp": 0.5e-3}   # per main device; IB follows from the drawn main to bias width ratio
IB_STEP = 1.02        # second operating point, for gm
SWITCH_TAIL = 1e-3    # each switch pair carries one main device's current
CROSSING = 0.63       # LO crossing over vdd, as lorange reads it at tt; the chains cross high
GATE_STEP = 1e-3      # gate difference on a switch pair for its slope
LOAD_DROP = 0.35      # across R_L, near its 0.5 mA drop
GATE_RES_DROP = 0.1   # across R_E and R_B, centred on the gate level
CAP_FREQUENCY = 1e6

# the specification's single-ended IIP2 limits, against which each copy is counted
SE_LIMIT_DBM = {"hl": 25.0, "lp": 20.0}


# DECK

def device_line(device, name, nets):
    return f"x{name} {' '.join(nets)} {device.model} {device.params}"


def remap(device, mapping, name):
    nets = []
    for net in device.nets:
        if net not in mapping:
            raise NetlistError(f"{device.name}: no copy net for {net}")
        nets.append(mapping[net])
    return device_line(device, name, nets)


def build_deck(groups, copies, header, gate_level, ibs, bleed_gate):
    lines = [f"mismatch copies {copies[0]} to {copies[-1]} of the matched parts", f".include {header}", ""]
    lines += ["vdd vdd 0 {vdd}", "iset 0 ctl dc " + repr(ibs["hl"]), "vctl ctl 0 0",
              f"vlob lob 0 {{{CROSSING}*vdd}}", "vdiff loa lob 0",
              f"vif vif 0 {{vdd - {LOAD_DROP}}}",
              f"vgrhi grhi 0 {gate_level + GATE_RES_DROP / 2}", f"vgrlo grlo 0 {gate_level - GATE_RES_DROP / 2}",
              "vcap cap 0 dc 0 ac 1", f"vbpx vbpx 0 {bleed_gate!r}", ""]
    for k in copies:
        lines.append(f"* COPY {k}")

        # main and bias devices: bias devices diode-connected on a shared node, main drains held at it
        nb = f"nb_{k}"
        lines.append(f"fib_{k} 0 {nb} vctl 1")
        for side in ("p", "n"):
            main, main_nets = groups[f"main_{side}"]
            bias, bias_nets = groups[f"bias_{side}"]
            drain, source = f"d{side}_{k}", f"s{side}_{k}"
            lines.append(f"e{side}_{k} {drain} 0 {nb} 0 1")
            lines.append(f"vm{side}_{k} {source} 0 0")
            for index, device in enumerate(main):
                mapping = {main_nets["drain"]: drain, main_nets["gate"]: nb, main_nets["source"]: source, "vss": "0"}
                lines.append(remap(device, mapping, f"m{side}{index}_{k}"))
            lines.append(f"vb{side}_{k} b{side}_{k} 0 0")
            for index, device in enumerate(bias):
                mapping = {"nb": nb, bias_nets["gate"]: nb, "vss": f"b{side}_{k}"}
                lines.append(remap(device, mapping, f"b{side}{index}_{k}"))

        # resistors and capacitors: a fixed drop, or 1 V ac, across each, a probe at its low end
        for group, high in (("re", "nr"), ("rb", "nr"), ("rl", "vdd")):
            for side in ("p", "n"):
                parts, _ = groups[f"{group}_{side}"]
                probe = f"{group}{side}_{k}"
                supply = "vdd" if group == "rl" else "grhi"
                sink = "vif" if group == "rl" else "grlo"
                lines.append(f"v{probe} {probe} {sink} 0")
                for index, device in enumerate(parts):
                    ends = [supply if net == high else probe for net in device.nets[:2]]
                    lines.append(device_line(device, f"{probe}_{index}", ends + ["0"]))
        # bleeds: gates at the nominal VBP, drains at the IF level
        for side in ("p", "n"):
            devices, _ = groups[f"bleed_{side}"]
            probe = f"bl{side}_{k}"
            lines.append(f"v{probe} {probe} vif 0")
            for index, device in enumerate(devices):
                ends = [probe, "vbpx", "vdd", "vdd"]
                lines.append(device_line(device, f"{probe}_{index}", ends))
        for group in ("cin", "cb"):
            for side in ("p", "n"):
                parts, _ = groups[f"{group}_{side}"]
                probe = f"{group}{side}_{k}"
                lines.append(f"v{probe} {probe} 0 0")
                for index, device in enumerate(parts):
                    lines.append(device_line(device, f"{probe}_{index}", ["cap", probe]))

        # switch pairs: a tail current sink, drains at the IF level, gates at the LO crossing
        for side in ("p", "n"):
            tail = f"q{side}_{k}"
            lines.append(f"it{side}_{k} {tail} 0 {SWITCH_TAIL}")
            for phase, gate in (("lop", "loa"), ("lon", "lob")):
                devices, nets = groups[f"switch_{side}_{phase}"]
                drain = f"w{side}{phase}_{k}"
                lines.append(f"v{drain} vif {drain} 0")
                for index, device in enumerate(devices):
                    ends = [drain if net in ("ifp", "ifn") else tail if net == nets["tail"] else
                            gate if net == phase else "0" if net == "vss" else None for net in device.nets]
                    if None in ends:
                        raise NetlistError(f"{device.name}: unexpected net in {device.nets}")
                    lines.append(device_line(device, f"{drain}_{index}", ends))

        # LO input inverters against the replica, each with its gate on its own output
        for group in ("replica", "inverter_p", "inverter_n"):
            devices, nets = groups[group]
            node = f"{group}_{k}"
            for index, device in enumerate(devices):
                ends = [node if net in (device.nets[0], device.nets[1]) else "vdd" if net == "vdd" else
                        "0" if net == "vss" else None for net in device.nets]
                if None in ends:
                    raise NetlistError(f"{device.name}: unexpected net in {device.nets}")
                lines.append(device_line(device, f"{node}_{index}", ends))

    # each mode's nested sweep holds the base point, a stepped IB and a stepped switch gate
    # KLU orders the 50 disjoint copies in a fraction of SPARSE's time, with the same figures to 1e-11
    lines += ["", ".options klu reltol=1e-6 abstol=1e-15 vntol=1e-9", ".control", "set filetype=ascii"]
    for mode, ib in ibs.items():
        lines += [f"dc iset {ib!r} {ib * IB_STEP!r} {ib * (IB_STEP - 1)!r} vdiff 0 {GATE_STEP!r} {GATE_STEP!r}",
                  f"write dc_{mode}.raw"]
    lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}", "write ac.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES

def sweep_points(dc, ib):
    """Indices of the base point, the stepped IB and the stepped switch gate in the nested sweep."""
    bias = vector(dc, "i(i-sweep)").real
    gate = (vector(dc, "v(loa)") - vector(dc, "v(lob)")).real

    def find(ib, difference):
        hits = np.flatnonzero(np.isclose(bias, ib, rtol=1e-6) & np.isclose(gate, difference, atol=GATE_STEP / 100))
        if hits.size != 1:
            raise MismatchError(f"the sweep has no single point at IB {ib:g} A and gate step {difference:g} V")
        return int(hits[0])

    return find(ib, 0.0), find(ib * IB_STEP, 0.0), find(ib, GATE_STEP)


def bias_figures(dc, copies, ratio, mode):
    """Main and bias devices of every copy at one mode's current."""
    base, step, _ = sweep_points(dc, 2 * MAIN_CURRENT[mode] / ratio)
    suffix = "" if mode == "hl" else f"_{mode}"

    def current(name, point=base):
        return np.array([vector(dc, f"i({name}_{k})")[point].real for k in copies])

    rows = {}
    gate0 = np.array([vector(dc, f"v(nb_{k})")[base].real for k in copies])
    gate1 = np.array([vector(dc, f"v(nb_{k})")[step].real for k in copies])
    gm = {}
    for side in ("p", "n"):
        main0, main1 = current(f"vm{side}"), current(f"vm{side}", step)
        bias0 = current(f"vb{side}")
        gm[side] = slope(main0, main1, gate0, gate1)
        offset, gate_offset, over_vov = main_bias_offset(main0, bias0, gm[side], ratio)
        rows[f"imain_{side}{suffix}_ma"] = 1e3 * main0
        rows[f"gm_{side}{suffix}_ms"] = 1e3 * gm[side]
        rows[f"main_bias_{side}{suffix}_pct"] = 100 * offset
        rows[f"main_bias_gate_{side}{suffix}_mv"] = 1e3 * gate_offset
        rows[f"main_bias_over_vov_{side}{suffix}"] = over_vov
    rows[f"gm_imbalance{suffix}_pct"] = 100 * imbalance(gm["p"], gm["n"])
    return rows


def copy_figures(sweeps, ac, copies, ratio):
    rows = {}
    for mode, dc in sweeps.items():
        rows.update(bias_figures(dc, copies, ratio, mode))
    dc = sweeps["hl"]
    base, _, switched = sweep_points(dc, 2 * MAIN_CURRENT["hl"] / ratio)

    def current(name, point=base):
        return np.array([vector(dc, f"i({name}_{k})")[point].real for k in copies])

    def voltage(name, point=base):
        return np.array([vector(dc, f"v({name}_{k})")[point].real for k in copies])

    for group, drop in (("re", GATE_RES_DROP), ("rb", GATE_RES_DROP), ("rl", LOAD_DROP)):
        values = {side: drop / current(f"v{group}{side}") for side in ("p", "n")}
        for side in ("p", "n"):
            rows[f"{group}_{side}_ohm"] = values[side]
        rows[f"{group}_imbalance_pct"] = 100 * imbalance(values["p"], values["n"])
    bleeds = {side: current(f"vbl{side}") for side in ("p", "n")}
    for side in ("p", "n"):
        rows[f"bleed_{side}_ma"] = 1e3 * bleeds[side]
    rows["bleed_imbalance_pct"] = 100 * imbalance(bleeds["p"], bleeds["n"])
    for group in ("cin", "cb"):
        values = {}
        for side in ("p", "n"):
            values[side] = np.array([abs(vector(ac, f"i(v{group}{side}_{k})")[0]) for k in copies]) \
                / (2 * math.pi * CAP_FREQUENCY)
            rows[f"{group}_{side}_ff"] = 1e15 * values[side]
        rows[f"{group}_imbalance_pct"] = 100 * imbalance(values["p"], values["n"])

    for side in ("p", "n"):
        difference0 = current(f"vw{side}lop") - current(f"vw{side}lon")
        difference1 = current(f"vw{side}lop", switched) - current(f"vw{side}lon", switched)
        rows[f"switch_offset_{side}_mv"] = 1e3 * pair_offset(difference0, difference1, GATE_STEP)

    replica = voltage("replica")
    for side in ("p", "n"):
        rows[f"lo_trip_offset_{side}_mv"] = 1e3 * (voltage(f"inverter_{side}") - replica)
    # the replica must stand above the trip point for an idle input to leave LOP and LON high
    rows["lo_idle_margin_mv"] = worst_low(-rows["lo_trip_offset_p_mv"], -rows["lo_trip_offset_n_mv"])
    return rows


SPREADS = [
    ("main_bias_p_pct", "main_bias_offset_p", "pct"),
    ("main_bias_n_pct", "main_bias_offset_n", "pct"),
    ("main_bias_gate_p_mv", "main_bias_gate_offset_p", "mv"),
    ("main_bias_gate_n_mv", "main_bias_gate_offset_n", "mv"),
    ("main_bias_over_vov_p", "main_bias_over_vov_p", ""),
    ("main_bias_over_vov_n", "main_bias_over_vov_n", ""),
    ("main_bias_gate_p_lp_mv", "main_bias_gate_offset_lp_p", "mv"),
    ("main_bias_gate_n_lp_mv", "main_bias_gate_offset_lp_n", "mv"),
    ("gm_imbalance_pct", "gm_imbalance", "pct"),
    ("rl_imbalance_pct", "rl_imbalance", "pct"),
    ("bleed_imbalance_pct", "bleed_imbalance", "pct"),
    ("re_imbalance_pct", "re_imbalance", "pct"),
    ("rb_imbalance_pct", "rb_imbalance", "pct"),
    ("cin_imbalance_pct", "cin_imbalance", "pct"),
    ("cb_imbalance_pct", "cb_imbalance", "pct"),
    ("switch_offset_p_mv", "switch_offset_p", "mv"),
    ("switch_offset_n_mv", "switch_offset_n", "mv"),
    ("lo_trip_offset_p_mv", "lo_trip_offset_p", "mv"),
    ("lo_trip_offset_n_mv", "lo_trip_offset_n", "mv"),
]


def print_figures(rows, mismatch_on):
    for column, name, unit in SPREADS:
        mean, sigma = spread(rows[column])
        suffix = f"_{unit}" if unit else ""
        print(f"{name}_mean{suffix} = {mean:.6g}")
        if mismatch_on:
            print(f"{name}_sigma{suffix} = {sigma:.6g}")
            print(f"{name}_3sigma{suffix} = {3 * sigma:.6g}")
    margin = rows["lo_idle_margin_mv"]
    print(f"lo_idle_margin_mean_mv = {float(np.mean(margin)):.6g}")
    print(f"lo_idle_margin_least_mv = {float(np.min(margin)):.6g}")
    print(f"lo_idle_wrong_copies = {int(np.sum(margin <= 0))}")


def simulate(workdir, groups, header_text, copies, batch, gate_level, ratio, bleed_gate):
    header = workdir / f"header_{batch:02d}.spice"
    try:
        header.write_text(batch_header(header_text, batch) + "\n")
    except MismatchError as error:
        raise SystemExit(f"mismatch: {error}")
    name = f"mismatch_{batch:02d}"
    ibs = {mode: 2 * current / ratio for mode, current in MAIN_CURRENT.items()}
    deck = build_deck(groups, copies, header.resolve(), gate_level, ibs, bleed_gate)
    code, _ = wait(start(workdir, name, deck))
    if code != 0:
        raise SystemExit(f"mismatch: ngspice failed, see {name}/{name}.log")
    raws = {mode: workdir / f"dc_{mode}.raw" for mode in ibs}
    raws["ac"] = workdir / "ac.raw"
    sweeps = {mode: read_raw(path)[0] for mode, path in raws.items()}
    for path in raws.values():
        path.unlink()
    ac = sweeps.pop("ac")
    return copy_figures(sweeps, ac, copies, ratio)


# DIFFERENTIAL IIP2

def nominal_run(workdir, groups, header_text, netlist, gate_level, ratio, if_side_too):
    """The model in both modes, with the IF side's two-tone runs if asked, and one copy of the
    matched parts at the corner, mismatch off."""
    folder = (workdir / "nominal").resolve()
    folder.mkdir(exist_ok=True)
    # The nominal must not be one of the mismatched samples, so its header has the switch at 0.
    text = mismatch_off(header_text)
    header = folder / "header.spice"
    header.write_text(text)
    started = start_if_side(folder, header, netlist) if if_side_too else []
    try:
        results = run_corner(folder, header, netlist)
    except ModelError:
        for deck in started:
            wait(deck)
        raise
    point = results["hl"].operating_point
    side = collect_if_side(folder, started, point["vdd"]) if started else None
    parts = simulate(folder, groups, text, [0], 0, gate_level, ratio, point["vbp"])
    cin = 1e-15 * float(parts["cin_p_ff"][0] + parts["cin_n_ff"][0]) / 2
    return results, {mode: nominal_of(result, cin) for mode, result in results.items()}, side, point["vbp"]


def print_iip2(results, nominals, figures, shares, side):
    hl, nominal = results["hl"], nominals["hl"]
    print(f"nominal_iip2_diff_hl_dbm = {side.p_in_dbm + 20 * math.log10(side.wanted / abs(side.vd0)):.2f}")
    print(f"nominal_im2_diff_hl_uv = {1e6 * abs(side.vd0):.3f}")
    print(f"nominal_im2_cm_hl_uv = {1e6 * abs(side.vcm0):.2f}")
    print(f"nominal_if_dc_offset_mv = {1e3 * side.vdc0:.3f}")
    print(f"im2_per_if_offset_uv_per_mv = {1e3 * abs(side.s_vdc):.3f}")
    print(f"im2_per_switch_offset_uv_per_mv = {1e3 * abs(side.s_switch):.3f}")
    print(f"nominal_pair_duty_pct = {100 * nominal.duty:.3f}")
    print(f"nominal_phase_duty_pct = {100 * hl.duty:.2f}")
    print(f"nominal_slope_v_per_ns = {1e-9 * nominal.slope:.3f}")
    print(f"nominal_cin_ff = {1e15 * nominal.cin:.1f}")
    print(f"iip2_diff_hl_dbm = {figures['hl']['iip2_diff_dbm']:.2f}")
    print(f"iip2_diff_hl_median_dbm = {figures['hl']['iip2_diff_median_dbm']:.2f}")
    for mode in results:
        print(f"nominal_iip2_se_{mode}_dbm = {results[mode].iip2_se_dbm:.2f}")
        print(f"iip2_se_mc_{mode}_mean_dbm = {figures[mode]['iip2_se_mean_dbm']:.2f}")
        print(f"iip2_se_mc_{mode}_sigma_db = {figures[mode]['iip2_se_sigma_db']:.3f}")
        print(f"iip2_se_mc_{mode}_3sigma_dbm = {figures[mode]['iip2_se_3sigma_dbm']:.2f}")
        print(f"iip2_se_mc_{mode}_share_pct = {shares[mode]:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--gate-level", type=float, default=0.72,
                        help="DC level of the main gates, where R_E and R_B are read")
    args = parser.parse_args()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        mismatch_on = mismatch_switch(header_text)
    except MismatchError as error:
        raise SystemExit(f"mismatch: {error}")

    try:
        subcircuits = read_subcircuits(netlist.read_text())
        groups = {}
        groups.update(core_groups(flatten(subcircuits, "lunmix_core")))
        groups.update(load_groups(flatten(subcircuits, "lunmix_load")))
        groups.update(lobuf_groups(flatten(subcircuits, "lunmix_lobuf")))
        ratio = bias_ratio(groups)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"mismatch: {error}")

    # the nominal first, for the bleed gate level of the copies
    try:
        results, nominals, side, bleed_gate = nominal_run(workdir, groups, header_text, netlist, args.gate_level,
                                                          ratio, mismatch_on)
    except (ModelError, MismatchError) as error:
        raise SystemExit(f"mismatch: {error}")

    rows = {}
    try:
        for batch, first in enumerate(range(0, args.copies, BATCH)):
            copies = list(range(first, min(first + BATCH, args.copies)))
            figures = simulate(workdir, groups, header_text, copies, batch, args.gate_level, ratio, bleed_gate)
            for column, values in figures.items():
                rows.setdefault(column, []).append(values)
        rows = {column: np.concatenate(parts) for column, parts in rows.items()}
    except MismatchError as error:
        raise SystemExit(f"mismatch: {error}")

    if mismatch_on and np.std(rows["imain_p_ma"]) == 0:
        raise SystemExit("mismatch: mismatch is on but every copy carries the same current")

    # each copy's IIP2 needs mismatch, since a balanced copy has no differential IM2
    if mismatch_on:
        try:
            h_if = complex(results["hl"].h_load_grid[1])
            iip2s = {mode: copies_iip2(nominals[mode], rows, mode, side if mode == "hl" else None, h_if)
                     for mode in nominals}
            figures = {mode: summary(values) for mode, values in iip2s.items()}
            shares = {mode: share_over(values, SE_LIMIT_DBM[mode]) for mode, values in iip2s.items()}
        except (ModelError, MismatchError) as error:
            raise SystemExit(f"mismatch: {error}")
        rows["iip2_diff_hl_dbm"] = iip2s["hl"]["iip2_diff_dbm"]
        rows["im2_diff_hl_re_uv"] = 1e6 * iip2s["hl"]["im2_diff"].real
        rows["im2_diff_hl_im_uv"] = 1e6 * iip2s["hl"]["im2_diff"].imag
        for mode, values in iip2s.items():
            suffix = "" if mode == "hl" else f"_{mode}"
            rows[f"iip2_se_p{suffix}_dbm"] = values["iip2_se_p_dbm"]
            rows[f"iip2_se_n{suffix}_dbm"] = values["iip2_se_n_dbm"]

    with open(workdir / "copies.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["copy", *rows])
        for k in range(args.copies):
            writer.writerow([k, *(f"{rows[column][k]:.9g}" for column in rows)])

    if not mismatch_on:
        print("mismatch is off in this run, so only the means are printed")
    try:
        print_figures(rows, mismatch_on)
    except MismatchError as error:
        raise SystemExit(f"mismatch: {error}")
    if mismatch_on:
        print_iip2(results, nominals, figures, shares, side)


if __name__ == "__main__":
    main()
