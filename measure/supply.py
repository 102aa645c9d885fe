import numpy as np

from .checks import as_number, as_trace
from .sequence import crossing_times

# below this VDD no CMOS level is defined, so POR_N is not judged there
VALID_VDD = 0.6


def released(t, vdd, por_n, valid=VALID_VDD):
    """Samples at which POR_N is above half of VDD, with VDD at least valid."""
    t, vdd = as_trace(t, vdd, "vdd")
    por_n = as_trace(t, por_n, "por_n")[1]
    valid = as_number(valid, "valid", positive=True)
    return (vdd >= valid) & (por_n > vdd / 2)


def release_edges(t, vdd, por_n, valid=VALID_VDD):
    """Indices of the first sample of every release and of every new assertion."""
    state = released(t, vdd, por_n, valid).astype(int)
    change = np.diff(state)
    return np.flatnonzero(change > 0) + 1, np.flatnonzero(change < 0) + 1


def power_up(t, vdd, vddh, por_n, valid=VALID_VDD):
    """Releases of one power-up and both rails at the first one.

    A record in which POR_N is never released is refused, because its rail
    levels at release would not exist.
    """
    rises, _ = release_edges(t, vdd, por_n, valid)
    vddh = as_trace(t, vddh, "vddh")[1]
    if not rises.size:
        raise ValueError("POR_N is never released")
    first = rises[0]
    return {"releases": int(rises.size), "vdd": float(vdd[first]), "vddh": float(vddh[first])}


def power_down(t, rail, vdd, por_n, valid=VALID_VDD):
    """The level of a falling rail at the first assertion after a release."""
    rises, falls = release_edges(t, vdd, por_n, valid)
    rail = as_trace(t, rail, "rail")[1]
    if not rises.size:
        raise ValueError("POR_N is never released")
    later = falls[falls > rises[0]]
    if not later.size:
        raise ValueError("POR_N is not asserted again while the rail falls")
    return float(rail[later[0]])


def rising_edges(t, signal, level, start, stop):
    """Rising crossings of level within (start, stop]."""
    times = crossing_times(t, signal, level, True)
    return times[(times > start) & (times <= stop)]


def violations(bias_en, clamp, ready, level):
    """Samples at which READY is high while BIAS_EN is low or CLAMP is high."""
    bias_en, clamp, ready = (np.asarray(trace, dtype=float) for trace in (bias_en, clamp, ready))
    if not bias_en.shape == clamp.shape == ready.shape:
        raise ValueError("bias_en, clamp and ready differ in length")
    level = np.broadcast_to(np.asarray(level, dtype=float), ready.shape)
    return int(np.count_nonzero((ready > level) & ((bias_en <= level) | (clamp > level))))
