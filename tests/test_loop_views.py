import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_views = load_script("loop_views")


def write_run(spec, corner, rload, cload, margin, minimum, where=-0.5, crossover=9.0):
    folder = spec / "loop" / f"{corner}_cload_{cload}_rload_{rload}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.param cload={cload}\n.param rload={rload}\n")
    (folder / "run.log").write_text(
        "point: out -0.5 V, margin 50 deg, crossover 9 MHz\n"
        f"phase_margin_deg = {margin}\ncrossover_mhz = {crossover}\n"
        f"phase_margin_min_deg = {minimum}\nphase_margin_min_out_v = {where}\n")
    return folder


def test_view_figures_keys_by_corner_and_load(tmp_path):
    write_run(tmp_path, "ff_hot", 1500.0, "30p", 52.5, 48.25)
    write_run(tmp_path, "ss_cold", 500.0, "10p", 80.0, 75.0)
    table = loop_views.view_figures(tmp_path)
    assert set(table) == {("ff_hot", "rload=1500.0 cload=30p"), ("ss_cold", "rload=500.0 cload=10p")}
    assert table[("ff_hot", "rload=1500.0 cload=30p")]["phase_margin_min_deg"] == 48.25


@pytest.mark.parametrize("schematic, extracted", [((50.0, 46.0), (53.0, 47.5)), ((53.0, 47.5), (50.0, 46.0))])
def test_difference_is_extracted_minus_schematic(tmp_path, schematic, extracted):
    write_run(tmp_path / "s", "tt", 1000, "20p", *schematic)
    write_run(tmp_path / "e", "tt", 1000, "20p", *extracted)
    rows = loop_views.compare(loop_views.view_figures(tmp_path / "s"), loop_views.view_figures(tmp_path / "e"))
    assert len(rows) == 1
    assert rows[0][2:4] == [schematic[0], extracted[0]]
    assert rows[0][-2:] == [pytest.approx(extracted[0] - schematic[0]), pytest.approx(extracted[1] - schematic[1])]


def test_rejects_missing_figure(tmp_path):
    folder = write_run(tmp_path, "tt", 1000, "20p", 50.0, 46.0)
    (folder / "run.log").write_text("phase_margin_deg = 50\ncrossover_mhz = 9\n")
    with pytest.raises(ValueError, match="no phase_margin_min_deg"):
        loop_views.view_figures(tmp_path)


def test_rejects_runs_that_differ(tmp_path):
    write_run(tmp_path / "s", "tt", 1000, "20p", 50.0, 46.0)
    write_run(tmp_path / "e", "ff_hot", 1000, "20p", 50.0, 46.0)
    with pytest.raises(ValueError, match="differ"):
        loop_views.compare(loop_views.view_figures(tmp_path / "s"), loop_views.view_figures(tmp_path / "e"))


def test_rejects_empty_and_garbled_folders(tmp_path):
    with pytest.raises(ValueError, match="no loop runs"):
        loop_views.view_figures(tmp_path)
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="not a corner and load folder"):
        loop_views.view_figures(tmp_path)
