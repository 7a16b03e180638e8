import math
from dataclasses import dataclass, replace

import numpy as np

from model.simulate import ModelError
from model.spectrum import SpectrumError, iip2_dbm, iip3_dbm

# TWO-TONE FRAME
FRAME = 100e-9
SAMPLES = 2 ** 14
BINS = SAMPLES // 2 + 1
LO_BIN, TONE_BINS, IM2_BIN = 240, (243, 244), 1
IF_BINS, IF_IM3_BINS = (3, 4), (2, 5)
ENVELOPE_TOP = 100         # 1 GHz, the envelope band carried to the gates
TONE_CENTRE = 243.5        # bins, for the drain's harmonic zones
P_TONE_DBM = -25.0
SOURCE_OHMS = 100.0

MAX_PASSES = 20
SETTLE = 1e-4
ROUNDING = 1e-12           # of the fundamental, below which an IM2 bin counts as zero
FIT_TOLERANCE = 0.01       # peak, of the a2 v^2 term at the largest gate step


def tone_emf(p_dbm=P_TONE_DBM):
    """Per-side EMF peak of one tone whose available power from the 100 ohm differential source is p_dbm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (p_dbm / 10)) / 2


def emf_dbm(emf):
    """Inverse of tone_emf."""
    return 10 * math.log10((2 * emf) ** 2 / (8 * SOURCE_OHMS * 1e-3))


# POWER SERIES

TERMS = ("a1", "a2", "a3", "go", "c11", "c21", "c12", "c02", "a4")


@dataclass(frozen=True)
class Series:
    """Drain current in the gate step v and drain step u about one operating point."""
    a1: float
    a2: float
    a3: float = 0.0
    go: float = 0.0
    c11: float = 0.0
    c21: float = 0.0
    c12: float = 0.0
    c02: float = 0.0
    a4: float = 0.0
    i0: float = 0.0

    def at(self, shift):
        """The same device re-expanded about a drain level `shift` volts away."""
        return replace(self,
                       a1=self.a1 + self.c11 * shift + self.c12 * shift ** 2,
                       a2=self.a2 + self.c21 * shift,
                       go=self.go + 2 * self.c02 * shift,
                       c11=self.c11 + 2 * self.c12 * shift,
                       i0=self.current(0.0, shift))

    def rest(self, v, u=0.0):
        """Every term but a1 v and go u."""
        return (self.a2 * v ** 2 + self.a3 * v ** 3 + self.a4 * v ** 4 + self.c11 * v * u
                + self.c21 * v ** 2 * u + self.c12 * v * u ** 2 + self.c02 * u ** 2)

    def current(self, v, u=0.0):
        return self.i0 + self.a1 * v + self.go * u + self.rest(v, u)

    def offset_slope(self):
        """d(a2/a1)/dv for a DC gate offset (cancellation paper, Section V)."""
        return (3 * self.a1 * self.a3 - 2 * self.a2 ** 2) / self.a1 ** 2


def fit_series(v, u, current):
    """Least-squares series, with its RMS and peak misfit over a2 v^2 at the largest gate step."""
    v, u, current = (np.asarray(x, float).ravel() for x in (v, u, current))
    columns = np.column_stack([np.ones_like(v), v, v ** 2, v ** 3, u, v * u, v ** 2 * u, v * u ** 2, u ** 2,
                               v ** 4])
    coefficients, *_ = np.linalg.lstsq(columns, current, rcond=None)
    series = Series(*coefficients[1:], i0=coefficients[0])
    scale = abs(series.a2) * np.max(np.abs(v)) ** 2
    if scale == 0:
        raise ModelError("the fitted a2 is zero")
    misfit = (columns @ coefficients - current) / scale
    return series, {"rms": float(np.sqrt(np.mean(misfit ** 2))), "peak": float(np.max(np.abs(misfit)))}


def fit_pair(step, current):
    """Current of a static switch pair against its source (DP) step, as a series in the step."""
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(step, float), np.asarray(current, float), 3)
    if not coefficients[1] < 0:
        raise ModelError(f"the switch pair's current rises with its source, slope {coefficients[1]:.3g} A/V")
    return Series(a1=coefficients[1], a2=coefficients[2], a3=coefficients[3], i0=coefficients[0])


def checked_fit(what, v, u, current):
    series, misfit = fit_series(v, u, current)
    if not misfit["peak"] <= FIT_TOLERANCE:
        raise ModelError(f"{what}: the series misses the sweep by {100 * misfit['peak']:.2f} % of a2 v^2 "
                         f"at the largest step, over {100 * FIT_TOLERANCE:.0f} %")
    return series, misfit


# GRID

def frame_time():
    return np.arange(SAMPLES) * (FRAME / SAMPLES)


def spectrum(signal):
    return np.fft.rfft(signal)


def waveform(bins):
    return np.fft.irfft(bins, SAMPLES)


def phasor(bins, index):
    """Complex amplitude of bin `index` of an rfft on the frame."""
    return bins[index] * (1.0 if index == 0 else 2.0) / SAMPLES


def on_grid(values, top=None):
    """A transfer read on bins 0 .. len - 1, zero above `top` and above the values."""
    grid = np.zeros(BINS, complex)
    values = np.asarray(values, complex)
    grid[:values.size] = values
    if top is not None:
        grid[top + 1:] = 0
    grid[0] = grid[0].real
    return grid


def drain_zones(differential, common):
    """Drain impedance per bin: common mode on the even harmonics of the tones, differential on the odd."""
    differential, common = on_grid(differential), on_grid(common)
    order = np.floor(np.arange(BINS) / TONE_CENTRE + 0.5).astype(int)
    return np.where(order % 2 == 0, common, differential)


def two_tones(emf):
    time = frame_time()
    return sum(emf * np.cos(2 * np.pi * index / FRAME * time) for index in TONE_BINS)


# TWO-TONE ENGINE

@dataclass
class Side:
    main: Series
    divider: np.ndarray     # v(g)/e on the grid
    kappa: np.ndarray       # v(gb)/v(g)
    gate_env: np.ndarray    # Zx = v(g)/ix, ix drawn from NB
    bias_env: np.ndarray    # Zgb = v(gb)/ix
    drain: np.ndarray       # load seen by the main drain, the main device's own go taken out
    sign: float = 1.0       # the side's share of the source EMF
    switch: Series = None   # static quad pair's current in the DP step, LO static only


@dataclass
class Solution:
    currents: list          # rfft of each side's main drain current
    injected: np.ndarray    # rfft of the bias devices' nonlinear current into NB
    passes: int

    def amplitude(self, side, index):
        return abs(phasor(self.currents[side], index))

    def iip2_dbm(self, side, p_dbm=P_TONE_DBM):
        tones = [self.amplitude(side, index) for index in TONE_BINS]
        try:
            return iip2_dbm(p_dbm, tones, self.amplitude(side, IM2_BIN))
        except SpectrumError as error:
            raise ModelError(f"side {'pn'[side]}: {error}") from None


def envelope(bins):
    kept = bins.copy()
    kept[ENVELOPE_TOP + 1:] = 0
    return kept


def switch_lift(side, drain):
    """DP's envelope from the static pair's own curvature, its nonlinear current returned through its gm."""
    if side.switch is None:
        return np.zeros(BINS, complex)
    return envelope(spectrum(side.switch.rest(drain))) / abs(side.switch.a1)


def solve(sides, bias, emf, loop=True):
    """Both sides' main currents under two tones; loop=False holds the gates' envelope at zero."""
    rf = spectrum(two_tones(emf))
    gates = [side.divider * side.sign * rf for side in sides]
    injected = np.zeros(BINS, complex)
    drains = [np.zeros(SAMPLES) for _ in sides]
    currents = [np.zeros(BINS, complex) for _ in sides]
    previous = None
    for passes in range(1, MAX_PASSES + 1):
        # a diverging pass overflows; it is caught below as not finite
        with np.errstate(over="ignore", invalid="ignore"):
            if loop:
                bias_gates = [waveform(side.kappa * gate + side.bias_env * injected)
                              for side, gate in zip(sides, gates)]
                injected = envelope(spectrum(sum(bias.rest(gate) for gate in bias_gates)))
            for index, (side, gate) in enumerate(zip(sides, gates)):
                total = gate + side.gate_env * injected if loop else gate
                rest = spectrum(side.main.rest(waveform(total), drains[index]))
                lift = switch_lift(side, drains[index])
                currents[index] = (side.main.a1 * total + rest + side.main.go * lift) / (1 + side.main.go * side.drain)
                drains[index] = waveform(lift - side.drain * currents[index])
        if not all(np.all(np.isfinite(current)) for current in currents):
            raise ModelError(f"the two-tone solution diverged in pass {passes}")

        im2 = np.array([current[IM2_BIN] for current in currents])
        if previous is not None:
            change = np.abs(im2 - previous)
            floor = ROUNDING * np.array([abs(current[TONE_BINS[0]]) for current in currents])
            if np.all((change <= SETTLE * np.abs(im2)) | (change <= floor)):
                return Solution(currents, injected, passes)
        previous = im2
    raise ModelError(f"the two-tone solution did not settle in {MAX_PASSES} passes "
                     f"(last change of the IM2 bin {np.max(np.abs(change / im2)):.2e} of itself)")


# IIP3 AT THE IF

def switching(duty, ramp):
    """LOP high +1, LON high -1, a trapezoid with linear edges `ramp` periods wide, rising edge at t = 0."""
    phase = (frame_time() * LO_BIN / FRAME) % 1.0
    high = phase < duty
    distance = np.where(high, np.minimum(phase, duty - phase), -np.minimum(phase - duty, 1.0 - phase))
    return np.clip(distance / (ramp / 2), -1.0, 1.0)


def iip3_if(solution, sides, duty, ramp, load, p_dbm=P_TONE_DBM):
    """Worse side's IIP3 from its commutated current through the IF load transfer."""
    commutation = switching(duty, ramp)
    figures = []
    for index, side in enumerate(sides):
        output = load * spectrum(waveform(solution.currents[index]) * commutation * side.sign)
        tones = [abs(phasor(output, bin_)) for bin_ in IF_BINS]
        products = [abs(phasor(output, bin_)) for bin_ in IF_IM3_BINS]
        try:
            figures.append(iip3_dbm(p_dbm, tones, products))
        except SpectrumError as error:
            raise ModelError(f"side {'pn'[index]}: {error}") from None
    return min(figures), figures
