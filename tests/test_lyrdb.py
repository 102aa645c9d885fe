import pytest

from measure.lyrdb import read_report


def write(path, text):
    path.write_text(text)
    return path


def test_rules_and_items_read(tmp_path):
    path = write(tmp_path / "r.lyrdb",
                 "<report-database><top-cell>core</top-cell><categories>"
                 "<category><name>a.1</name></category><category><name>b.2</name></category>"
                 "</categories><items><item><category>'b.2'</category></item></items></report-database>")
    ran, items = read_report(path, "core")
    assert ran == ["a.1", "b.2"]
    assert [item.findtext("category") for item in items] == ["'b.2'"]


def test_bad_reports_rejected(tmp_path):
    with pytest.raises(ValueError, match="no rule report"):
        read_report(tmp_path / "none.lyrdb", "core", "rule report")
    with pytest.raises(ValueError, match="not a report database"):
        read_report(write(tmp_path / "x.lyrdb", "<netlist/>"), "core")
    with pytest.raises(ValueError, match="no rule was run"):
        read_report(write(tmp_path / "e.lyrdb", "<report-database><top-cell>core</top-cell>"
                          "<categories/><items/></report-database>"), "core")
