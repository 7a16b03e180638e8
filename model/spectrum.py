import argparse
import math
import sys

import numpy as np

PERIOD_TOLERANCE = 1e-3   # cycles of each tone over the frame
COVERAGE_TOLERANCE = 1e-6   # fraction of the frame
SERIES_LIMIT = 0.5   # |omega * h| below which the kernel series is used
SERIES_TERMS = 14


class SpectrumError(Exception):
    pass


# WRDATA READER

def _parse_row(line, path, number):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        raise SpectrumError(f"{path}:{number}: not a number in row: {line.strip()!r}") from None


def _is_header(line):
    for token in line.split():
        try:
            float(token)
            return False
        except ValueError:
            pass
    return True


def read_wrdata(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None

    lines = text.splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise SpectrumError(f"{path}: empty file")

    # wrdata ends every row with a newline, so a missing one means the
    # writer was cut off and the last number may be silently short.
    if not text.endswith("\n"):
        raise SpectrumError(f"{path}:{len(lines)}: last row has no line end (truncated file)")

    header = None
    if _is_header(numbered[0][1]):
        header = numbered[0][1].split()
        numbered = numbered[1:]
        if not numbered:
            raise SpectrumError(f"{path}: header only, no data")

    rows = [_parse_row(line, path, number) for number, line in numbered]

    # column layout
    width = len(rows[0])
    if width < 2 or width % 2:
        raise SpectrumError(
            f"{path}: {width} columns, expected pairs of scale and value columns")
    if header is not None and len(header) != width:
        raise SpectrumError(f"{path}: header has {len(header)} names for {width} columns")
    for (number, _), row in zip(numbered, rows):
        if len(row) != width:
            raise SpectrumError(
                f"{path}:{number}: {len(row)} columns instead of {width} (truncated or ragged row)")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpectrumError(f"{path}: NaN or inf in data")

    # scale checks
    scales = table[:, 0::2]
    values = table[:, 1::2]
    time = scales[:, 0]
    if np.any(scales[:, 1:] != time[:, None]):
        raise SpectrumError(f"{path}: scale columns disagree")
    # ngspice can write the stop time twice, as its last two rows; the last one goes
    if time.size > 2 and time[-1] == time[-2]:
        time, values = time[:-1], values[:-1]
        numbered = numbered[:-1]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise SpectrumError(
            f"{path}:{numbered[index + 1][0]}: time does not increase ({time[index + 1]:.9e} s)")

    return time, values


# TONE EXTRACTION

def _segment_kernels(z):
    """Return A, B with int_0^1 (1-u) exp(z u) du = A and int_0^1 u exp(z u) du = B."""
    whole = np.empty_like(z)
    ramp = np.empty_like(z)

    # Use the Taylor series for short segments, because the closed form
    # cancels to a few digits when |z| is small.
    small = np.abs(z) < SERIES_LIMIT
    zs = z[small]
    power = np.ones_like(zs)
    whole_sum = np.zeros_like(zs)
    ramp_sum = np.zeros_like(zs)
    factorial = 1.0
    for n in range(SERIES_TERMS):
        if n:
            power = power * zs
            factorial *= n
        whole_sum += power / (factorial * (n + 1))
        ramp_sum += power / (factorial * (n + 2))
    whole[small] = whole_sum
    ramp[small] = ramp_sum

    zl = z[~small]
    exponential = np.exp(zl)
    whole[~small] = (exponential - 1) / zl
    ramp[~small] = (exponential * (zl - 1) + 1) / zl**2

    return whole - ramp, ramp


def tone_amplitudes(time, signal, frequencies, start, stop):
    """Peak amplitude of each tone over the frame [start, stop]."""
    return np.abs(tone_phasors(time, signal, frequencies, start, stop))


def tone_phasors(time, signal, frequencies, start, stop):
    """Complex amplitude of each tone over the frame, its phase taken from the frame's start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))

    # argument checks
    if time.ndim != 1 or signal.shape != time.shape or time.size < 2:
        raise SpectrumError("time and signal must be 1-D arrays of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SpectrumError("NaN or inf in time or signal")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase")
    if not stop > start:
        raise SpectrumError(f"empty frame [{start}, {stop}]")
    length = stop - start
    slack = COVERAGE_TOLERANCE * length
    if time[0] > start + slack or time[-1] < stop - slack:
        raise SpectrumError(
            f"data cover [{time[0]:.6e}, {time[-1]:.6e}] s, not the frame "
            f"[{start:.6e}, {stop:.6e}] s (truncated run?)")
    for frequency in frequencies:
        cycles = frequency * length
        if frequency < 0 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
            raise SpectrumError(
                f"frame of {length:.6e} s holds {cycles:.6f} periods of {frequency:.6e} Hz, "
                f"not a whole number")

    # frame with interpolated end points
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    offset = np.concatenate(([0.0], time[inside] - start, [length]))
    samples = np.concatenate((edges[:1], signal[inside], edges[1:]))
    steps = np.diff(offset)

    # Integrate the piecewise-linear interpolant exactly against exp(-jwt),
    # which stays accurate on the uneven steps of an adaptive transient.
    amplitudes = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        first, second = _segment_kernels(-1j * omega * steps)
        phase = np.exp(-1j * omega * offset[:-1])
        integral = np.sum(steps * phase * (samples[:-1] * first + samples[1:] * second))
        scale = 1.0 if frequency == 0 else 2.0
        amplitudes.append(scale * integral / length)
    return np.array(amplitudes)


# INTERCEPT POINTS

def _positive(name, amplitudes):
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    if amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise SpectrumError(f"{name} amplitudes must be positive and finite: {amplitudes}")
    return amplitudes


def iip2_dbm(p_in_dbm, fundamentals, im2):
    fundamentals = _positive("fundamental", fundamentals)
    im2 = _positive("IM2", im2)
    return p_in_dbm + 20 * math.log10(fundamentals.min() / im2.max())


def iip3_dbm(p_in_dbm, fundamentals, im3s):
    fundamentals = _positive("fundamental", fundamentals)
    im3s = _positive("IM3", im3s)
    return p_in_dbm + 10 * math.log10(fundamentals.min() / im3s.max())


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.spectrum",
        description="Tone amplitudes (peak) of one vector of an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--frame", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                        help="analysis frame in seconds")
    parser.add_argument("--column", type=int, default=0,
                        help="vector index, 0 for the first vector (default 0)")
    parser.add_argument("--freqs", nargs="+", type=float, required=True, metavar="F",
                        help="tone frequencies in Hz")
    arguments = parser.parse_args(argv)

    try:
        time, values = read_wrdata(arguments.file)
        if not 0 <= arguments.column < values.shape[1]:
            raise SpectrumError(
                f"column {arguments.column} out of range, file has {values.shape[1]} vectors")
        amplitudes = tone_amplitudes(time, values[:, arguments.column], arguments.freqs,
                                     *arguments.frame)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for frequency, amplitude in zip(arguments.freqs, amplitudes):
        print(f"{frequency:.9g} {amplitude:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
