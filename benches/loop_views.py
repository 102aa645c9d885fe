"""Loop margins of the schematic and the extracted core side by side, from two signoff sim runs."""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

FIGURES = ("phase_margin_deg", "phase_margin_min_deg", "phase_margin_min_out_v", "crossover_mhz")
COMPARED = ("phase_margin_deg", "phase_margin_min_deg")


def view_figures(spec_folder):
    """Figures of every loop run in one signoff sim run, keyed by corner and load."""
    return {(corner, load): figures
            for corner, load, figures in measure.bench_runs(spec_folder, "loop", "run.log", FIGURES)}


def compare(schematic, extracted):
    """Rows of both views at each corner and load, with extracted minus schematic."""
    if schematic.keys() != extracted.keys():
        only = sorted(set(schematic) ^ set(extracted))
        raise ValueError(f"the two runs differ in their corners and loads: {only}")
    rows = []
    for key in sorted(schematic):
        row = list(key)
        for name in FIGURES:
            row += [schematic[key][name], extracted[key][name]]
        row += [extracted[key][name] - schematic[key][name] for name in COMPARED]
        rows.append(row)
    return rows


def write_record(path, rows, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        writer = csv.writer(handle, lineterminator="\n")
        header = ["corner", "load"]
        for name in FIGURES:
            header += [f"{name}_schematic", f"{name}_extracted"]
        header += [f"{name}_difference" for name in COMPARED]
        writer.writerow(header)
        for row in rows:
            writer.writerow(row[:2] + [f"{value:.3f}" for value in row[2:]])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=pathlib.Path, help="signoff sim --out folder of the schematic run")
    parser.add_argument("extracted", type=pathlib.Path, help="signoff sim --out folder of the extracted run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    try:
        rows = compare(view_figures(arguments.schematic / "spec"), view_figures(arguments.extracted / "spec"))
        views = [measure.netlist_views(folder / "netlists")
                 for folder in (arguments.schematic, arguments.extracted)]
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    generator = (f"written by benches/loop_views.py (make loop-views) from signoff sim "
                 f"signoff/sievra.toml loop, once with {views[0]} and once with {views[1]}")
    write_record(arguments.out, rows, generator)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
