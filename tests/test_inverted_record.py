import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("inverted_record", ROOT / "benches" / "inverted_record.py")
inverted_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inverted_record)


def write_run(runs, corner, rload, cload, pair_hd2, hold):
    folder = runs / "inverted" / f"{corner}_cload_{cload}_rload_{rload}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.param cload={cload}\n.param rload={rload}\n")
    (folder / "post.log").write_text(
        "hd2_straight_dbc = -41.5\nhd2_inverted_dbc = -41.25\n"
        f"pair_hd2_dbc = {pair_hd2}\npair_sum_residual_db = -80\n"
        f"ref_error_mv = {hold}\nwake_us = 2.13\nframe_us = 14\n")
    return folder


def test_rows_in_corner_order(tmp_path):
    write_run(tmp_path, "ff_hot", 1500.0, "10p", -88.5, 12.25)
    write_run(tmp_path, "tt", 500.0, "30p", -90.0, 16.5)
    rows = inverted_record.collect(tmp_path)
    assert [row[:2] for row in rows] == [["tt", "rload=500.0 cload=30p"], ["ff_hot", "rload=1500.0 cload=10p"]]
    assert rows[0][2:] == [-41.5, -41.25, -90.0, -80.0, 16.5, 2.13]
    assert rows[1][4] == -88.5 and rows[1][6] == 12.25

    path = tmp_path / "record.csv"
    inverted_record.write_record(path, rows, "written by a test")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by a test"
    table = list(csv.reader(lines[1:]))
    assert table[0][:4] == ["corner", "load", "hd2_straight_dbc", "hd2_inverted_dbc"]
    assert table[2][0] == "ff_hot" and table[2][4] == "-88.500"


def test_rejects_missing_figure_and_garbled_folders(tmp_path):
    with pytest.raises(ValueError, match="no inverted runs"):
        inverted_record.collect(tmp_path)
    folder = write_run(tmp_path, "tt", 500.0, "30p", -90.0, 16.5)
    (folder / "post.log").write_text("hd2_inverted_dbc = -41\n")
    with pytest.raises(ValueError, match="no hd2_straight_dbc"):
        inverted_record.collect(tmp_path)
    (tmp_path / "inverted" / "garbled").mkdir()
    with pytest.raises(ValueError, match="not a corner and load folder"):
        inverted_record.collect(tmp_path)
