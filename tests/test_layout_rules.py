import gdstk
import pytest

from measure import layout_rules
from measure.layout_rules import centre, markers, run_rules

TAP = (65, 44)
DIFF = (65, 20)
HVI = (75, 20)


def write(path, shapes, top="case"):
    """A one-cell GDS of (layer, x0, y0, x1, y1) rectangles."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(top)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    lib.write_gds(str(path))
    return path


def enclosed(left, bottom, right, top):
    """A 1 um tap with hvi reaching the given distances beyond each side."""
    return [(TAP, 0, 0, 1, 1), (HVI, -left, -bottom, 1 + right, 1 + top)]


# every geometry case in one layout, 20 um apart, so that KLayout runs once
CASES = {
    "short_all_round": enclosed(0.125, 0.125, 0.125, 0.125),
    "at_limit": enclosed(0.18, 0.18, 0.18, 0.18),
    "just_short": enclosed(0.175, 0.175, 0.175, 0.175),
    "half_limit": enclosed(0.09, 0.09, 0.09, 0.09),
    "twice_limit": enclosed(0.36, 0.36, 0.36, 0.36),
    "short_left": enclosed(0.10, 0.3, 0.30, 0.3),
    "short_right": enclosed(0.30, 0.3, 0.10, 0.3),
    "straddles": [(TAP, 0, 0, 1, 1), (HVI, 0.5, -0.5, 3, 3)],
    "diff_near": enclosed(0.3, 0.3, 0.3, 0.3) + [(DIFF, 1.4, 0, 2.4, 1)],
    "diff_clear": enclosed(0.3, 0.3, 0.3, 0.3) + [(DIFF, 1.5, 0, 2.5, 1)],
    "no_hvi": [(DIFF, 0, 0, 1, 1)],
}
PITCH = 20.0


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    shapes = []
    for k, case in enumerate(CASES.values()):
        shapes += [(layer, x0 + k * PITCH, y0, x1 + k * PITCH, y1) for layer, x0, y0, x1, y1 in case]
    gds = write(folder / "cases.gds", shapes)
    return run_rules(gds, folder / "cases.lyrdb", "case")


def places(found, case, rule):
    """The rule's markers within one case, in the case's own coordinates."""
    x0 = list(CASES).index(case) * PITCH
    return sorted((round(x - x0, 4), round(y, 4)) for x, y in found[rule] if x0 - 5 < x < x0 + 5)


def test_every_marker_belongs_to_a_case(found):
    counted = sum(len(places(found, case, rule)) for case in CASES for rule in layout_rules.RULES)
    assert counted == sum(len(v) for v in found.values()) == 4 + 4 + 4 + 1 + 1 + 1 + 1


def test_short_enclosure_is_marked_on_every_side(found):
    assert places(found, "short_all_round", "hvdifftap.22") == [
        (-0.0625, 0.5), (0.5, -0.0625), (0.5, 1.0625), (1.0625, 0.5)]
    assert places(found, "short_all_round", "hvdifftap.21") == []


@pytest.mark.parametrize("case, count", [("at_limit", 0), ("just_short", 4), ("half_limit", 4),
                                         ("twice_limit", 0)])
def test_enclosure_limit_is_0p18(found, case, count):
    assert len(places(found, case, "hvdifftap.22")) == count


@pytest.mark.parametrize("case, side", [("short_left", -0.05), ("short_right", 1.05)])
def test_only_the_short_side_is_marked(found, case, side):
    assert places(found, case, "hvdifftap.22") == [(side, 0.5)]


def test_straddling_tap_is_marked(found):
    assert places(found, "straddles", "hvdifftap.21") == [(0.25, 0.5)]


@pytest.mark.parametrize("case, count", [("diff_near", 1), ("diff_clear", 0)])
def test_unmarked_diffusion_keeps_away(found, case, count):
    assert len(places(found, case, "hvdifftap.23")) == count
    assert places(found, case, "hvdifftap.22") == []


def test_diffusion_without_hvi_is_not_judged(found):
    assert all(places(found, "no_hvi", rule) == [] for rule in layout_rules.RULES)


def test_run_rejects_missing_garbled_and_wrong_inputs(tmp_path):
    with pytest.raises(ValueError, match="no layout"):
        run_rules(tmp_path / "none.gds", tmp_path / "r.lyrdb", "case")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(ValueError, match="KLayout failed"):
        run_rules(garbled, tmp_path / "r.lyrdb", "case")
    gds = write(tmp_path / "case.gds", enclosed(0.3, 0.3, 0.3, 0.3))
    with pytest.raises(ValueError, match="KLayout failed.*nocell"):
        run_rules(gds, tmp_path / "r.lyrdb", "nocell")
    with pytest.raises(ValueError, match="not installed"):
        run_rules(gds, tmp_path / "r.lyrdb", "case", klayout="no-such-klayout")


def report(path, categories, items, top="case"):
    names = "".join(f"<category><name>{c}</name></category>" for c in categories)
    body = "".join(f"<item><category>'{c}'</category><values><value>{v}</value></values></item>"
                   for c, v in items)
    path.write_text(f"<report-database><top-cell>{top}</top-cell><categories>{names}</categories>"
                    f"<items>{body}</items></report-database>")
    return path


def test_markers_read_by_rule(tmp_path):
    path = report(tmp_path / "r.lyrdb", layout_rules.RULES,
                  [("hvdifftap.23", "edge-pair: (0,0;0,1)/(1,0;1,1)"),
                   ("hvdifftap.21", "polygon: (0,0;0,2;4,2;4,0)")])
    assert markers(path, "case") == {"hvdifftap.21": [(2.0, 1.0)], "hvdifftap.22": [],
                                     "hvdifftap.23": [(0.5, 0.5)]}


def test_markers_reject_bad_reports(tmp_path):
    with pytest.raises(ValueError, match="no report database"):
        markers(tmp_path / "none.lyrdb", "case")
    (tmp_path / "cut.lyrdb").write_text("<report-database><top-cell>case")
    with pytest.raises(ValueError, match="unreadable"):
        markers(tmp_path / "cut.lyrdb", "case")
    with pytest.raises(ValueError, match="hvdifftap.23 did not run"):
        markers(report(tmp_path / "r1.lyrdb", layout_rules.RULES[:2], []), "case")
    with pytest.raises(ValueError, match="top cell is 'other'"):
        markers(report(tmp_path / "r2.lyrdb", layout_rules.RULES, [], top="other"), "case")
    with pytest.raises(ValueError, match="unknown rule 'x.1'"):
        markers(report(tmp_path / "r3.lyrdb", layout_rules.RULES, [("x.1", "box: (0,0;1,1)")]), "case")
    with pytest.raises(ValueError, match="unparsed marker"):
        markers(report(tmp_path / "r4.lyrdb", layout_rules.RULES, [("hvdifftap.22", "text: 'a'")]), "case")


def test_centre_of_each_shape():
    assert centre("edge: (1,2;3,4)") == (2.0, 3.0)
    assert centre("box: (-1.5,0;0.5,2)") == (-0.5, 1.0)
    with pytest.raises(ValueError, match="without points"):
        centre("polygon: ()")


def test_main_fails_on_a_marker_and_passes_clean(tmp_path, capsys):
    bad = write(tmp_path / "bad.gds", enclosed(0.125, 0.3, 0.3, 0.3))
    assert layout_rules.main([str(bad), "--top", "case", "--report", str(tmp_path / "b.lyrdb")]) == 1
    out = capsys.readouterr().out
    assert "hvdifftap.22 broken 1 times, at (-0.062, 0.500)" in out and "FAILS with 1 markers" in out
    good = write(tmp_path / "good.gds", enclosed(0.3, 0.3, 0.3, 0.3))
    assert layout_rules.main([str(good), "--top", "case", "--report", str(tmp_path / "g.lyrdb")]) == 0
    assert "case passes 3 rules" in capsys.readouterr().out


def test_main_fails_without_a_layout(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "none.gds"), "--report", str(tmp_path / "r.lyrdb")]) == 1
    assert "no layout" in capsys.readouterr().err
