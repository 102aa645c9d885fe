import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_figures(*paths, required=()):
    """Figures printed as 'name = number' lines in the given logs.

    A name printed more than once keeps its last value, as a bench that loops
    prints its trial measures before the final ones. Every name in required
    must be among them.
    """
    figures = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text(errors="replace")
        except FileNotFoundError:
            raise ValueError(f"{path}: no such log") from None
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise ValueError(f"{path}: {match.group(1)} is {value}")
                figures[match.group(1)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"{', '.join(map(str, paths))}: no {', '.join(missing)}")
    return figures


def sample_statistics(values, worst):
    """Mean, sample standard deviation and worst value of a list of figures.

    worst is "max" for the largest value, or "magnitude" for the value of
    largest magnitude with its sign.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"needs at least 2 values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or inf")
    if worst == "max":
        extreme = values.max()
    elif worst == "magnitude":
        extreme = values[np.argmax(np.abs(values))]
    else:
        raise ValueError(f"worst must be 'max' or 'magnitude', got {worst!r}")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "worst": float(extreme)}


def excess_over_offset(at_ready, ref_error):
    """How far ref_error goes beyond the offset at READY: ref_error - |at_ready|,
    a sample each (or one sample's two numbers)."""
    return np.asarray(ref_error, dtype=float) - np.abs(np.asarray(at_ready, dtype=float))


def hold_at_sigmas(at_ready, ref_error, sigmas):
    """The hold over mismatch: |mean| + sigmas x sigma of the offset at READY, plus the
    largest excess of ref_error over |offset at READY| in any one sample.

    at_ready and ref_error hold one value a sample, in the same order and unit.
    """
    at_ready = np.asarray(at_ready, dtype=float)
    ref_error = np.asarray(ref_error, dtype=float)
    if at_ready.ndim != 1 or at_ready.shape != ref_error.shape:
        raise ValueError(f"needs one ref_error a sample, got {at_ready.shape} and {ref_error.shape}")
    if at_ready.size < 2:
        raise ValueError(f"needs at least 2 samples, got {at_ready.size}")
    if not (np.all(np.isfinite(at_ready)) and np.all(np.isfinite(ref_error))):
        raise ValueError("values hold NaN or inf")
    sigmas = float(sigmas)
    if not sigmas > 0:
        raise ValueError(f"sigmas must be positive, got {sigmas}")
    mean = float(at_ready.mean())
    sigma = float(at_ready.std(ddof=1))
    excess = float(excess_over_offset(at_ready, ref_error).max())
    return {"mean": mean, "sigma": sigma, "excess": excess,
            "hold": abs(mean) + sigmas * sigma + excess}


def netlist_views(*folders):
    """Which cells signoff runs simulated extracted and which as schematics,
    from the netlists folders that they wrote, as text for a record's first line."""
    extracted, schematic = set(), set()
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise ValueError(f"{folder}: no netlists folder")
        names = [path.name.removesuffix(".spice") for path in folder.glob("*.spice")]
        if not names:
            raise ValueError(f"{folder}: no netlists")
        schematic |= {name.removesuffix(".schematic") for name in names if name.endswith(".schematic")}
        extracted |= {name for name in names if not name.endswith(".schematic")}
    if not extracted and not schematic:
        raise ValueError("no netlists folder given")
    parts = []
    if extracted:
        parts.append(" ".join(sorted(extracted)) + " as extracted from the layout")
    if schematic:
        parts.append(" ".join(sorted(schematic)) + " as schematics")
    return ", ".join(parts)


def run_load(folder):
    """Load of one run, from the parameters that signoff wrote into its deck."""
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such deck") from None
    values = {}
    for name in ("rload", "cload"):
        found = re.findall(rf"^\.param {name}=(\S+)$", text, re.MULTILINE)
        if found:
            values[name] = found[-1]

    # a block bench such as gm drives no element at all
    if not values:
        return "no load"
    for name in ("rload", "cload"):
        if name not in values:
            raise ValueError(f"{path}: no {name} parameter")
    return f"rload={values['rload']} cload={values['cload']}"


def bench_runs(spec_folder, bench, log, names):
    """Figures of every corner-and-load run of one bench in the spec folder of a
    signoff sim run, as (corner, load, figures), each run holding every one of names."""
    folders = sorted(path for path in (Path(spec_folder) / bench).glob("*") if path.is_dir())
    if not folders:
        raise ValueError(f"{spec_folder}: no {bench} runs")
    runs = []
    for folder in folders:
        corner, separator, _ = folder.name.partition("_cload_")
        if not separator:
            raise ValueError(f"{folder}: not a corner and load folder")
        figures = read_figures(folder / log, required=names)
        runs.append((corner, run_load(folder), figures))
    return runs
