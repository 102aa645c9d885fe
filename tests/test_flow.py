import pytest

from measure.flow import STAGE, flow_figures, layout_violations, main, route_violations, worst_slack

ROUTE_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk_run
\tbbox = (12.2600, 20.6400) - (12.3500, 20.8400) on Layer met1
violation type: Short
\tsrcs: net:net1 net:net2
\tbbox = (23.0850, 28.3200) - (23.3750, 28.4600) on Layer met1
violation type: Short
\tsrcs: net:net1 net:sync_en
\tbbox = (30.0600, 19.8200) - (30.2000, 20.0050) on Layer met1
"""


def route_log(*counts, done=True):
    lines = ["detailed_route -output_drc 5_route_drc.rpt -droute_end_iter 64"]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def lyrdb(items, top="sievra_sequencer", with_items=True):
    body = "".join(f"  <item><category>'{rule}'</category><cell>{top}</cell></item>\n"
                   for rule in items)
    section = f" <items>\n{body} </items>\n" if with_items else ""
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>SKY130 DRC runset</description>\n"
            f" <top-cell>{top}</top-cell>\n"
            " <categories>\n"
            "  <category><name>li.1</name><description>min. li width</description></category>\n"
            "  <category><name>m1.2</name><description>min. m1 spacing</description></category>\n"
            " </categories>\n"
            f"{section}</report-database>\n")


def sta_report(max_slack, min_slack, min_first=False):
    units = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"
    lines = [f"worst slack max {max_slack}", f"worst slack min {min_slack}"]
    if min_first:
        lines.reverse()
    paths = ("Startpoint: sync_en$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
             "            0.194   slack (MET)\n")
    return units + "\n".join(lines) + "\n" + paths


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# route_violations

def test_route_violations_counted(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", ROUTE_REPORT)
    log = write(tmp_path / "5_2_route.log", route_log(8, 3))
    assert route_violations(report, log) == 3


def test_route_clean_report_is_empty(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", "")
    log = write(tmp_path / "5_2_route.log", route_log(8, 0))
    assert route_violations(report, log) == 0


def test_route_rejects(tmp_path):
    log = write(tmp_path / "5_2_route.log", route_log(3))
    with pytest.raises(ValueError, match="no detailed-routing DRC report"):
        route_violations(tmp_path / "missing.rpt", log)

    garbled = write(tmp_path / "garbled.rpt", ROUTE_REPORT + "3 violations left\n")
    with pytest.raises(ValueError, match=r"garbled.rpt:10: unparsed line"):
        route_violations(garbled, log)

    cut = write(tmp_path / "cut.rpt", ROUTE_REPORT + "violation type: Short\n\tsrcs: net:a\n")
    with pytest.raises(ValueError, match="violation without a bbox line"):
        route_violations(cut, write(tmp_path / "four.log", route_log(4)))

    report = write(tmp_path / "5_route_drc.rpt", ROUTE_REPORT)
    with pytest.raises(ValueError, match="did not complete"):
        route_violations(report, write(tmp_path / "stopped.log", route_log(3, done=False)))
    with pytest.raises(ValueError, match="last count of 0 violations disagrees with 3"):
        route_violations(report, write(tmp_path / "other.log", route_log(3, 0)))
    with pytest.raises(ValueError, match="no detailed-routing log"):
        route_violations(report, tmp_path / "missing.log")


# layout_violations

def test_layout_violations_counted(tmp_path):
    assert layout_violations(write(tmp_path / "6_drc.lyrdb", lyrdb(["m1.2", "li.1"]))) == 2
    assert layout_violations(write(tmp_path / "clean.lyrdb", lyrdb([]))) == 0


def test_layout_rejects(tmp_path):
    with pytest.raises(ValueError, match="no KLayout DRC report"):
        layout_violations(tmp_path / "6_drc.lyrdb")
    with pytest.raises(ValueError, match="unreadable report database"):
        layout_violations(write(tmp_path / "cut.lyrdb", lyrdb(["li.1"])[:300]))
    with pytest.raises(ValueError, match="no items section"):
        layout_violations(write(tmp_path / "bare.lyrdb", lyrdb([], with_items=False)))
    with pytest.raises(ValueError, match="top cell is 'gcd'"):
        layout_violations(write(tmp_path / "gcd.lyrdb", lyrdb([], top="gcd")))


# worst_slack

@pytest.mark.parametrize("max_slack, min_slack, worst", [
    (14.51, 0.817, 0.817),
    (0.3, 2.5, 0.3),
    (-1.25, 0.194, -1.25),
    (14.635, -0.042, -0.042),
])
@pytest.mark.parametrize("min_first", [False, True])
def test_worst_slack_is_the_lower(tmp_path, max_slack, min_slack, worst, min_first):
    report = write(tmp_path / "sta_slow.rpt", sta_report(max_slack, min_slack, min_first))
    assert worst_slack(report) == pytest.approx(worst)


def test_worst_slack_rejects(tmp_path):
    with pytest.raises(ValueError, match="no timing report"):
        worst_slack(tmp_path / "sta_fast.rpt")
    cases = {
        "no worst min \\(hold\\) slack": sta_report(14.5, 0.2).replace("worst slack min 0.2\n", ""),
        "unparsed slack 'abc'": sta_report("abc", 0.2),
        "unparsed line": sta_report(14.5, 0.2).replace("worst slack max 14.5", "worst slack max = 14.5"),
        "no path was timed": sta_report("INF", 0.2),
        "second worst max slack": sta_report(14.5, 0.2) + "worst slack max 13.0\n",
        "no 'time 1ns' unit line": sta_report(14.5, 0.2).replace("time 1ns", "time 1ps"),
    }
    for number, (message, text) in enumerate(cases.items()):
        report = write(tmp_path / f"case{number}.rpt", text)
        with pytest.raises(ValueError, match=message):
            worst_slack(report)


# the bench's output

def flow_tree(work, route_report=ROUTE_REPORT, counts=(8, 3)):
    reports = work / "reports" / STAGE
    write(reports / "5_route_drc.rpt", route_report)
    write(work / "logs" / STAGE / "5_2_route.log", route_log(*counts))
    write(reports / "6_drc.lyrdb", lyrdb(["m1.2"]))
    write(reports / "sta_slow.rpt", sta_report(14.51, 0.817))
    write(reports / "sta_fast.rpt", sta_report(-0.5, 0.194, min_first=True))


def test_flow_figures(tmp_path):
    flow_tree(tmp_path)
    assert flow_figures(tmp_path) == {"violations": 4, "slack_slow_ns": pytest.approx(0.817),
                                      "slack_fast_ns": pytest.approx(-0.5)}


def test_main_prints_three_figures(tmp_path, capsys):
    flow_tree(tmp_path, route_report="", counts=(8, 0))
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 1", "slack_slow_ns = 0.817", "slack_fast_ns = -0.500"]


def test_main_fails_without_a_report(tmp_path, capsys):
    flow_tree(tmp_path)
    (tmp_path / "reports" / STAGE / "sta_fast.rpt").unlink()
    assert main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "flow: " in output.err and "sta_fast.rpt: no timing report" in output.err
