import numbers

import numpy as np

from .checks import as_number, as_trace, as_vector, uniform_grid

SAMPLES_PER_CYCLE = 128


def resample(t, v, step):
    """Interpolate v linearly onto a uniform grid from t[0] with the given step.

    Returns the grid and the values on it.
    """
    t, v = as_trace(t, v)
    step = as_number(step, "step", positive=True)
    grid = uniform_grid(t, step)
    return grid, np.interp(grid, t, v)


def sine_amplitude(t, v, f, cycles):
    """Amplitude of the sinusoid at f, fitted over the last whole cycles of the record."""
    t, v = as_trace(t, v)
    f = as_number(f, "f", positive=True)
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, numbers.Integral) \
            or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    span = cycles / f
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"the record holds {(t[-1] - t[0]) * f:.3g} cycles of "
                         f"{f:.6g} Hz, fewer than the {cycles} requested")

    count = int(cycles) * SAMPLES_PER_CYCLE
    grid = t[-1] - span + span / count * np.arange(1, count + 1)
    phase = 2 * np.pi * f * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    fit = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)[0]
    return float(np.hypot(fit[0], fit[1]))


def settling_time(t, v, start, final, tol):
    """Time from start until v enters final +/- tol and stays there to the end."""
    t, v = as_trace(t, v)
    start = as_number(start, "start")
    final = as_number(final, "final")
    tol = as_number(tol, "tol", positive=True)
    if not t[0] <= start <= t[-1]:
        raise ValueError(f"start {start:.9g} lies outside the record "
                         f"({t[0]:.9g} to {t[-1]:.9g})")
    if abs(v[-1] - final) > tol:
        raise ValueError(f"v never settles: the last sample {v[-1]:.6g} lies outside "
                         f"{final:.6g} +/- {tol:.3g}")

    # the record from start, with the value at start interpolated
    later = t > start
    times = np.concatenate([[start], t[later]])
    values = np.concatenate([[np.interp(start, t, v)], v[later]])

    outside = np.flatnonzero(np.abs(values - final) > tol)
    if not outside.size:
        return 0.0
    i = outside[-1]
    edge = final + tol if values[i] > final else final - tol
    fraction = (edge - values[i]) / (values[i + 1] - values[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]) - start)


def max_excursion(t, v, ref, windows):
    """Largest |v - ref| over the given (t0, t1) windows.

    The ref can be a number or an array on the time base of v. Values at the
    window edges are interpolated.
    """
    return abs(_extreme(t, v, ref, windows, need_sample=True))


def signed_excursion(t, v, ref, windows):
    """The v - ref of largest magnitude over the given (t0, t1) windows, with its sign.

    Like max_excursion, but a window may be shorter than the time step, in
    which case its interpolated edges alone count.
    """
    return _extreme(t, v, ref, windows, need_sample=False)


def _extreme(t, v, ref, windows, need_sample):
    t, v = as_trace(t, v)
    if np.ndim(ref) == 0:
        error = v - as_number(ref, "ref")
    else:
        error = v - as_trace(t, ref, "ref")[1]
    windows = list(windows)
    if not windows:
        raise ValueError("no windows given")

    extreme = 0.0
    for number, window in enumerate(windows):
        try:
            t0, t1 = window
        except (TypeError, ValueError):
            raise ValueError(f"window {number} is not a (t0, t1) pair: {window!r}") from None
        t0 = as_number(t0, f"window {number} t0")
        t1 = as_number(t1, f"window {number} t1")
        if t1 <= t0:
            raise ValueError(f"window {number} ends before it starts ({t0:.9g} to {t1:.9g})")
        if t0 < t[0] or t1 > t[-1]:
            raise ValueError(f"window {number} ({t0:.9g} to {t1:.9g}) lies outside the "
                             f"record ({t[0]:.9g} to {t[-1]:.9g})")
        inside = (t >= t0) & (t <= t1)
        if need_sample and not inside.any():
            raise ValueError(f"window {number} ({t0:.9g} to {t1:.9g}) holds no sample")
        values = np.concatenate([error[inside], np.interp([t0, t1], t, error)])
        candidate = values[np.argmax(np.abs(values))]
        if abs(candidate) > abs(extreme):
            extreme = float(candidate)
    return extreme


def gaussian_burst(t, f0, amplitude, center, sigma):
    """A exp(-(t - center)^2 / (2 sigma^2)) sin(2 pi f0 (t - center))."""
    t = as_vector(t, "t", min_size=1)
    f0 = as_number(f0, "f0", positive=True)
    amplitude = as_number(amplitude, "amplitude")
    center = as_number(center, "center")
    sigma = as_number(sigma, "sigma", positive=True)
    offset = t - center
    return amplitude * np.exp(-offset ** 2 / (2 * sigma ** 2)) * np.sin(2 * np.pi * f0 * offset)
