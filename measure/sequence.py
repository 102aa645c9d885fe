import numpy as np

from .checks import as_number, as_trace

PHASES = ("asleep", "wake_edge", "clamp", "asleep_again", "release", "sleep_entry")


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


def wake_phases(t, bias_en, clamp, level, t_ready, t_en_fall,
                wake_span=200e-9, sleep_span=1e-6):
    """Windows of each phase of a wake-up, keyed as in PHASES.

    The phases tile the record from its start to t_ready. Asleep runs to the
    first BIAS_EN rise, and asleep_again is every later stretch with BIAS_EN
    low, as when a runt EN pulse puts the driver back to sleep. Wake_edge is
    the first wake_span after each BIAS_EN rise, release the stretch from the
    last CLAMP fall to t_ready, and clamp the rest. Sleep entry is the
    sleep_span after t_en_fall. Every phase but asleep_again must occur.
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
    if not t_ready < t_en_fall <= t[-1] - sleep_span:
        raise ValueError(f"t_en_fall {t_en_fall:.9g} must follow t_ready {t_ready:.9g} "
                         f"and leave {sleep_span:.3g} of record after it")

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
    if not clamp_falls.size:
        raise ValueError("CLAMP never falls before READY")
    release_start = clamp_falls[-1]
    if np.any((bias_falls > release_start) & (bias_falls < t_ready)) \
            or np.interp(release_start, t, bias_en) <= level:
        raise ValueError("BIAS_EN is not high from the last CLAMP fall to READY")

    # pieces between edges, named at their midpoints
    cuts = np.concatenate([[t[0], t_ready, release_start], bias_rises, bias_falls,
                           crossing_times(t, clamp, level, True), clamp_falls,
                           bias_rises + wake_span])
    cuts = np.unique(cuts[(cuts >= t[0]) & (cuts <= t_ready)])
    windows = {phase: [] for phase in PHASES}
    for start, end in zip(cuts[:-1], cuts[1:]):
        middle = (start + end) / 2
        earlier = bias_rises[bias_rises <= middle]
        if np.interp(middle, t, bias_en) <= level:
            phase = "asleep_again" if earlier.size else "asleep"
        elif middle >= release_start:
            phase = "release"
        elif earlier.size and middle < earlier[-1] + wake_span:
            phase = "wake_edge"
        else:
            phase = "clamp"
        if windows[phase] and windows[phase][-1][1] == start:
            windows[phase][-1] = (windows[phase][-1][0], end)
        else:
            windows[phase].append((start, end))
    windows["sleep_entry"] = [(t_en_fall, t_en_fall + sleep_span)]

    empty = [phase for phase in PHASES if not windows[phase] and phase != "asleep_again"]
    if empty:
        raise ValueError(f"no {' or '.join(empty)} phase before READY")
    return windows
