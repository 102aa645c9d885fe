"""Mismatch record of the transmit bench, from the run folders of signoff sim --samples."""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

FIGURES = {"out_at_ready_mv": "magnitude", "ref_error_mv": "max"}
COLUMNS = {**FIGURES, "excess_mv": "max"}
HOLD_SIGMAS = 4.5
HOLD_LIMIT_MV = 50.0


def sample_folder(runs, corner, sample):
    matches = sorted(runs.glob(f"transmit/{corner}_cload_*_sample_{sample}"))
    if len(matches) != 1:
        raise ValueError(f"{runs}: {len(matches)} folders for sample {sample} at {corner}, "
                         f"expected 1")
    return matches[0]


def collect(runs_folders, corners, samples):
    """Figures of every sample, keyed by corner and load. Each runs folder holds
    one load, and no corner and load may come from two folders."""
    table = {}
    for runs in runs_folders:
        for corner in corners:
            rows, loads = [], set()
            for sample in range(1, samples + 1):
                folder = sample_folder(runs, corner, sample)
                loads.add(measure.run_load(folder))
                figures = measure.read_figures(folder / "post.log", required=FIGURES)
                at_ready, ref_error = (figures[name] for name in FIGURES)
                rows.append([at_ready, ref_error, float(measure.excess_over_offset(at_ready, ref_error))])
            if len(loads) != 1:
                raise ValueError(f"{runs}: samples at {corner} ran at {len(loads)} loads "
                                 f"({'; '.join(sorted(loads))})")
            key = (corner, loads.pop())
            if key in table:
                raise ValueError(f"{runs}: {key[0]} at {key[1]} is also in another runs folder")
            table[key] = rows
    return table


def load_columns(load):
    """rload and cload of a run_load text such as 'rload=1000.0 cload=20p'."""
    values = dict(part.split("=") for part in load.split())
    return [values["rload"], values["cload"]]


def hold_summary(table):
    return {key: measure.hold_at_sigmas([row[0] for row in rows], [row[1] for row in rows],
                                        HOLD_SIGMAS)
            for key, rows in table.items()}


def write_record(path, table, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "rload", "cload", "sample", *COLUMNS])
        for (corner, load), rows in table.items():
            for sample, row in enumerate(rows, start=1):
                writer.writerow([corner, *load_columns(load), sample,
                                 *(f"{value:.3f}" for value in row)])
        for (corner, load), rows in table.items():
            summary = [measure.sample_statistics(column, worst)
                       for column, worst in zip(zip(*rows), COLUMNS.values())]
            for statistic in ("mean", "sigma", "worst"):
                writer.writerow([corner, *load_columns(load), statistic,
                                 *(f"{result[statistic]:.3f}" for result in summary)])


def report(table):
    lines = []
    for (corner, load), hold in hold_summary(table).items():
        verdict = "within" if hold["hold"] <= HOLD_LIMIT_MV else "over"
        lines.append(f"{corner} {load}: out_at_ready_mv mean {hold['mean']:.3f} sigma "
                     f"{hold['sigma']:.3f}, largest excess of ref_error {hold['excess']:.3f}, "
                     f"hold at {HOLD_SIGMAS:g} sigma {hold['hold']:.3f} mV, {verdict} "
                     f"{HOLD_LIMIT_MV:g} mV")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, nargs="+",
                        help="the spec folder of each signoff sim run, one load each")
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    try:
        table = collect(arguments.runs, corners, arguments.samples)
        netlist = measure.netlist_views(*(runs.parent / "netlists" for runs in arguments.runs))
        loads = " and ".join(sorted({load for _, load in table}))
        generator = (f"written by benches/mismatch.py (make mismatch) from signoff sim "
                     f"signoff/sievra.toml transmit, {arguments.samples} mismatch samples at "
                     f"{' and '.join(corners)}, {loads}, {netlist}")
        write_record(arguments.out, table, generator)
        lines = report(table)
    except ValueError as error:
        raise SystemExit(f"error: {error}")
    print("\n".join(lines))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
