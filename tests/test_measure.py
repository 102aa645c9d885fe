from pathlib import Path

import numpy as np
import pytest

from measure import (band_ratio_db, burst_spectrum, f3db_hz, fundamental_ratio_db, gain_db, gaussian_burst, hd2_dbc,
                     max_excursion, read_wrdata, resample, settling_time, sine_amplitude)

CASES = Path(__file__).parent / "cases"
F0 = 2e6


def ragged_time(span, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t / t[-1] * span


# read_wrdata

def test_read_ngspice_file():
    data = read_wrdata(CASES / "measure_rc.txt", ["v(in)", "V(OUT)"])
    raw = np.loadtxt(CASES / "measure_rc.txt", skiprows=1)
    time = data["time"]
    assert set(data) == {"time", "v(in)", "V(OUT)"}
    assert np.all(np.diff(time) > 0)
    assert time.size == np.unique(raw[:, 0]).size < raw.shape[0]

    # the 1 us edge prints as ten rows at one time, and the last is kept
    edge = np.flatnonzero(time == 1e-6)
    last = np.flatnonzero(raw[:, 0] == 1e-6)[-1]
    assert data["v(in)"][edge] == 1.0
    assert data["V(OUT)"][edge] == raw[last, 2]


def test_read_drops_repeated_times(tmp_path):
    path = tmp_path / "measure_repeat.txt"
    path.write_text(" time v(out)\n 0 0\n 1e-9 1\n 1e-9 2\n 2e-9 3\n")
    data = read_wrdata(path, ["v(out)"])
    assert np.array_equal(data["time"], [0, 1e-9, 2e-9])
    assert np.array_equal(data["v(out)"], [0, 2, 3])


@pytest.mark.parametrize("text, match", [
    ("", "empty file"),
    ("0 1\n1 2\n", "not a header"),
    ("time v(in)\n0 1\n1 2\n", r"no vector 'v\(out\)'"),
    ("frequency v(out) v(out)\n1 1 0\n2 1 0\n", "appears 2 times"),
    ("time v(out)\n0 1\n", "needs at least 2"),
    ("time v(out)\n0 1\n1 2 3\n", "line 3: 3 fields"),
    ("time v(out)\n0 1\n\n2 2\n", "line 3: 0 fields"),
    ("time v(out)\n0 1\n1 1.5V\n", "line 3: non-numeric"),
    ("time v(out)\n0 1\n1 nan\n", "line 3: NaN or inf"),
    ("time v(out)\n0 1\n1 -inf\n", "line 3: NaN or inf"),
    ("time v(out)\n0 1\n2 2\n1 3\n", "line 4: time steps back"),
    ("time v(out)\n1 1\n1 2\n", "single distinct value"),
])
def test_read_rejects(tmp_path, text, match):
    path = tmp_path / "measure_bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        read_wrdata(path, ["v(out)"])


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        read_wrdata(tmp_path / "measure_none.txt", ["v(out)"])
    with pytest.raises(ValueError, match="list of vector names"):
        read_wrdata(CASES / "measure_rc.txt", "v(out)")


# resample

def test_resample_ramp():
    t = ragged_time(1e-6, 300)
    grid, values = resample(t, 3e6 * t + 1, 1e-8)
    assert grid.size == 101 and grid[0] == 0 and grid[-1] == pytest.approx(1e-6)
    assert np.allclose(np.diff(grid), 1e-8)
    assert np.allclose(values, 3e6 * grid + 1)


@pytest.mark.parametrize("t, v, step, match", [
    ([0, 1, 2], [0, 1, 2], 0, "step must be positive"),
    ([0, 1, 2], [0, 1, 2], 3, "longer than the record"),
    ([0, 2, 1], [0, 1, 2], 0.1, "t is not strictly increasing at index 2"),
    ([0, 1, 2], [0, 1], 0.1, "v has 2 points but t has 3"),
    ([0, 1, 2], [0, np.nan, 2], 0.1, "v holds NaN or inf at index 1"),
])
def test_resample_rejects(t, v, step, match):
    with pytest.raises(ValueError, match=match):
        resample(t, v, step)


# hd2_dbc

@pytest.mark.parametrize("second", [0.01, -0.01])
def test_hd2_sine(second):
    t = ragged_time(24 / F0, 24 * 400)
    phase = 2 * np.pi * F0 * t + 0.4
    v = 2.5 + np.sin(phase) + second * np.sin(2 * phase + 0.3) + 0.03 * np.sin(3 * phase)
    assert hd2_dbc(t, v, F0) == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("amplitude, k", [(1.0, 0.02), (1.0, -0.02), (2.0, 0.01)])
def test_hd2_burst(amplitude, k):
    sigma = 1.5 / F0
    t = ragged_time(40 / F0, 40 * 400)
    x = gaussian_burst(t, F0, amplitude, 18 / F0, sigma)
    assert hd2_dbc(t, 2.5 + x + k * x ** 2, F0) == pytest.approx(-40, abs=0.5)


def test_hd2_rejects():
    t = ragged_time(40 / F0, 40 * 200)
    x = gaussian_burst(t, F0, 1.0, 20 / F0, 1.5 / F0)
    with pytest.raises(ValueError, match="fewer than the 20"):
        hd2_dbc(t[t < 12 / F0], x[t < 12 / F0], F0)
    with pytest.raises(ValueError, match="fundamental band .* is empty"):
        hd2_dbc(t, x, 3 * F0)
    with pytest.raises(ValueError, match="fundamental band .* is empty"):
        hd2_dbc(t, np.full(t.size, 2.5), F0)
    with pytest.raises(ValueError, match="within 8 cycles of an end"):
        hd2_dbc(t, gaussian_burst(t, F0, 1.0, 5 / F0, 1.5 / F0), F0)



# fundamental_ratio_db

@pytest.mark.parametrize("mismatch, expected", [(0.01, -40.0), (0.02, -33.98), (-0.01, -40.0)])
def test_fundamental_ratio_of_a_pair(mismatch, expected):
    t = ragged_time(40 / F0, 40 * 400)
    x = gaussian_burst(t, F0, 1.0, 18 / F0, 1.5 / F0)
    straight = x + 0.02 * x ** 2
    inverted = -(1 - mismatch) * x + 0.02 * x ** 2
    assert fundamental_ratio_db(t, straight + inverted, straight, F0) == pytest.approx(expected, abs=0.05)


def test_fundamental_ratio_order():
    t = ragged_time(40 / F0, 40 * 400)
    x = gaussian_burst(t, F0, 1.0, 18 / F0, 1.5 / F0)
    assert fundamental_ratio_db(t, 0.5 * x, x, F0) == pytest.approx(-6.02, abs=0.02)
    assert fundamental_ratio_db(t, x, 0.5 * x, F0) == pytest.approx(6.02, abs=0.02)


def test_fundamental_ratio_rejects():
    t = ragged_time(40 / F0, 40 * 200)
    x = gaussian_burst(t, F0, 1.0, 20 / F0, 1.5 / F0)
    with pytest.raises(ValueError, match="holds nothing in the band"):
        fundamental_ratio_db(t, np.zeros(t.size), x, F0)
    with pytest.raises(ValueError, match="fundamental band .* is empty"):
        fundamental_ratio_db(t, x, np.zeros(t.size), F0)
    with pytest.raises(ValueError, match="has 3 points"):
        fundamental_ratio_db(t, x[:3], x, F0)

# gain_db

@pytest.mark.parametrize("gain, delay", [(10, 37e-9), (-10, 110e-9)])
def test_gain_burst(gain, delay):
    t = ragged_time(30 / F0, 30 * 300)
    vin = 0.9 + gaussian_burst(t, F0, 0.1, 12 / F0, 1.5 / F0)
    vout = 2.5 + gain * gaussian_burst(t, F0, 0.1, 12 / F0 + delay, 1.5 / F0)
    assert gain_db(t, vin, vout, F0) == pytest.approx(20, abs=0.05)
    assert gain_db(t, vout, vin, F0) == pytest.approx(-20, abs=0.05)


def test_gain_rejects():
    t = ragged_time(30 / F0, 30 * 300)
    vin = gaussian_burst(t, F0, 0.1, 12 / F0, 1.5 / F0)
    with pytest.raises(ValueError, match="vin has no content at 2e\\+06 Hz"):
        gain_db(t, np.sin(2 * np.pi * 3 * F0 * t), vin, F0)
    with pytest.raises(ValueError, match="fewer than 4"):
        gain_db(t, vin, vin, F0 / 10)
    with pytest.raises(ValueError, match="vout has 9 points"):
        gain_db(t, vin, vin[:9], F0)


# sine_amplitude

def test_sine_amplitude_last_cycles():
    t = ragged_time(15 / F0, 15 * 200)
    amplitude = np.clip(0.2 + 0.2e6 * t, None, 0.75)
    v = 2.5 + np.exp(-t * F0) + amplitude * np.sin(2 * np.pi * F0 * t + 1)
    assert sine_amplitude(t, v, F0, 5) == pytest.approx(0.75, rel=1e-3)


@pytest.mark.parametrize("f, cycles, match", [
    (F0, 20, "fewer than the 20 requested"),
    (F0, 2.5, "positive integer"),
    (0, 2, "f must be positive"),
])
def test_sine_amplitude_rejects(f, cycles, match):
    t = ragged_time(15 / F0, 3000)
    with pytest.raises(ValueError, match=match):
        sine_amplitude(t, np.sin(2 * np.pi * F0 * t), f, cycles)


# f3db_hz

def test_f3db_single_pole():
    freqs = np.logspace(5, 8, 31)
    gains = 20 - 10 * np.log10(1 + (freqs / 4.7e6) ** 2)
    assert f3db_hz(freqs, gains) == pytest.approx(4.7e6, rel=0.02)


def test_f3db_first_crossing():
    f = f3db_hz([1e5, 1e6, 1e7, 1e8], [20, 16, 20, 10])
    assert f == pytest.approx(10 ** 5.75, rel=1e-9)


@pytest.mark.parametrize("freqs, gains, match", [
    ([1e5, 1e6, 1e7], [20, 19, 18], "bandwidth lies above"),
    ([1e6, 1e5, 1e7], [20, 19, 10], "freqs is not strictly increasing"),
    ([0, 1e5, 1e7], [20, 19, 10], "freqs must be positive"),
    ([1e5, 1e6, 1e7], [20, 19], "gains_db has 2 points but freqs has 3"),
])
def test_f3db_rejects(freqs, gains, match):
    with pytest.raises(ValueError, match=match):
        f3db_hz(freqs, gains)


# settling_time

@pytest.mark.parametrize("before, final", [(0.0, 1.0), (3.0, 1.0)])
def test_settling_exponential(before, final):
    tau, start = 50e-9, 100e-9
    t = ragged_time(1e-6, 4000)
    v = np.where(t < start, before, final + (before - final) * np.exp(-(t - start) / tau))
    expected = tau * np.log(abs(before - final) / 0.01)
    assert settling_time(t, v, start, final, 0.01) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start, expected", [(0, 2 + 2 / 7), (2.5, 0), (1.5, 0.5 + 2 / 7)])
def test_settling_last_exit(start, expected):
    t = np.arange(6.0)
    v = [0, 1.2, 0.95, 1.02, 1.0, 1.0]
    assert settling_time(t, v, start, 1.0, 0.03) == pytest.approx(expected, rel=1e-9)


def test_settling_ngspice_rc():
    data = read_wrdata(CASES / "measure_rc.txt", ["v(out)"])
    t, v = data["time"], data["v(out)"]
    expected = 100e-9 * np.log(100)
    rising = t <= 2e-6
    assert settling_time(t[rising], v[rising], 1e-6, 1.0, 0.01) == pytest.approx(expected, rel=0.01)
    assert settling_time(t, v, 2e-6, 0.0, 0.01) == pytest.approx(expected, rel=0.01)
    assert settling_time(t, v, 2.9e-6, 0.0, 0.01) == 0.0


@pytest.mark.parametrize("start, tol, match", [
    (0.5, 0.01, "never settles"),
    (1.5, 0.2, "outside the record"),
    (0.5, 0, "tol must be positive"),
])
def test_settling_rejects(start, tol, match):
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match=match):
        settling_time(t, 1 - 0.1 * t, start, 1.0, tol)


# max_excursion

WINDOWS = [(1e-6, 3e-6), (5e-6, 7e-6)]


@pytest.mark.parametrize("first, second", [
    (0.03, -0.05), (-0.05, 0.03), (0.05, -0.03), (-0.03, 0.05)])
@pytest.mark.parametrize("order", [1, -1])
def test_max_excursion(first, second, order):
    t = ragged_time(10e-6, 2000)
    ref = 2.5 + 0.01e6 * t

    def bump(center):
        return np.exp(-((t - center) / 0.2e-6) ** 2)

    v = ref + first * bump(2e-6) + second * bump(6e-6) + 0.2 * bump(9e-6)
    windows = WINDOWS[::order]
    assert max_excursion(t, v, ref, windows) == pytest.approx(0.05, rel=1e-3)
    assert max_excursion(t, v - ref, 0.0, windows) == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("windows, match", [
    ([], "no windows"),
    ([(2e-6, 1e-6)], "window 0 ends before it starts"),
    ([(1e-6, 3e-6), (9e-6, 11e-6)], "window 1 .* lies outside the record"),
    ([(1.1e-6, 1.2e-6)], "window 0 .* holds no sample"),
    ([(1e-6,)], "not a \\(t0, t1\\) pair"),
])
def test_max_excursion_rejects(windows, match):
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError, match=match):
        max_excursion(t, np.zeros(11), 0.0, windows)


def test_max_excursion_rejects_short_ref():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError, match="ref has 10 points but t has 11"):
        max_excursion(t, np.zeros(11), np.zeros(10), WINDOWS)


# gaussian_burst

def test_gaussian_burst():
    sigma, center = 0.5e-6, 3e-6
    offsets = np.array([-0.25, 0, 0.25, 1.25]) / F0
    envelope = 0.8 * np.exp(-offsets ** 2 / (2 * sigma ** 2))
    v = gaussian_burst(center + offsets, F0, 0.8, center, sigma)
    assert v == pytest.approx(envelope * np.array([-1, 0, 1, 1]), abs=1e-12)


@pytest.mark.parametrize("f0, sigma, match", [
    (F0, 0, "sigma must be positive"),
    (-F0, 1e-6, "f0 must be positive"),
])
def test_gaussian_burst_rejects(f0, sigma, match):
    with pytest.raises(ValueError, match=match):
        gaussian_burst(np.linspace(0, 1e-6, 5), f0, 1.0, 0.5e-6, sigma)


# burst_spectrum and band_ratio_db

def test_band_ratio_of_known_burst():
    t = np.linspace(0, 10e-6, 20001)
    fundamental = gaussian_burst(t, F0, 1.0, 5e-6, 0.75e-6)
    second = gaussian_burst(t, 2 * F0, 0.01, 5e-6, 0.75e-6)
    freqs, magnitude = burst_spectrum(t, fundamental + second, 2e-9)
    assert band_ratio_db(freqs, magnitude, F0) == pytest.approx(-40, abs=0.2)

    # the harmonic ten times larger reads 20 dB higher, the bands are not swapped
    freqs, magnitude = burst_spectrum(t, fundamental + 10 * second, 2e-9)
    assert band_ratio_db(freqs, magnitude, F0) == pytest.approx(-20, abs=0.2)


def test_band_ratio_needs_both_bands():
    freqs = np.linspace(0, 3e6, 31)
    with pytest.raises(ValueError, match="does not resolve"):
        band_ratio_db(freqs, np.ones(31), F0)
    with pytest.raises(ValueError, match="second-harmonic band"):
        band_ratio_db(np.linspace(0, 10e6, 101), np.where(np.linspace(0, 10e6, 101) < 3e6, 1.0, 0.0), F0)
