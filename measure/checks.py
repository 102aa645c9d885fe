import numpy as np


def as_vector(values, name, min_size=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_size:
        raise ValueError(f"{name} holds {array.size} points, needs at least {min_size}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds NaN or inf at index {bad[0]}")
    return array


def as_axis(values, name):
    array = as_vector(values, name)
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        i = bad[0]
        raise ValueError(
            f"{name} is not strictly increasing at index {i + 1} "
            f"({array[i]:.9g} then {array[i + 1]:.9g})")
    return array


def as_trace(t, v, name="v", axis="t"):
    t = as_axis(t, axis)
    v = as_vector(v, name)
    if v.size != t.size:
        raise ValueError(f"{name} has {v.size} points but {axis} has {t.size}")
    return t, v


def as_number(value, name, positive=False):
    if isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number:.9g}")
    return number


def uniform_grid(t, step, max_points=1 << 25):
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError(
            f"step {step:.9g} is longer than the record ({t[-1] - t[0]:.9g})")
    if count > max_points:
        raise ValueError(
            f"step {step:.9g} gives {count} points over the record, more than {max_points}")
    return t[0] + step * np.arange(count)
