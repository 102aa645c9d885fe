import argparse
import math
import re
import sys
from pathlib import Path

from measure.lyrdb import read_report

TOP = "sievra_sequencer"
STAGE = Path("sky130hd") / "sequencer" / "base"
CORNERS = ("slow", "fast")

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DETAIL = re.compile(r"^\s+(?:\w[\w ]*:|bbox = )")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise ValueError(f"{path}: no {what}") from None


def route_violations(report, log):
    """Violations left by detailed routing, from its DRC report.

    The router leaves the report empty when it ends clean, so its log must
    also say that routing completed, and its last count must agree.
    """
    text = read_text(report, "detailed-routing DRC report")
    count = 0
    open_entry = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry is not None:
                raise ValueError(f"{report}:{open_entry}: violation without a bbox line")
            count += 1
            open_entry = number
        elif open_entry is not None and ROUTE_DETAIL.match(line):
            if line.strip().startswith("bbox = "):
                open_entry = None
        else:
            raise ValueError(f"{report}:{number}: unparsed line: {line.strip()!r}")
    if open_entry is not None:
        raise ValueError(f"{report}:{open_entry}: violation without a bbox line")

    log_text = read_text(log, "detailed-routing log")
    if ROUTE_DONE not in log_text:
        raise ValueError(f"{log}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ValueError(f"{log}: no violation count from detailed routing")
    if int(counts[-1]) != count:
        raise ValueError(f"{log}: last count of {counts[-1]} violations disagrees "
                         f"with {count} in {report}")
    return count


def layout_violations(lyrdb, top=TOP):
    """Items in the KLayout DRC report of the final layout."""
    _, items = read_report(lyrdb, top)
    return len(items)


def worst_slack(report):
    """The lower of the worst setup and worst hold slack in an OpenSTA report, in ns."""
    text = read_text(report, "timing report")
    lines = [line.strip() for line in text.splitlines()]
    if "time 1ns" not in lines:
        raise ValueError(f"{report}: no 'time 1ns' unit line")
    slack = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"{report}:{number}: unparsed line: {line!r}")
        kind, value = match.groups()
        if kind in slack:
            raise ValueError(f"{report}:{number}: second worst {kind} slack")
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{report}:{number}: unparsed slack {match.group(2)!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{report}:{number}: worst {kind} slack is {value}, "
                             "so no path was timed")
        slack[kind] = value
    for kind, check in (("max", "setup"), ("min", "hold")):
        if kind not in slack:
            raise ValueError(f"{report}: no worst {kind} ({check}) slack")
    return min(slack.values())


def flow_figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    figures = {
        "violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        + layout_violations(reports / "6_drc.lyrdb"),
    }
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = worst_slack(reports / f"sta_{corner}.rpt")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Figures of the sequencer's OpenROAD flow run.")
    parser.add_argument("work", nargs="?", default="build/flow",
                        help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.work)
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {figures[f'slack_{corner}_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
