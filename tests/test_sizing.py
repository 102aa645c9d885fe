import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SIZING = Path(__file__).resolve().parents[1] / "sizing"
sys.path.insert(0, str(SIZING))

import gmid  # noqa: E402
import lookup  # noqa: E402

LENGTHS = (0.5, 1.0, 2.0)
DRAINS = (0.2, 0.9)


def gm_id(vgs, length, vds):
    return 20 + 4 * length + 5 * vds - 10 * vgs


def id_w(vgs, length, vds):
    return np.exp(3 * vgs) * (1 + vds) / length


@pytest.fixture
def table_file(tmp_path):
    vgs = np.round(np.arange(0, 1.8001, 0.01), 4)
    rows = []
    for length in LENGTHS:
        for vds in DRAINS:
            for value in vgs:
                rows.append([value, vds, length, 10.0, 27.0, id_w(value, length, vds),
                             gm_id(value, length, vds), 0.01, 100 * length + 10 * value, 5 * value / length])
    path = tmp_path / "nfet_test_tt.csv"
    np.savetxt(path, rows, delimiter=",", header=",".join(gmid.COLUMNS), comments="")
    return path


def test_gmid_on_grid(table_file):
    point = lookup.interpolate(lookup.load_table(table_file), 1.0, 0.2, gmid=15)
    assert point["vgs_V"] == pytest.approx(1.0, abs=1e-9)
    assert point["id_w_uA_per_um"] == pytest.approx(id_w(1.0, 1.0, 0.2), rel=1e-6)
    assert point["gm_gds_V_per_V"] == pytest.approx(110.0, rel=1e-6)
    assert point["ft_GHz"] == pytest.approx(5.0, rel=1e-6)


def test_gmid_between_drain_sweeps(table_file):
    point = lookup.interpolate(lookup.load_table(table_file), 1.0, 0.55, gmid=15)
    assert point["vgs_V"] == pytest.approx((20 + 4 + 5 * 0.55 - 15) / 10, abs=1e-9)


def test_vgs_between_lengths(table_file):
    point = lookup.interpolate(lookup.load_table(table_file), 1.5, 0.9, vgs=0.5)
    assert point["gm_id_per_V"] == pytest.approx(gm_id(0.5, 1.5, 0.9), abs=1e-9)


def test_current_density(table_file):
    point = lookup.interpolate(lookup.load_table(table_file), 2.0, 0.9, idw=id_w(0.8, 2.0, 0.9))
    assert point["vgs_V"] == pytest.approx(0.8, abs=1e-9)
    assert point["gm_id_per_V"] == pytest.approx(gm_id(0.8, 2.0, 0.9), abs=1e-9)


@pytest.mark.parametrize("query, message", [
    ({"length": 1.0, "vds": 0.2, "gmid": 40}, "gm/ID = 40 /V is outside"),
    ({"length": 4.0, "vds": 0.2, "gmid": 15}, "L = 4 um is outside"),
    ({"length": 1.0, "vds": 1.5, "vgs": 0.5}, "VDS = 1.5 V is outside"),
    ({"length": 1.0, "vds": 0.2, "vgs": 2.5}, "VGS = 2.5 V is outside"),
])
def test_point_outside_table(table_file, query, message):
    table = lookup.load_table(table_file)
    length = query.pop("length")
    vds = query.pop("vds")
    with pytest.raises(lookup.TableError, match=message):
        lookup.interpolate(table, length, vds, **query)


def test_missing_table(tmp_path):
    with pytest.raises(lookup.TableError, match="not found"):
        lookup.load_table(tmp_path / "absent_tt.csv")

    result = subprocess.run(
        [sys.executable, str(SIZING / "lookup.py"), "absent", "--l", "1", "--vds", "0.45",
         "--gmid", "15", "--tables", str(tmp_path)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent_tt.csv not found" in result.stderr


def test_zero_current_is_rejected():
    device = gmid.DEVICES["nfet_01v8_lvt"]
    points = gmid.sweep_count(device)
    columns = {"v-sweep": np.linspace(device.vgs_start, device.vgs_stop, points)}
    for index in range(len(gmid.bias_points(device))):
        for param in gmid.OP_PARAMS:
            columns[gmid.vector(index, device, param)] = np.full(points, 1e-6)
    columns[gmid.vector(0, device, "id")][0] = 0.0
    with pytest.raises(gmid.SweepError, match="not finite"):
        gmid.table_rows(device, "tt", columns)
