import numpy as np

from .checks import as_number, as_trace
from .waveform import signed_excursion

PHASES = ("asleep", "wake_edge", "clamp", "release", "sleep_entry")


def crossing_times(t, v, level, rising):
    """Times where v passes level upwards (rising) or downwards, interpolated."""
    t, v = as_trace(t, v)
    level = as_number(level, "level")
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sleep_entry_edges(t, bias_en, clamp, level, t_en_fall):
    """Times at which the clamp closes, BIAS_EN falls and the clamp opens after t_en_fall.

    The clamp must close before BIAS_EN falls and open only after it, each
    being the first such crossing after the one before.
    """
    t, bias_en = as_trace(t, bias_en, "bias_en")
    clamp = as_trace(t, clamp, "clamp")[1]
    level = as_number(level, "level")
    t_en_fall = as_number(t_en_fall, "t_en_fall")

    def first(times, after, what):
        times = times[times > after]
        if not times.size:
            raise ValueError(f"{what} after {after:.9g} s")
        return float(times[0])

    close = first(crossing_times(t, clamp, level, True), t_en_fall, "the clamp never closes")
    bias_falls = crossing_times(t, bias_en, level, False)
    if np.any((bias_falls > t_en_fall) & (bias_falls <= close)):
        raise ValueError("BIAS_EN falls before the clamp closes")
    bias_off = first(bias_falls, close, "BIAS_EN never falls")
    opening = first(crossing_times(t, clamp, level, False), close, "the clamp never opens")
    if opening < bias_off:
        raise ValueError("the clamp opens before BIAS_EN falls")
    return close, bias_off, opening


def wake_phases(t, bias_en, clamp, level, t_ready, t_en_fall,
                wake_span=200e-9, sleep_span=1e-6):
    """Windows of each phase of a wake and of the sleep entry after it, keyed as in PHASES.

    The phases before READY tile the record from its start to t_ready.
    Asleep runs to the BIAS_EN rise, wake_edge is the wake_span after it,
    release the stretch from the last CLAMP fall to t_ready, and clamp the
    rest. BIAS_EN must stay high from its rise to READY, which an EN-low
    pulse that restarts the clamp count does not change. Sleep entry runs
    from the clamp closing after t_en_fall to sleep_span after it opens.
    """
    t, bias_en = as_trace(t, bias_en, "bias_en")
    clamp = as_trace(t, clamp, "clamp")[1]
    level = as_number(level, "level")
    t_ready = as_number(t_ready, "t_ready")
    t_en_fall = as_number(t_en_fall, "t_en_fall")
    wake_span = as_number(wake_span, "wake_span", positive=True)
    sleep_span = as_number(sleep_span, "sleep_span", positive=True)
    if not t[0] < t_ready <= t[-1]:
        raise ValueError(f"t_ready {t_ready:.9g} lies outside the record "
                         f"({t[0]:.9g} to {t[-1]:.9g})")
    if not t_ready < t_en_fall <= t[-1]:
        raise ValueError(f"t_en_fall {t_en_fall:.9g} must follow t_ready {t_ready:.9g} "
                         f"within the record")
    if bias_en[0] > level:
        raise ValueError("BIAS_EN is high at the start of the record")

    # edges before ready
    bias_rises = crossing_times(t, bias_en, level, True)
    bias_rises = bias_rises[bias_rises < t_ready]
    bias_falls = crossing_times(t, bias_en, level, False)
    clamp_falls = crossing_times(t, clamp, level, False)
    clamp_falls = clamp_falls[clamp_falls < t_ready]
    if not bias_rises.size:
        raise ValueError("BIAS_EN never rises before READY")
    if np.any((bias_falls > bias_rises[0]) & (bias_falls < t_ready)):
        raise ValueError("BIAS_EN falls between its rise and READY")
    if not clamp_falls.size:
        raise ValueError("CLAMP never falls before READY")
    wake = bias_rises[0]
    release = clamp_falls[-1]

    # sleep entry, then the pieces before ready
    close, _, opening = sleep_entry_edges(t, bias_en, clamp, level, t_en_fall)
    if opening + sleep_span > t[-1]:
        raise ValueError(f"the record ends {(t[-1] - opening) * 1e6:.3g} us after the clamp "
                         f"opens, short of {sleep_span * 1e6:.3g} us")
    windows = {
        "asleep": [(t[0], wake)],
        "wake_edge": [(wake, min(wake + wake_span, release))],
        "clamp": [(wake + wake_span, release)] if wake + wake_span < release else [],
        "release": [(release, t_ready)] if release < t_ready else [],
        "sleep_entry": [(close, opening + sleep_span)],
    }
    empty = [phase for phase in PHASES if not windows[phase]]
    if empty:
        raise ValueError(f"no {' or '.join(empty)} phase")
    return windows


def sleep_entry_figures(t, output, close, opening, asleep_end,
                        settle=100e-9, span=1e-6, average=100e-9):
    """What the sleep entry does to OUT - VREF, as (hold, left).

    hold is the largest |output| while the clamp holds OUT, from settle after
    it closes until it opens. left is the level that the sleep entry leaves,
    averaged over the last `average` of span after the clamp opens, less the
    asleep level averaged over the same length before asleep_end, so that the
    follower's leakage through the load, present before the wake as well,
    does not count.
    """
    t, output = as_trace(t, output, "output")
    close = as_number(close, "close")
    opening = as_number(opening, "opening")
    asleep_end = as_number(asleep_end, "asleep_end")
    settle = as_number(settle, "settle", positive=True)
    span = as_number(span, "span", positive=True)
    average = as_number(average, "average", positive=True)
    if not close + settle < opening:
        raise ValueError(f"the clamp opens {(opening - close) * 1e9:.3g} ns after it closes, "
                         f"within the {settle * 1e9:.3g} ns given for it to settle")
    if opening + span > t[-1]:
        raise ValueError("the record ends before span after the clamp opens")
    if asleep_end - average < t[0]:
        raise ValueError("the asleep stretch is shorter than the average")

    def mean(start, stop):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 2:
            raise ValueError(f"fewer than 2 samples from {start:.9g} to {stop:.9g} s")
        return float(output[inside].mean())

    held = (t >= close + settle) & (t < opening)
    if not held.any():
        raise ValueError("no sample while the clamp holds OUT")
    hold = float(np.abs(output[held]).max())
    left = mean(opening + span - average, opening + span) - mean(asleep_end - average, asleep_end)
    return hold, left


def release_kick(t, output, release, ready):
    """How far OUT - VREF moves once the clamp opens, as a magnitude.

    The value of largest magnitude from release to ready, less the value at
    ready, so that the offset that the loop settles to does not count.
    """
    t, output = as_trace(t, output, "output")
    release = as_number(release, "release")
    ready = as_number(ready, "ready")
    if not t[0] <= release < ready <= t[-1]:
        raise ValueError(f"the release at {release:.9g} s must come before READY at "
                         f"{ready:.9g} s, both within the record ({t[0]:.9g} to {t[-1]:.9g})")
    extreme = signed_excursion(t, output, 0.0, [(release, ready)])
    return abs(extreme - float(np.interp(ready, t, output)))
