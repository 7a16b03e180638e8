import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.spectrum import SpectrumError, iip2_dbm, iip3_dbm, read_wrdata, tone_amplitudes, tone_phasors

ROOT = Path(__file__).resolve().parents[1]

F1, F2 = 2.43e9, 2.44e9
IM2 = F2 - F1
IM3_LOW, IM3_HIGH = 2 * F1 - F2, 2 * F2 - F1
FRAME = (50e-9, 150e-9)


# HELPERS

def db(measured, expected):
    return 20 * math.log10(measured / expected)


def random_grid(seed, stop=150e-9, shortest=0.3e-12, longest=2e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    last = np.searchsorted(time, stop)
    return time[:last + 1] * (stop / time[last])


def tones(time, amplitudes, seed=3):
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(amplitudes))
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
               for (frequency, amplitude), phase in zip(amplitudes.items(), phases))


def write_wrdata(path, time, vectors, names=None):
    # Same number format as ngspice wrdata at its default precision.
    with open(path, "w") as handle:
        if names:
            handle.write("".join(f" {'time':<15} {name:<15}" for name in names) + "\n")
        for index, instant in enumerate(time):
            handle.write("".join(f"{instant: .8e} {vector[index]: .8e} " for vector in vectors))
            handle.write("\n")
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "model.spectrum", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# TONE AMPLITUDE

def test_tone_amplitude_and_column_choice(tmp_path):
    time = random_grid(seed=1, stop=FRAME[1])
    strong = 2e-3 + tones(time, {F1: 1e-3})
    weak = -tones(time, {F1: 0.25e-3})
    path = write_wrdata(tmp_path / "two.txt", time, [strong, weak], names=["i(vp)", "i(vn)"])

    read_time, values = read_wrdata(path)
    assert values.shape == (time.size, 2)
    assert np.allclose(read_time, time, rtol=1e-8, atol=0)

    dc, first = tone_amplitudes(read_time, values[:, 0], [0.0, F1], *FRAME)
    (second,) = tone_amplitudes(read_time, values[:, 1], [F1], *FRAME)
    assert abs(db(first, 1e-3)) < 0.1
    assert abs(db(second, 0.25e-3)) < 0.1
    assert abs(db(dc, 2e-3)) < 0.1


def test_intercept_points_known_answer():
    fundamental = 1e-3
    assert iip2_dbm(-30.0, [fundamental], fundamental * 10 ** (-70 / 20)) == pytest.approx(40.0)
    assert iip3_dbm(-30.0, [fundamental], [fundamental * 10 ** (-60 / 20)]) == pytest.approx(0.0)


# IM2 ON A NON-UNIFORM GRID

def adaptive_grid(stop=150e-9, shortest=0.3e-12, longest=2e-12):
    # Shrink the step where the two-tone signal is large, as the truncation
    # error control of ngspice does, so the sample density beats at IM2.
    fine = np.linspace(0, stop, int(stop / 0.1e-12) + 1)
    level = np.abs(np.cos(2 * np.pi * F1 * fine) + np.cos(2 * np.pi * F2 * fine)) / 2
    density = 1 / (longest - (longest - shortest) * level)
    count = np.concatenate(([0.0], np.cumsum(np.diff(fine) * (density[1:] + density[:-1]) / 2)))
    points = int(count[-1])
    return np.interp(np.linspace(0, count[-1], points + 1), count, fine)


@pytest.mark.parametrize("make_grid", [lambda: random_grid(seed=2024), adaptive_grid],
                         ids=["random", "adaptive"])
def test_im2_70_dbc_on_uneven_grid(tmp_path, make_grid):
    grid = make_grid()
    steps = np.diff(grid)
    assert steps.min() > 0.3e-12 * (1 - 1e-3) and steps.max() < 2e-12 * (1 + 1e-3)

    expected = {F1: 1e-3, F2: 1e-3, IM2: 1e-3 * 10 ** (-70 / 20),
                IM3_LOW: 1e-3 * 10 ** (-50 / 20), IM3_HIGH: 1e-3 * 10 ** (-50 / 20)}
    path = write_wrdata(tmp_path / "im2.txt", grid, [1.5e-3 + tones(grid, expected)])
    time, values = read_wrdata(path)

    measured = tone_amplitudes(time, values[:, 0], list(expected), *FRAME)
    errors = [db(value, target) for value, target in zip(measured, expected.values())]
    assert abs(errors[0]) < 0.1 and abs(errors[1]) < 0.1
    assert abs(errors[2]) < 0.5
    assert abs(errors[3]) < 0.5 and abs(errors[4]) < 0.5


# WORST CASE

def test_worst_case_independent_of_order():
    strong, weak = 1e-3, 0.5e-3
    im2 = 1e-3 * 10 ** (-70 / 20)
    expected = -30 + db(weak, im2)
    assert iip2_dbm(-30, [strong, weak], im2) == pytest.approx(expected)
    assert iip2_dbm(-30, [weak, strong], im2) == pytest.approx(expected)
    assert expected < -30 + db(strong, im2) - 5

    low, high = 1e-3 * 10 ** (-60 / 20), 2e-3 * 10 ** (-60 / 20)
    expected = -30 + db(weak, high) / 2
    for fundamentals in ([strong, weak], [weak, strong]):
        for im3s in ([low, high], [high, low]):
            assert iip3_dbm(-30, fundamentals, im3s) == pytest.approx(expected)


def test_worst_case_from_signal_in_both_orders():
    time = random_grid(seed=5, stop=FRAME[1])
    im2 = 1e-3 * 10 ** (-70 / 20)
    results = []
    for first, second in ((1e-3, 0.5e-3), (0.5e-3, 1e-3)):
        signal = tones(time, {F1: first, F2: second, IM2: im2})
        fundamentals = tone_amplitudes(time, signal, [F1, F2], *FRAME)
        (measured_im2,) = tone_amplitudes(time, signal, [IM2], *FRAME)
        results.append(iip2_dbm(-30, fundamentals, measured_im2))
    assert results[0] == pytest.approx(results[1], abs=0.05)
    assert results[0] == pytest.approx(-30 + db(0.5e-3, im2), abs=0.5)


# EXPONENTIAL ONSET

def test_frame_after_exponential_onset():
    time = random_grid(seed=11)
    expected = {F1: 1e-3, F2: 1e-3, IM2: 1e-3 * 10 ** (-70 / 20)}
    envelope = 1 - np.exp(-time / 3e-9)
    offset = 5e-3 * np.exp(-time / 4e-9)
    signal = 1e-3 + envelope * tones(time, expected) + offset

    measured = tone_amplitudes(time, signal, list(expected), *FRAME)
    assert abs(db(measured[0], 1e-3)) < 0.1 and abs(db(measured[1], 1e-3)) < 0.1
    assert abs(db(measured[2], expected[IM2])) < 0.5

    # The onset must matter, or the test above proves nothing.
    early = tone_amplitudes(time, signal, list(expected), 0.0, 100e-9)
    assert abs(db(early[2], expected[IM2])) > 3


# FAILURES

def good_file(tmp_path, stop=FRAME[1]):
    time = np.linspace(0, stop, int(stop / 50e-12) + 1)
    return write_wrdata(tmp_path / "run.txt", time, [1e-3 * np.cos(2 * np.pi * 1e8 * time)])


def truncated(tmp_path, keep):
    path = good_file(tmp_path)
    text = path.read_text()
    last = text.rstrip("\n").rfind("\n") + 1
    path.write_text(text[:last + keep])
    return path


def garbled(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[700] = lines[700].replace("e-", "x-", 1)
    path.write_text("".join(lines))
    return path


def edited(tmp_path, row, column, value):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    tokens = lines[row].split()
    tokens[column] = value
    lines[row] = " ".join(tokens) + "\n"
    path.write_text("".join(lines))
    return path


def empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    return path


def singlescale(tmp_path):
    time = np.linspace(0, FRAME[1], 201)
    path = tmp_path / "single.txt"
    path.write_text("".join(f"{t: .8e} {1.0: .8e} {2.0: .8e} {3.0: .8e} \n" for t in time))
    return path


BROKEN_FILES = {
    "cut in last value": lambda tmp_path: truncated(tmp_path, 21),
    "cut in time": lambda tmp_path: truncated(tmp_path, 6),
    "cut before newline": lambda tmp_path: truncated(tmp_path, 31),
    "short row": lambda tmp_path: edited(tmp_path, 900, 1, ""),
    "garbled token": garbled,
    "nan": lambda tmp_path: edited(tmp_path, 10, 1, "nan"),
    "time repeats": lambda tmp_path: edited(tmp_path, 10, 0, "0.0"),
    "single scale layout": singlescale,
    "missing file": lambda tmp_path: tmp_path / "absent.txt",
    "empty file": empty,
}


@pytest.mark.parametrize("name", BROKEN_FILES)
def test_broken_file_raises(tmp_path, name):
    path = BROKEN_FILES[name](tmp_path)
    with pytest.raises(SpectrumError):
        read_wrdata(path)

    result = run_cli(path, "--frame", *FRAME, "--freqs", 1e8)
    assert result.returncode != 0
    assert "spectrum:" in result.stderr


def test_run_ending_before_frame(tmp_path):
    path = good_file(tmp_path, stop=120e-9)
    time, values = read_wrdata(path)
    with pytest.raises(SpectrumError, match="truncated run"):
        tone_amplitudes(time, values[:, 0], [1e8], *FRAME)

    result = run_cli(path, "--frame", *FRAME, "--freqs", 1e8)
    assert result.returncode != 0 and "truncated run" in result.stderr


def test_frame_not_whole_periods():
    time = np.linspace(0, 150e-9, 3001)
    with pytest.raises(SpectrumError, match="whole number"):
        tone_amplitudes(time, np.zeros_like(time), [F1, 15e6], *FRAME)


def test_cli_prints_amplitudes(tmp_path):
    result = run_cli(good_file(tmp_path), "--frame", *FRAME, "--column", 0, "--freqs", 1e8, 2e8)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    assert [float(row[0]) for row in rows] == [1e8, 2e8]
    assert abs(db(float(rows[0][1]), 1e-3)) < 0.1
    assert float(rows[1][1]) < 1e-6


def test_repeated_stop_row_dropped(tmp_path):
    time = np.linspace(0, FRAME[1], 3001)
    signal = np.cos(2 * np.pi * 1e8 * time)
    path = write_wrdata(tmp_path / "stop.txt", np.append(time, time[-1]), [np.append(signal, signal[-1] + 1e-6)])
    read_time, values = read_wrdata(path)
    assert read_time.size == time.size and values.shape == (time.size, 1)

    # a repeat anywhere else still fails
    path = write_wrdata(tmp_path / "middle.txt", np.insert(time, 10, time[10]), [np.insert(signal, 10, 0.0)])
    with pytest.raises(SpectrumError, match="does not increase"):
        read_wrdata(path)


def test_phasor_sign_and_phase():
    time = random_grid(seed=4, stop=FRAME[1])
    phase = 0.7
    signal = 1e-3 * np.cos(2 * np.pi * IM2 * (time - FRAME[0]) + phase)
    (forward,) = tone_phasors(time, signal, [IM2], *FRAME)
    (backward,) = tone_phasors(time, -signal, [IM2], *FRAME)
    assert abs(forward - 1e-3 * np.exp(1j * phase)) < 1e-6
    assert abs(backward + forward) < 1e-9
