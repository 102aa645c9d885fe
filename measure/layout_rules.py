"""Kit rules that the kit's KLayout deck leaves out, run on a drawn layout.

layout/hvi_rules.drc holds them: where hvi (75/20) may lie against diffusion
and taps (hvdifftap.21 to .23 of the SKY130 periphery rules). The sign-off's
drc check runs sky130A_mr.drc, which has no such rule.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.lyrdb import read_report

RULES = ("hvdifftap.21", "hvdifftap.22", "hvdifftap.23")
SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "hvi_rules.drc"
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
POINT = re.compile(f"({NUMBER}),({NUMBER})")
SHOWN = 3  # places printed for each broken rule


def centre(value):
    """Middle of the points in a marker's value: a polygon, box, edge or edge pair."""
    kind, _, shape = value.partition(":")
    if kind.strip() not in ("polygon", "box", "edge", "edge-pair"):
        raise ValueError(f"unparsed marker {value!r}")
    points = [(float(x), float(y)) for x, y in POINT.findall(shape)]
    if not points:
        raise ValueError(f"marker without points: {value!r}")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def markers(lyrdb, top):
    """The places where each rule is broken, by rule, from the script's report database."""
    ran, items = read_report(lyrdb, top, "report database")
    missing = [rule for rule in RULES if rule not in ran]
    if missing:
        raise ValueError(f"{lyrdb}: {', '.join(missing)} did not run")
    found = {rule: [] for rule in RULES}
    for item in items:
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in found:
            raise ValueError(f"{lyrdb}: marker of unknown rule {rule!r}")
        value = item.findtext("values/value")
        if value is None:
            raise ValueError(f"{lyrdb}: a {rule} marker has no shape")
        found[rule].append(centre(value))
    return found


def run_rules(gds, report, top, klayout="klayout"):
    """Run layout/hvi_rules.drc on the top cell of gds; returns markers() of its report."""
    gds, report = Path(gds).resolve(), Path(report).resolve()
    if not gds.is_file():
        raise ValueError(f"{gds}: no layout")
    program = shutil.which(klayout)
    if program is None:
        raise ValueError(f"{klayout} is not installed")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    done = subprocess.run(
        [program, "-b", "-r", str(SCRIPT), "-rd", f"input={gds}", "-rd", f"report={report}",
         "-rd", f"top_cell={top}"],
        capture_output=True, text=True)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[0]
        raise ValueError(f"KLayout failed on {gds} (exit {done.returncode}): {last}")
    return markers(report, top)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Kit rules that the kit's KLayout deck leaves out (hvi against diffusion).")
    parser.add_argument("gds", help="the drawn layout")
    parser.add_argument("--top", default="sievra_core", help="its top cell")
    parser.add_argument("--report", default="build/layout_rules/report.lyrdb",
                        help="where KLayout writes its markers")
    args = parser.parse_args(argv)
    try:
        found = run_rules(args.gds, args.report, args.top)
    except ValueError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    broken = 0
    for rule, places in found.items():
        if not places:
            print(f"layout_rules: {rule} = 0")
            continue
        broken += len(places)
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        print(f"layout_rules: {rule} broken {len(places)} times, at {shown}{more}")
    if broken:
        print(f"layout_rules: {args.top} FAILS with {broken} markers (report {args.report})")
        return 1
    print(f"layout_rules: {args.top} passes {len(RULES)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
