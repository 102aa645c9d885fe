"""Record of the inverted-burst bench at every corner and load, from one signoff sim run."""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

FIGURES = ("hd2_straight_dbc", "hd2_inverted_dbc", "pair_hd2_dbc", "pair_sum_residual_db",
           "ref_error_mv", "wake_us")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def collect(runs):
    """Figures of every run of the inverted bench, as rows of corner, load and FIGURES."""
    rows = []
    for corner, load, figures in measure.bench_runs(runs, "inverted", "post.log", FIGURES):
        if corner not in CORNERS:
            raise ValueError(f"{runs}: a run at {corner}, which is no corner of the record")
        rows.append([corner, load, *(figures[name] for name in FIGURES)])
    rows.sort(key=lambda row: (CORNERS.index(row[0]), row[1]))
    return rows


def write_record(path, rows, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "load", *FIGURES])
        for row in rows:
            writer.writerow([*row[:2], *(f"{value:.3f}" for value in row[2:])])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="signoff sim --out folder of the run")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    try:
        rows = collect(arguments.run / "spec")
        netlist = measure.netlist_views(arguments.run / "netlists")
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    generator = (f"written by benches/inverted_record.py (make inverted) from signoff sim "
                 f"signoff/sievra.toml inverted at every corner and load, {netlist}")
    write_record(arguments.out, rows, generator)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
