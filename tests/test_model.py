import math

import numpy as np
import pytest

from model import transconductor as tc
from model.simulate import ModelError

EMF = tc.tone_emf()
P_IN = tc.P_TONE_DBM


# HELPERS

def flat(value):
    return np.full(tc.BINS, value, complex)


def side(main, sign=1.0, divider=1.0, kappa=1.0, gate_env=0.0, bias_env=None, drain=0.0):
    return tc.Side(main=main, divider=divider if isinstance(divider, np.ndarray) else flat(divider),
                   kappa=flat(kappa), gate_env=tc.on_grid(flat(gate_env), tc.ENVELOPE_TOP),
                   bias_env=tc.on_grid(flat(gate_env if bias_env is None else bias_env), tc.ENVELOPE_TOP),
                   drain=flat(drain), sign=sign)


def pair(main_p, main_n=None, **transfers):
    return [side(main_p, 1.0, **transfers), side(main_n or main_p, -1.0, **transfers)]


def textbook_iip2_dbm(a1, a2):
    # fundamental a1 A meets IM2 a2 A^2 at A = a1/a2, a gate amplitude per tone
    return tc.emf_dbm(abs(a1 / a2))


def textbook_iip3_dbm(a1, a3):
    return tc.emf_dbm(math.sqrt(4 * a1 / (3 * abs(a3))))


NO_BIAS = tc.Series(a1=1e-3, a2=0.0)


# LEVELS

def test_tone_emf_is_the_two_tone_bench_level():
    assert EMF == pytest.approx(math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10)) / 2, rel=1e-12)
    assert tc.emf_dbm(EMF) == pytest.approx(-25.0, abs=1e-12)


# SINGLE-ENDED IIP2, NO LOOP

@pytest.mark.parametrize("a2", [0.04, -0.04, 0.02, 0.08])
def test_square_law_gives_the_textbook_iip2(a2):
    a1 = 0.012
    solution = tc.solve(pair(tc.Series(a1=a1, a2=a2)), NO_BIAS, EMF, loop=False)
    for index in range(2):
        assert solution.iip2_dbm(index) == pytest.approx(textbook_iip2_dbm(a1, a2), abs=0.1)
    # the IM2 bin itself, against a2 A^2 of two tones of amplitude A
    assert solution.amplitude(0, tc.IM2_BIN) == pytest.approx(abs(a2) * EMF ** 2, rel=1e-9)
    assert solution.amplitude(0, tc.TONE_BINS[0]) == pytest.approx(a1 * EMF, rel=1e-9)


def test_a_doubled_a2_moves_the_iip2_by_6_db():
    first = tc.solve(pair(tc.Series(a1=0.012, a2=0.04)), NO_BIAS, EMF, loop=False).iip2_dbm(0)
    second = tc.solve(pair(tc.Series(a1=0.012, a2=0.08)), NO_BIAS, EMF, loop=False).iip2_dbm(0)
    assert first - second == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("gains", [(1.0, 0.8), (0.8, 1.0)])
def test_the_weaker_tone_sets_the_iip2(gains):
    a1, a2 = 0.012, 0.04
    divider = flat(0.0)
    divider[list(tc.TONE_BINS)] = gains
    solution = tc.solve(pair(tc.Series(a1=a1, a2=a2), divider=divider), NO_BIAS, EMF, loop=False)
    amplitudes = [gain * EMF for gain in gains]
    expected = P_IN + 20 * math.log10(a1 * min(amplitudes) / (a2 * amplitudes[0] * amplitudes[1]))
    assert solution.iip2_dbm(0) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [(0.04, 0.05), (0.05, 0.04)])
def test_each_side_has_its_own_iip2(order):
    a1 = 0.012
    mains = [tc.Series(a1=a1, a2=a2) for a2 in order]
    solution = tc.solve(pair(*mains), NO_BIAS, EMF, loop=False)
    figures = [solution.iip2_dbm(index) for index in range(2)]
    assert figures == pytest.approx([textbook_iip2_dbm(a1, a2) for a2 in order], abs=0.1)
    assert min(figures) == pytest.approx(textbook_iip2_dbm(a1, 0.05), abs=0.1)


# CANCELLATION

def cancelling_pair(kappa=1.0, bias_ratio=1.0):
    main = tc.Series(a1=0.012, a2=0.04)
    bias = tc.Series(a1=0.0024, a2=0.008 * bias_ratio)
    ideal = -1 / (2 * bias.a1)
    return pair(main, kappa=kappa, gate_env=ideal), bias


def test_ideal_envelope_cancels_im2_to_rounding():
    sides, bias = cancelling_pair()
    cancelled = tc.solve(sides, bias, EMF)
    for index in range(2):
        assert cancelled.amplitude(index, tc.IM2_BIN) < 1e-12 * cancelled.amplitude(index, tc.TONE_BINS[0])


def test_kappa_leaves_one_less_its_square():
    kappa = 0.98
    sides, bias = cancelling_pair(kappa=kappa)
    cancelled = tc.solve(sides, bias, EMF)
    bare = tc.solve(sides, bias, EMF, loop=False)
    for index in range(2):
        residual = cancelled.currents[index][tc.IM2_BIN] / bare.currents[index][tc.IM2_BIN]
        assert residual.real == pytest.approx(1 - kappa ** 2, rel=1e-3)
        assert abs(residual.imag) < 1e-6


def test_a_bias_ratio_off_by_two_or_of_the_other_sign_does_not_cancel():
    # first order -1 and 2; the rectified DC on the gates adds some 6 %
    for ratio, expected in ((2.0, -1.0), (-1.0, 2.0)):
        sides, bias = cancelling_pair(bias_ratio=ratio)
        cancelled = tc.solve(sides, bias, EMF)
        bare = tc.solve(sides, bias, EMF, loop=False)
        residual = cancelled.currents[0][tc.IM2_BIN] / bare.currents[0][tc.IM2_BIN]
        assert residual.real == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("bias_env, message", [(-14.0, "did not settle"), (-20.0, "diverged")])
def test_unsettled_or_diverging_solution_raises(bias_env, message):
    # the bias gate's own envelope feeds the rectified current back, with a gain over one
    bias = tc.Series(a1=0.0024, a2=0.5)
    sides = pair(tc.Series(a1=0.012, a2=0.04), gate_env=-1 / (2 * bias.a1), bias_env=bias_env)
    with pytest.raises(ModelError, match=message):
        tc.solve(sides, bias, EMF)


def test_main_gate_offset_moves_the_cancelled_im2_as_the_series_says():
    main = tc.Series(a1=0.012, a2=0.04, a3=-0.03)
    bias = tc.Series(a1=0.0024, a2=0.008, a3=-0.006)
    ideal = -1 / (2 * bias.a1)
    offset = 1e-4
    shifted = tc.Series(a1=main.a1 + 2 * main.a2 * offset + 3 * main.a3 * offset ** 2,
                        a2=main.a2 + 3 * main.a3 * offset, a3=main.a3)
    im2 = [tc.phasor(tc.solve(pair(device, gate_env=ideal), bias, EMF).currents[0], tc.IM2_BIN)
           for device in (main, shifted)]
    change = im2[1] - im2[0]
    predicted = main.a1 * main.offset_slope() * EMF ** 2 * offset
    # first order in the tones; the rectified DC and the cubic add a few per cent
    assert change.real == pytest.approx(predicted, rel=0.05)
    assert abs(change.imag) < 1e-3 * abs(predicted)


# DRAIN

def test_drain_go_is_solved_in_closed_form():
    # a linear device into a resistive drain gives a1 v / (1 + go R) at every bin
    a1, go, load = 0.012, 1e-3, 500.0
    solution = tc.solve(pair(tc.Series(a1=a1, a2=0.04, go=go), drain=load), NO_BIAS, EMF, loop=False)
    assert solution.amplitude(0, tc.TONE_BINS[0]) == pytest.approx(a1 * EMF / (1 + go * load), rel=1e-6)


def test_drain_zones_take_common_mode_on_even_harmonics():
    zones = tc.drain_zones(flat(1.0), flat(2.0))
    assert zones[tc.IM2_BIN] == 2.0
    assert zones[tc.TONE_BINS[0]] == 1.0
    assert zones[2 * tc.TONE_BINS[0]] == 2.0
    assert zones[3 * tc.TONE_BINS[0]] == 1.0


# IIP3 AT THE IF

@pytest.mark.parametrize("a3", [-0.03, 0.03, -0.06])
def test_cubic_gives_the_textbook_iip3(a3):
    a1 = 0.012
    sides = pair(tc.Series(a1=a1, a2=0.0, a3=a3))
    solution = tc.solve(sides, NO_BIAS, EMF, loop=False)
    worst, figures = tc.iip3_if(solution, sides, 0.53, 0.1, flat(1.0))
    assert worst == pytest.approx(textbook_iip3_dbm(a1, a3), abs=0.1)
    assert figures[0] == pytest.approx(figures[1], abs=1e-9)


@pytest.mark.parametrize("order", [(-0.03, -0.06), (-0.06, -0.03)])
def test_iip3_takes_the_worse_side(order):
    a1 = 0.012
    sides = pair(*(tc.Series(a1=a1, a2=0.0, a3=a3) for a3 in order))
    solution = tc.solve(sides, NO_BIAS, EMF, loop=False)
    worst, figures = tc.iip3_if(solution, sides, 0.5, 0.1, flat(1.0))
    assert worst == pytest.approx(textbook_iip3_dbm(a1, -0.06), abs=0.1)
    assert figures == pytest.approx([textbook_iip3_dbm(a1, a3) for a3 in order], abs=0.1)


@pytest.mark.parametrize("duty, ramp", [(0.5, 0.0001), (0.53, 0.1), (0.45, 0.3)])
def test_switching_function_mean_follows_the_duty(duty, ramp):
    assert np.mean(tc.switching(duty, ramp)) == pytest.approx(2 * duty - 1, abs=2e-3)


# POWER SERIES

def test_series_re_expanded_about_a_drain_level_is_the_same_polynomial():
    series = tc.Series(a1=0.012, a2=0.04, a3=-0.03, go=3e-4, c11=2e-3, c21=3e-3, c12=-3e-4, c02=-2e-5, i0=1e-3)
    rng = np.random.default_rng(5)
    v, u = rng.uniform(-0.08, 0.08, 50), rng.uniform(-0.1, 0.1, 50)
    shift = 0.27
    assert series.at(shift).current(v, u) == pytest.approx(series.current(v, u + shift), rel=1e-12, abs=1e-15)


def test_offset_slope_is_the_derivative_of_a2_over_a1():
    series = tc.Series(a1=0.012, a2=0.04, a3=-0.03)
    step = 1e-6
    # a gate offset d gives a1 + 2 a2 d and a2 + 3 a3 d
    ratio = [(series.a2 + 3 * series.a3 * d) / (series.a1 + 2 * series.a2 * d) for d in (-step, step)]
    assert series.offset_slope() == pytest.approx((ratio[1] - ratio[0]) / (2 * step), rel=1e-6)


def sweep_grid():
    v, u = np.meshgrid(np.arange(-0.08, 0.0801, 0.005), np.arange(-0.1, 0.401, 0.025))
    return v.ravel(), u.ravel()


def test_fit_recovers_a_known_series():
    truth = tc.Series(a1=0.012, a2=0.04, a3=-0.03, go=3e-4, c11=2e-3, c21=3e-3, c12=-3e-4, c02=-2e-5, i0=1e-3)
    v, u = sweep_grid()
    series, misfit = tc.checked_fit("known", v, u, truth.current(v, u))
    for name in tc.TERMS + ("i0",):
        assert getattr(series, name) == pytest.approx(getattr(truth, name), rel=1e-6, abs=1e-12)
    assert misfit["rms"] < 1e-9


def test_fit_that_misses_the_sweep_raises():
    truth = tc.Series(a1=0.012, a2=0.04, i0=1e-3)
    v, u = sweep_grid()
    current = truth.current(v, u) + 60.0 * v ** 5
    with pytest.raises(ModelError, match="misses the sweep"):
        tc.checked_fit("quintic", v, u, current)


def test_fit_takes_the_quartic_curvature():
    truth = tc.Series(a1=0.012, a2=0.04, a3=-0.03, a4=2.0, i0=1e-3)
    v, u = sweep_grid()
    series, misfit = tc.checked_fit("quartic", v, u, truth.current(v, u))
    assert series.a2 == pytest.approx(0.04, rel=1e-6)
    assert series.a4 == pytest.approx(2.0, rel=1e-6)
    assert misfit["peak"] < 1e-6


# STATIC QUAD PAIR

def test_static_pair_curvature_returns_im2_through_go():
    # a main device without IM2 of its own: only the pair's curvature under the DP swing,
    # lifting DP at the beat and reaching the main current through go
    # Tones a tenth of the bench's, because the DC lift beats with the IM2 lift by 2.5 % at full level.
    a1, go, pair, emf = 0.012, 3e-4, tc.Series(a1=-0.02, a2=0.15), EMF / 10
    load = 1 / abs(pair.a1)
    sides = [side(tc.Series(a1=a1, a2=0.0, go=go), sign, drain=load) for sign in (1.0, -1.0)]
    for item in sides:
        item.switch = pair
    solution = tc.solve(sides, NO_BIAS, emf, loop=False)
    swing = load * a1 * emf / (1 + go * load)
    expected = go * pair.a2 * swing ** 2 / (abs(pair.a1) * (1 + go * load))
    assert tc.phasor(solution.currents[0], tc.IM2_BIN).real == pytest.approx(expected, rel=1e-3)

    # of the other sign with the curvature turned over, and gone without the pair
    for item in sides:
        item.switch = tc.Series(a1=pair.a1, a2=-pair.a2)
    turned = tc.solve(sides, NO_BIAS, emf, loop=False)
    assert tc.phasor(turned.currents[0], tc.IM2_BIN).real == pytest.approx(-expected, rel=1e-3)
    for item in sides:
        item.switch = None
    assert tc.solve(sides, NO_BIAS, emf, loop=False).amplitude(0, tc.IM2_BIN) < 1e-6 * expected


def test_pair_curvature_offsets_the_c11_term_as_the_residual_terms_say():
    # the DP swing's net IM2 against a cancelling pair: c11 pulls it one way, the pair's curvature the other
    main = tc.Series(a1=0.012, a2=0.04, go=3e-4, c11=2.3e-3)
    bias = tc.Series(a1=0.0024, a2=0.008)
    pair, load = tc.Series(a1=-0.02, a2=0.15), 50.0
    ideal = -1 / (2 * bias.a1)
    sides = [side(main, sign, gate_env=ideal, drain=load) for sign in (1.0, -1.0)]
    quiet = [side(main, sign, gate_env=ideal, drain=0.0) for sign in (1.0, -1.0)]
    for item in sides:
        item.switch = pair
    bare = tc.solve(quiet, bias, EMF, loop=False).currents[0][tc.IM2_BIN]
    change = (tc.solve(sides, bias, EMF).currents[0][tc.IM2_BIN]
              - tc.solve(quiet, bias, EMF).currents[0][tc.IM2_BIN]) / bare
    c11_term = -main.c11 * main.a1 * load / main.a2
    curve_term = main.go * pair.a2 * (main.a1 * load) ** 2 / (abs(pair.a1) * main.a2)
    # first order in go and in the swing; without the pair the change would be c11_term alone
    assert change.real == pytest.approx(c11_term + curve_term, rel=0.1)


def test_pair_fit_recovers_a_known_pair():
    step = np.linspace(-0.012, 0.012, 9)
    pair = tc.fit_pair(step, 1e-3 - 0.02 * step + 0.15 * step ** 2 - 0.3 * step ** 3)
    assert (pair.i0, pair.a1, pair.a2, pair.a3) == pytest.approx((1e-3, -0.02, 0.15, -0.3), rel=1e-6)


def test_pair_whose_current_rises_with_its_source_fails():
    step = np.linspace(-0.012, 0.012, 9)
    with pytest.raises(ModelError, match="rises with its source"):
        tc.fit_pair(step, 1e-3 + 0.02 * step)
