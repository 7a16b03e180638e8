from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import transconductor as tc
from model.simulate import (CONDITIONS, DRAIN_HIGH, DRAIN_LOW, DRAIN_STEP, GRID_BINS, GRID_STEP, LO_FREQUENCY,
                            LOAD_STEP, MODES, REFER_POINTS, REFER_START, REFER_STEP, SWEEP_VECTORS, ModelError,
                            blocks_deck, core_nodes, finish, lo_deck, loop_probe, read_grid, read_plot, run, start,
                            sweep_plan, sweep_points, sweeps_deck)

REFER_HARMONICS = (1, 3, 5)
IF_FREQUENCY = 25e6
LO_HIGH, LO_LOW = 0.9, 0.1     # of vdd, the flat parts of a half-period
MIN_PERIODS = 10
PAIR_SPAN = 4                  # gate steps either side of the operating point, about 12 mV at DP

# RESIDUAL TERMS
TERM_CONDITIONS = ("static", "running")
INPHASE_TERMS = ("loop", "envelope", "kappa", "static_vds", "dp_swing", "switch_curve")


@dataclass
class ModeResult:
    iip2_se_dbm: float                 # LO running, worse side
    iip2_se_static_dbm: float
    iip2_se_dpquiet_dbm: float
    iip2_uncancelled_dbm: float        # LO static, gate envelope held at zero
    iip3_dbm: float
    terms: dict                        # per LO condition, residual terms as fractions of the uncancelled IM2
    i1: float                          # A, one tone, main drain current of the worse side
    i2: complex                        # A, 10 MHz, the same side
    di2_dvos: complex                  # A per volt of main-to-bias gate offset
    a1_main: float
    divider: complex                   # v(g)/e of the same side, mean of the two tones
    duty: float                        # LOP share at the quad gates, above VDD/2
    pair_duty: float                   # share of the period with LOP above LON
    slope: float                       # V/s, d(LOP - LON)/dt where they cross
    period: float
    t_cross: float                     # per crossing, both switches of a pair conduct
    gm_sw: float
    r_on: float
    load_imbalance: float
    h_load: dict                       # Hz -> (v(IFP) - v(IFN)) per A drawn from DP into DN, one switch a pair on
    h_load_grid: np.ndarray = None     # the same on the 10 MHz grid, 0 to 8.19 GHz
    dp_swing: dict = field(default_factory=dict)     # V at 2.43 GHz on DP, per LO condition
    iip2_sides: dict = field(default_factory=dict)
    iip2_uncancelled: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)
    fit_residual: dict = field(default_factory=dict)
    operating_point: dict = field(default_factory=dict)
    lo: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)
    loop_gain: complex = 0j
    passes: int = 0


# S1 OPERATING POINT

def operating_points(workdir, nodes):
    names = {"vdd": "v(vdd)", "nr": "v(nr)", "nb": "v(nbx)", "g1": f"v({nodes.g1})", "g2": f"v({nodes.g2})",
             "gb1": f"v({nodes.gb1})", "gb2": f"v({nodes.gb2})", "dp": f"v({nodes.dp})", "dn": f"v({nodes.dn})",
             "ifp": "v(ifp)", "ifn": "v(ifn)", "vbp": "v(vbp)", "imp": "i(vsp)", "imn": "i(vsn)", "ib": "i(vib)"}
    points = {}
    for mode in MODES:
        vectors = read_plot(Path(workdir) / f"{mode}_op.raw", names.values(), 1)
        points[mode] = {key: float(vectors[name][0].real) for key, name in names.items()}
    return points


def sweep_levels(point):
    return {"nr": point["nr"], "nb": point["nb"], "vbp": point["vbp"], "if": (point["ifp"] + point["ifn"]) / 2}


# S2 SERIES

def device_series(workdir, mode, nodes, point):
    counts = {name: count for name, _, count in sweep_plan(sweep_levels(point), point["vdd"])}
    names = {"g1": nodes.g1, "g2": nodes.g2, "gb1": nodes.gb1, "gb2": nodes.gb2, "dp": nodes.dp, "dn": nodes.dn}
    main = read_plot(Path(workdir) / f"{mode}_main.raw", SWEEP_VECTORS["main"].format(**names).split(),
                     counts["main"])
    series, residual = {}, {}
    for side, gate, drain, probe, current in (("p", "g1", "dp", "vsp", "imp"), ("n", "g2", "dn", "vsn", "imn")):
        what = f"{mode} main device {side}"
        series[side], residual[side] = tc.checked_fit(
            what, main[f"v({names[gate]})"].real - point[gate], main[f"v({names[drain]})"].real - point[drain],
            main[f"i({probe})"].real)
        check_centre(what, series[side].i0, point[current])
        series[f"pair_{side}"] = static_pair(main[f"v({names[drain]})"].real - point[drain], main[f"i({probe})"].real,
                                             counts["main"])

    # NB carries both bias devices
    bias = read_plot(Path(workdir) / f"{mode}_bias.raw", SWEEP_VECTORS["bias"].format(**names).split(),
                     counts["bias"])
    gate = (bias[f"v({nodes.gb1})"].real + bias[f"v({nodes.gb2})"].real) / 2 - (point["gb1"] + point["gb2"]) / 2
    series["bias"], residual["bias"] = tc.checked_fit(
        f"{mode} bias device", gate, bias["v(nbx)"].real - point["nb"], -bias["i(vnbs)"].real / 2)
    check_centre(f"{mode} bias device", series["bias"].i0, point["ib"] / 2)
    return series, residual


def static_pair(drain, current, count):
    """The static pair's current against DP, from the drain sweep's row at the operating level."""
    rows = drain.reshape(-1, count // sweep_points(DRAIN_LOW, DRAIN_HIGH, DRAIN_STEP))
    currents = current.reshape(rows.shape)
    row = int(round(-DRAIN_LOW / DRAIN_STEP))
    middle = rows.shape[1] // 2
    window = slice(middle - PAIR_SPAN, middle + PAIR_SPAN + 1)
    return tc.fit_pair(rows[row, window], currents[row, window])


def check_centre(what, fitted, operating):
    """The open sweep must pass through the closed circuit's operating point."""
    if abs(fitted / operating - 1) > 0.02:
        raise ModelError(f"{what}: the sweep gives {1e3 * fitted:.4f} mA at the operating point, "
                         f"the closed circuit {1e3 * operating:.4f} mA")


# S3 TRANSFERS

def ratio(numerator, denominator):
    out = np.zeros_like(numerator)
    np.divide(numerator, denominator, out=out, where=np.abs(denominator) > 0)
    return out


def transfers(workdir, mode, condition, nodes, probe="nbx"):
    def grid(name, vectors):
        return read_grid(Path(workdir) / f"{mode}_{condition}_{name}.raw", vectors, 0.0, GRID_STEP, GRID_BINS)

    g = nodes
    rf = grid("rf", [f"v({g.g1})", f"v({g.g2})", f"v({g.gb1})", f"v({g.gb2})"])
    env = grid("env", [f"v({g.g1})", f"v({g.g2})", f"v({g.gb1})", f"v({g.gb2})"])
    diff = grid("diff", [f"v({g.dp})", f"v({g.dn})", "v(ifp)", "v(ifn)"])
    cm = grid("cm", [f"v({g.dp})", f"v({g.dn})"])
    loop_v = read_plot(Path(workdir) / f"{mode}_{condition}_loopv.raw", [f"v({probe})", "v(nr)"], 1)
    loop_i = read_plot(Path(workdir) / f"{mode}_{condition}_loopi.raw", ["i(vprobe)"], 1)

    # two-sided probe, as in the stability bench
    tv = -loop_v[f"v({probe})"][0] / loop_v["v(nr)"][0]
    injected = -loop_i["i(vprobe)"][0]
    ti = (1 - injected) / injected
    loop = (tv * ti - 1) / (tv + ti + 2)

    # side n's EMF is -1 and its drain takes the differential current fed in
    return {
        "divider": (rf[f"v({g.g1})"], -rf[f"v({g.g2})"]),
        "kappa": (ratio(rf[f"v({g.gb1})"], rf[f"v({g.g1})"]), ratio(rf[f"v({g.gb2})"], rf[f"v({g.g2})"])),
        "gate_env": (env[f"v({g.g1})"], env[f"v({g.g2})"]),
        "bias_env": (env[f"v({g.gb1})"], env[f"v({g.gb2})"]),
        "drain_diff": (-diff[f"v({g.dp})"], diff[f"v({g.dn})"]),
        "drain_cm": (-cm[f"v({g.dp})"], -cm[f"v({g.dn})"]),
        "if_load": diff["v(ifp)"] - diff["v(ifn)"],
        "loop": complex(loop),
    }


def load_alone(measured, go):
    """Drain impedance with the main device's own output conductance taken out."""
    return measured / (1 - go * measured)


def refer_transfer(workdir, mode):
    sweep = read_grid(Path(workdir) / f"{mode}_running_refer.raw", ["v(ifp)", "v(ifn)"],
                      REFER_START, REFER_STEP, REFER_POINTS)
    values = sweep["v(ifp)"] - sweep["v(ifn)"]
    frequencies = REFER_START + REFER_STEP * np.arange(REFER_POINTS)
    wanted = [IF_FREQUENCY] + [n * LO_FREQUENCY + sign * IF_FREQUENCY for n in REFER_HARMONICS for sign in (-1, 1)]
    table = {}
    for frequency in wanted:
        index = int(round((frequency - REFER_START) / REFER_STEP))
        if not 0 <= index < REFER_POINTS or abs(frequencies[index] - frequency) > 1.0:
            raise ModelError(f"{mode}: {frequency:.6g} Hz is not on the referral sweep")
        table[frequency] = complex(values[index])
    return table


# S4 LO BUFFER

def crossings(time, signal, level):
    """Rising and falling crossing times of `level`, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def window_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate((np.interp([start], time, signal), signal[inside], np.interp([stop], time, signal)))
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(t)) / (stop - start))


def edge_times(time, signal, low, high):
    """20-80 % times of every complete rising and falling edge."""
    low_up, low_down = crossings(time, signal, low)
    high_up, high_down = crossings(time, signal, high)
    edges = []
    for ends, starts in ((high_up, low_up), (low_down, high_down)):
        for end in ends:
            before = starts[starts < end]
            if before.size:
                edges.append(end - before[-1])
    return edges


def high_fraction(what, time, signal, level):
    """Share of whole periods that `signal` spends above `level`, and its rising crossings."""
    rising, falling = crossings(time, signal, level)
    if rising.size < MIN_PERIODS + 1:
        raise ModelError(f"{what}: {rising.size} rising edges, expected over {MIN_PERIODS}")
    high = [falling[(falling > a) & (falling < b)] for a, b in zip(rising[:-1], rising[1:])]
    if any(edge.size != 1 for edge in high):
        raise ModelError(f"{what} does not fall once in every period")
    fraction = np.sum([edge[0] - a for edge, a in zip(high, rising[:-1])]) / (rising[-1] - rising[0])
    return float(fraction), rising


def lo_figures(workdir, mode, nodes):
    names = ["time", "v(vdd)", "v(lop)", "v(lon)", f"v({nodes.dp})", f"v({nodes.dn})", "v(ifp)", "v(ifn)",
             "i(vsp)", "i(vsn)"]
    wave = {key: value.real for key, value in read_plot(Path(workdir) / f"{mode}_lo.raw", names).items()}
    time = wave["time"]
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{mode}_lo.raw: time does not increase")
    vdd = float(np.mean(wave["v(vdd)"]))
    lop, lon = wave["v(lop)"], wave["v(lon)"]
    dp, dn = wave[f"v({nodes.dp})"], wave[f"v({nodes.dn})"]
    imp, imn = wave["i(vsp)"], wave["i(vsn)"]

    duty, rising = high_fraction(f"{mode}_lo.raw: LOP", time, lop, vdd / 2)
    start, stop = rising[0], rising[-1]
    period = float((stop - start) / (rising.size - 1))

    # Each pair follows the sign of LOP - LON, not either phase against VDD/2. Antiphase
    # phases give 0.5 here whatever their own duty.
    difference = lop - lon
    pair_duty, _ = high_fraction(f"{mode}_lo.raw: LOP - LON", time, difference, 0.0)

    edges = edge_times(time, lop, 0.2 * vdd, 0.8 * vdd) + edge_times(time, lon, 0.2 * vdd, 0.8 * vdd)
    index = np.flatnonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))
    slopes = np.abs((difference[index + 1] - difference[index]) / (time[index + 1] - time[index]))
    fraction = difference[index] / (difference[index] - difference[index + 1])
    level = lop[index] + fraction * (lop[index + 1] - lop[index])

    # on-resistance of the conducting switch in the flat part of each half-period
    weight = np.gradient(time)
    lop_on = (lop > LO_HIGH * vdd) & (lon < LO_LOW * vdd)
    lon_on = (lon > LO_HIGH * vdd) & (lop < LO_LOW * vdd)
    resistances = []
    for on, out_p, out_n in ((lop_on, wave["v(ifp)"], wave["v(ifn)"]), (lon_on, wave["v(ifn)"], wave["v(ifp)"])):
        if not np.any(on):
            raise ModelError(f"{mode}_lo.raw: no flat part of the LO half-periods")
        resistances.append(np.average((out_p - dp)[on] / imp[on], weights=weight[on]))
        resistances.append(np.average((out_n - dn)[on] / imn[on], weights=weight[on]))

    return {"vdd": vdd, "duty": duty, "pair_duty": pair_duty, "period": period, "transition": float(np.mean(edges)),
            "slope": float(np.mean(slopes)), "v_cross": float(np.mean(level)), "r_on": float(np.mean(resistances)),
            "dp": window_mean(time, dp, start, stop), "dn": window_mean(time, dn, start, stop),
            "i_main": window_mean(time, imp, start, stop)}


def switch_gm(workdir, mode, point, level):
    """A switch's gm with its pair balanced at `level`, from the pair's split of M1's current."""
    count = {name: count for name, _, count in sweep_plan(sweep_levels(point), point["vdd"])}["switch"]
    sweep = read_plot(Path(workdir) / f"{mode}_switch.raw", ["v(lop)", "v(lon)", "i(vifp)"], count)
    lon = sweep["v(lon)"].real.reshape(-1, 3)
    step = (sweep["v(lop)"].real - sweep["v(lon)"].real).reshape(-1, 3)
    current = sweep["i(vifp)"].real.reshape(-1, 3)
    common = lon[:, 1] + step[:, 1] / 2
    gm = 2 * (current[:, 2] - current[:, 0]) / (step[:, 2] - step[:, 0])
    if not common[0] <= level <= common[-1]:
        raise ModelError(f"{mode}: the LO crossing {level:.3f} V lies outside the switch sweep "
                         f"{common[0]:.3f} to {common[-1]:.3f} V")
    return float(np.interp(level, common, gm))


# S6 LOAD

def load_figures(workdir, mode, point):
    counts = {name: count for name, _, count in sweep_plan(sweep_levels(point), point["vdd"])}
    figures = {}
    on = read_plot(Path(workdir) / f"{mode}_load_on.raw", ["v(lc)", "i(vlcp)", "i(vlcn)"], counts["load_on"])
    off = read_plot(Path(workdir) / f"{mode}_load_off.raw", ["v(lc)", "i(vlcp)", "i(vlcn)"], counts["load_off"])
    for side in "pn":
        resistor = -off[f"i(vlc{side})"].real
        bleed = -on[f"i(vlc{side})"].real - resistor
        r_dc = (point["vdd"] - off["v(lc)"].real[1]) / resistor[1]
        go = -(bleed[2] - bleed[0]) / (2 * LOAD_STEP)
        figures[f"r_l_{side}"] = float(r_dc)
        figures[f"go_bleed_{side}"] = float(go)
        figures[f"r_{side}"] = float(1 / (1 / r_dc + go))
    figures["imbalance"] = (figures["r_p"] - figures["r_n"]) / ((figures["r_p"] + figures["r_n"]) / 2)
    return figures


# MODE

def sides_for(blocks, series, shift, static_quad):
    sides = []
    for index, side in enumerate("pn"):
        main = series[side].at(shift[index])
        drain = tc.drain_zones(load_alone(blocks["drain_diff"][index], main.go),
                               load_alone(blocks["drain_cm"][index], main.go))
        sides.append(tc.Side(main=main, divider=tc.on_grid(blocks["divider"][index]),
                             kappa=tc.on_grid(blocks["kappa"][index]),
                             gate_env=tc.on_grid(blocks["gate_env"][index], tc.ENVELOPE_TOP),
                             bias_env=tc.on_grid(blocks["bias_env"][index], tc.ENVELOPE_TOP),
                             drain=drain, sign=1.0 if side == "p" else -1.0,
                             switch=series[f"pair_{side}"] if static_quad else None))
    return sides


def residual_terms(blocks, sides, bias, side, cancelled, uncancelled):
    """Residual terms of one LO condition, with the main device at that condition's drain level."""
    main = sides[side].main
    f1, f2 = tc.TONE_BINS
    kappa = blocks["kappa"][side]
    loop = blocks["loop"]
    terms = {
        "loop": 1 / (1 + loop),
        "envelope": 1 - blocks["gate_env"][side][tc.IM2_BIN] / blocks["bias_env"][side][tc.IM2_BIN],
        "kappa": 1 - kappa[f1] * np.conj(kappa[f2]),
        "static_vds": 1 - (bias.a2 / bias.a1) / (main.a2 / main.a1),
        "dp_swing": -main.c11 * (main.a1 * blocks["drain_diff"][side][f1]).real / main.a2,
        "switch_curve": 0.0,
    }
    pair = sides[side].switch
    if pair is not None:
        terms["switch_curve"] = main.go * pair.a2 * abs(main.a1 * blocks["drain_diff"][side][f1]) ** 2 / (
            abs(pair.a1) * main.a2)
    terms = {name: complex(value) for name, value in terms.items()}
    terms["sum"] = sum(terms[name] for name in INPHASE_TERMS)
    terms["full"] = complex(cancelled.currents[side][tc.IM2_BIN] / uncancelled.currents[side][tc.IM2_BIN])
    terms["loop_go_b"] = complex(bias.go / (abs(kappa[f1]) * bias.a1 + bias.go))
    return terms


def inphase_sum(terms):
    """Systematic in-phase sum, the real part of the terms added up, signed."""
    return terms["sum"].real


def quadrature(terms):
    """The loop term's part in quadrature with the rest, as a magnitude."""
    return abs(terms["loop"].imag)


def mode_result(workdir, mode, nodes, point, probe="nbx"):
    emf = tc.tone_emf()
    series, residual = device_series(workdir, mode, nodes, point)
    lo = lo_figures(workdir, mode, nodes)
    lo["gm_sw"] = switch_gm(workdir, mode, point, lo["v_cross"])
    lo["t_cross"] = 2 * lo["i_main"] / (lo["gm_sw"] * lo["slope"])
    running_shift = (lo["dp"] - point["dp"], lo["dn"] - point["dn"])

    solutions, bare, side_figures, bare_figures, used, swing = {}, {}, {}, {}, {}, {}
    for condition in CONDITIONS:
        blocks = transfers(workdir, mode, condition, nodes, probe)
        shift = running_shift if condition == "running" else (0.0, 0.0)
        # With the LO running the DC sweep's static pair is not the quad's state, and the
        # transistor record with the LO running agrees without its curvature.
        sides = sides_for(blocks, series, shift, static_quad=condition != "running")
        solutions[condition] = tc.solve(sides, series["bias"], emf)
        bare[condition] = tc.solve(sides, series["bias"], emf, loop=False)
        side_figures[condition] = [solutions[condition].iip2_dbm(index) for index in range(2)]
        bare_figures[condition] = [bare[condition].iip2_dbm(index) for index in range(2)]
        used[condition] = (blocks, sides)
        swing[condition] = abs(tc.phasor(sides[0].drain * solutions[condition].currents[0], tc.TONE_BINS[0]))

    terms = {}
    for condition in TERM_CONDITIONS:
        side = int(np.argmin(side_figures[condition]))
        terms[condition] = residual_terms(*used[condition], series["bias"], side, solutions[condition],
                                          bare[condition])

    blocks, sides = used["running"]
    running = solutions["running"]
    worse = int(np.argmin(side_figures["running"]))
    main = sides[worse].main
    tones = [tc.phasor(tc.spectrum(tc.two_tones(emf)), index) for index in tc.TONE_BINS]
    gate = [blocks["divider"][worse][index] * tones[number] * sides[worse].sign
            for number, index in enumerate(tc.TONE_BINS)]
    drain = 1 + main.go * sides[worse].drain[tc.IM2_BIN]
    ramp = lo["transition"] / 0.6 / lo["period"]
    iip3, _ = tc.iip3_if(running, sides, lo["duty"], ramp, tc.on_grid(blocks["if_load"]))
    load = load_figures(workdir, mode, point)

    return ModeResult(
        iip2_se_dbm=min(side_figures["running"]),
        iip2_se_static_dbm=min(side_figures["static"]),
        iip2_se_dpquiet_dbm=min(side_figures["dpquiet"]),
        iip2_uncancelled_dbm=min(bare_figures["static"]),
        iip3_dbm=iip3,
        terms=terms,
        i1=running.amplitude(worse, tc.TONE_BINS[0]),
        i2=complex(tc.phasor(running.currents[worse], tc.IM2_BIN)),
        di2_dvos=complex(main.a1 * main.offset_slope() * gate[1] * np.conj(gate[0]) / drain),
        a1_main=main.a1,
        divider=complex(np.mean([blocks["divider"][worse][index] for index in tc.TONE_BINS])),
        duty=lo["duty"], pair_duty=lo["pair_duty"], slope=lo["slope"], period=lo["period"], t_cross=lo["t_cross"], gm_sw=lo["gm_sw"],
        r_on=lo["r_on"], load_imbalance=load["imbalance"],
        h_load=refer_transfer(workdir, mode), h_load_grid=blocks["if_load"],
        dp_swing=swing, iip2_sides=side_figures, iip2_uncancelled=bare_figures,
        series={"p": series["p"], "n": series["n"], "bias": series["bias"],
                "running": (sides[0].main, sides[1].main)},
        fit_residual=residual, operating_point=point, lo=lo, load=load,
        loop_gain=blocks["loop"], passes=max(solution.passes for solution in solutions.values()))


def run_corner(workdir, header, netlist, modes=MODES):
    """Block simulations of one corner and the model's figures, as mode -> ModeResult."""
    workdir = Path(workdir)
    unknown = set(modes) - set(MODES)
    if unknown:
        raise ModelError(f"unknown modes {sorted(unknown)}")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    nodes = core_nodes(netlist)

    # the LO buffer transient runs beside the DC and AC decks
    lo = start(workdir, "lo", lo_deck(header, netlist, nodes))
    try:
        run(workdir, "blocks", blocks_deck(header, netlist, nodes))
        points = operating_points(workdir, nodes)
        levels = {mode: sweep_levels(points[mode]) for mode in MODES}
        run(workdir, "sweeps", sweeps_deck(header, netlist, nodes, levels, points["hl"]["vdd"]))
    finally:
        finish(lo)
    probe = loop_probe(netlist)
    return {mode: mode_result(workdir, mode, nodes, points[mode], probe) for mode in modes}
