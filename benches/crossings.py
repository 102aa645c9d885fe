"""Each block's shortest bench at the crossings of the specification's ranges."""

import argparse
import csv
import pathlib
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

CONFIG = "benches/crossings.toml"
LIMITS = pathlib.Path("signoff/sievra.limits.toml")
OWN_ROWS = pathlib.Path("signoff/sievra.toml")
RUNS = pathlib.Path("build/crossings")

# startup for sievra_bias, gm for sievra_gm, quiescent for both in the driver,
# loop and hd2 for sievra_core, transmit for sievra_clamp and sievra_levelshift,
# por for sievra_por
CROSSINGS = ("ss_cold", "ff_hot_lowsupply", "ss_cold_rclow", "ff_hot_rchigh")
BENCHES = ("startup", "gm", "quiescent", "loop", "hd2", "transmit", "por")
POST = ("startup", "hd2", "transmit", "por")

# the DAC at 0 V while the driver sleeps, at the specification's own corners
DAC_AT_GROUND = ("tt", "ss_cold", "ss_hot", "ff_hot")
DAC_AT_GROUND_AT = "dac_asleep_cm=0"


def planned_runs():
    runs = [(f"{corner}:{bench}", corner, bench, None)
            for corner in CROSSINGS for bench in BENCHES]
    runs += [(f"{corner}:transmit:dac_at_ground", corner, "transmit", DAC_AT_GROUND_AT)
             for corner in DAC_AT_GROUND]
    return runs


def row_limits(*paths):
    """Limits of the rows that bind at every corner, keyed by their figure: the
    locked rows and the configuration's own, unless other files are given."""
    limits = {}
    for path in paths or (LIMITS, OWN_ROWS):
        add_row_limits(limits, pathlib.Path(path))
    return limits


def add_row_limits(limits, path):
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: no rows to read ({error})") from None
    for row in rows:
        if row.get("stretch") or "corners" in row or "samples" in row:
            continue
        if "min" in row and "max" in row:
            text = f"{row['min']:g} to {row['max']:g}"
        elif "max" in row:
            text = f"at most {row['max']:g}"
        elif "min" in row:
            text = f"at least {row['min']:g}"
        else:
            raise ValueError(f"{path}: row {row.get('name')} has no limit")
        if row.get("unit"):
            text += f" {row['unit']}"
        limits.setdefault(row["figure"], []).append((row["name"], text))


def collect(spec_folder, label, bench, limits):
    """Rows of the record for every run of one bench, and the netlists that they used."""
    folders = sorted(path for path in (spec_folder / bench).glob("*") if path.is_dir())
    if not folders:
        raise ValueError(f"{spec_folder / bench}: no runs")
    rows = []
    for folder in folders:
        logs = [folder / "run.log"] + ([folder / "post.log"] if bench in POST else [])
        figures = measure.read_figures(*logs)
        if not figures:
            raise ValueError(f"{folder}: no figures")
        load = measure.run_load(folder)
        for name, value in figures.items():
            matched = limits.get(f"{bench}.{name}", [])
            rows.append([label, bench, load, name, f"{value:.6g}",
                         " ".join(row for row, _ in matched),
                         " ".join(text for _, text in matched)])
    return rows


def simulate(corner, bench, at, jobs, folder):
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--out", str(folder)]
    if at:
        command += ["--at", at]

    # a missed row makes signoff exit 1, which is what a crossing may show
    with open(folder.with_suffix(".log"), "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)


def write_record(path, rows, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["crossing", "bench", "load", "figure", "value", "row", "limit"])
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="runs to make, as CORNER:BENCH[:dac_at_ground], "
                                       "with commas between them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--collect-only", action="store_true",
                        help="read the runs already in build/crossings")
    arguments = parser.parse_args()

    runs = planned_runs()
    if arguments.only:
        wanted = arguments.only.split(",")
        unknown = sorted(set(wanted) - {name for name, *_ in runs})
        if unknown:
            raise SystemExit(f"error: no run named {', '.join(unknown)}")
        runs = [run for run in runs if run[0] in wanted]

    limits = row_limits()
    rows, failures, netlists = [], [], []
    for name, corner, bench, at in runs:
        label = corner if at is None else f"{corner} {at}"
        folder = RUNS / name.replace(":", "_")
        if not arguments.collect_only:
            simulate(corner, bench, at, arguments.jobs, folder)
        try:
            rows += collect(folder / "spec", label, bench, limits)
            netlists.append(folder / "netlists")
        except ValueError as error:
            failures.append(f"{name}: {error}")
            rows.append([label, bench, "", "error", "", "", str(error)])

    try:
        views = measure.netlist_views(*netlists)
    except ValueError as error:
        failures.append(str(error))
        views = "no netlist"
    generator = f"written by benches/crossings.py (make crossings) from signoff sim {CONFIG}, {views}"
    write_record(arguments.out, rows, generator)
    print(f"wrote {arguments.out}")
    if failures:
        raise SystemExit("error: runs without figures:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    main()
