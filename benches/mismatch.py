"""Mismatch record of the transmit bench, from the run folders of signoff sim --samples."""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

FIGURES = {"out_at_ready_mv": "magnitude", "ref_error_mv": "max"}


def sample_folder(runs, corner, sample):
    matches = sorted(runs.glob(f"transmit/{corner}_cload_*_sample_{sample}"))
    if len(matches) != 1:
        raise ValueError(f"{runs}: {len(matches)} folders for sample {sample} at {corner}, "
                         f"expected 1")
    return matches[0]


def collect(runs, corners, samples):
    table = {}
    for corner in corners:
        rows = []
        for sample in range(1, samples + 1):
            folder = sample_folder(runs, corner, sample)
            figures = measure.read_figures(folder / "post.log")
            missing = [name for name in FIGURES if name not in figures]
            if missing:
                raise ValueError(f"{folder}/post.log: no {', '.join(missing)}")
            rows.append([figures[name] for name in FIGURES])
        table[corner] = rows
    return table


def write_record(path, table, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "sample", *FIGURES])
        for corner, rows in table.items():
            for sample, row in enumerate(rows, start=1):
                writer.writerow([corner, sample, *(f"{value:.3f}" for value in row)])
        for corner, rows in table.items():
            columns = list(zip(*rows))
            summary = [measure.sample_statistics(column, worst)
                       for column, worst in zip(columns, FIGURES.values())]
            for statistic in ("mean", "sigma", "worst"):
                writer.writerow([corner, statistic,
                                 *(f"{result[statistic]:.3f}" for result in summary)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="the spec folder of the signoff sim run")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    try:
        table = collect(arguments.runs, corners, arguments.samples)
        netlist = measure.netlist_views(arguments.runs.parent / "netlists")
        generator = (f"written by benches/mismatch.py (make mismatch) from signoff sim "
                     f"signoff/sievra.toml transmit, {arguments.samples} mismatch samples at "
                     f"{' and '.join(corners)}, 1 kohm and 20 pF, {netlist}")
        write_record(arguments.out, table, generator)
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
