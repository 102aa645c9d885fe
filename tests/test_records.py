import importlib.util
from pathlib import Path

import pytest

import measure
from measure import read_figures, sample_statistics

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# read_figures

def test_read_figures_from_ngspice_and_post_logs(tmp_path):
    run = tmp_path / "run.log"
    run.write_text("Circuit: * run at tt\n"
                   "i_vdd               =  -2.594276e-04 from=  8.000000e-06 to=  1.0e-05\n"
                   "out_max             =  3.4 at=  5.1e-06\n"
                   "v(out) = 2.5\n"
                   "Warning: vdsat = 0 here\n"
                   "out_max             =  3.5 at=  5.2e-06\n"
                   "phase_margin_deg = 47.4\n"
                   "No. of Data Rows : 2042\n")
    post = tmp_path / "post.log"
    post.write_text("ref_error_mv = -25.037\nnote = 3V\n")
    figures = read_figures(run, post)
    assert figures == {"i_vdd": -2.594276e-04, "out_max": 3.5, "phase_margin_deg": 47.4,
                       "ref_error_mv": -25.037}


def test_read_figures_rejects(tmp_path):
    with pytest.raises(ValueError, match="no such log"):
        read_figures(tmp_path / "run.log")
    bad = tmp_path / "bad.log"
    bad.write_text("hd2_dbc = 1e999\n")
    with pytest.raises(ValueError, match="hd2_dbc is inf"):
        read_figures(bad)


# sample_statistics

@pytest.mark.parametrize("values, worst", [
    ([-3.0, 1.0, 2.0], -3.0), ([2.0, 1.0, -3.0], -3.0),
    ([3.0, -1.0, -2.0], 3.0), ([-2.0, -1.0, 3.0], 3.0)])
def test_statistics_magnitude(values, worst):
    result = sample_statistics(values, "magnitude")
    assert result["worst"] == worst
    assert result["mean"] == pytest.approx(sum(values) / 3)


@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 3.0, 1.0], [3.0, 1.0, 5.0]])
def test_statistics_max_and_sigma(values):
    result = sample_statistics(values, "max")
    assert result == {"mean": 3.0, "sigma": pytest.approx(2.0), "worst": 5.0}


@pytest.mark.parametrize("values, worst, match", [
    ([1.0], "max", "at least 2 values"),
    ([1.0, float("nan")], "max", "NaN or inf"),
    ([1.0, 2.0], "largest", "worst must be"),
])
def test_statistics_rejects(values, worst, match):
    with pytest.raises(ValueError, match=match):
        sample_statistics(values, worst)


# mismatch record

def make_runs(root, corners, samples, figures):
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = root / "transmit" / f"{corner}_cload_20p_rload_1000.0_sample_{sample}"
            folder.mkdir(parents=True)
            at_ready, ref_error = figures[corner][sample - 1]
            (folder / "post.log").write_text(
                f"wake_us = 2.12\nref_error_mv = {ref_error}\nout_at_ready_mv = {at_ready}\n")
    (root / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "output_hold_mismatch,tt sample 1,26,mV,schematic\n")


FIGURES = {"tt": [(-19.0, 26.0), (5.0, 30.0), (1.0, 28.0)],
           "ff_hot": [(8.0, 20.0), (-2.0, 24.0), (0.0, 22.0)]}


def test_mismatch_record(tmp_path):
    make_runs(tmp_path, FIGURES, 3, FIGURES)
    mismatch = load_script("mismatch")
    table = mismatch.collect(tmp_path, ["tt", "ff_hot"], 3)
    out = tmp_path / "mismatch.csv"
    mismatch.write_record(out, table, "written by a test")
    lines = out.read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[1] == "corner,sample,out_at_ready_mv,ref_error_mv"
    assert lines[2] == "tt,1,-19.000,26.000"
    assert "tt,worst,-19.000,30.000" in lines
    assert "ff_hot,worst,8.000,24.000" in lines
    assert "ff_hot,mean,2.000,22.000" in lines
    assert "tt,sigma,12.858,2.000" in lines


def test_mismatch_rejects_missing_sample(tmp_path):
    make_runs(tmp_path, FIGURES, 3, FIGURES)
    with pytest.raises(ValueError, match="0 folders for sample 4 at tt"):
        load_script("mismatch").collect(tmp_path, ["tt"], 4)


def test_mismatch_rejects_missing_figure(tmp_path):
    make_runs(tmp_path, FIGURES, 3, FIGURES)
    post = tmp_path / "transmit" / "ff_hot_cload_20p_rload_1000.0_sample_2" / "post.log"
    post.write_text("ref_error_mv = 24\nout_at_ready_mv = garbled\n")
    with pytest.raises(ValueError, match="no out_at_ready_mv"):
        load_script("mismatch").collect(tmp_path, ["tt", "ff_hot"], 3)


def test_netlist_views(tmp_path):
    folder = tmp_path / "netlists"
    (folder / "kit").mkdir(parents=True)
    for name in ("sievra_gm.schematic.spice", "sievra_core.spice", "sievra_bias.schematic.spice"):
        (folder / name).write_text("* netlist\n")
    assert measure.netlist_views(folder) == (
        "sievra_core as extracted from the layout, sievra_bias sievra_gm as schematics")
    (folder / "sievra_core.spice").unlink()
    assert measure.netlist_views(folder) == "sievra_bias sievra_gm as schematics"


def test_netlist_views_rejects_missing(tmp_path):
    with pytest.raises(ValueError, match="no netlists folder"):
        measure.netlist_views(tmp_path / "netlists")
    (tmp_path / "netlists").mkdir()
    with pytest.raises(ValueError, match="no netlists$"):
        measure.netlist_views(tmp_path / "netlists")
    with pytest.raises(ValueError, match="no netlists folder given"):
        measure.netlist_views()


def test_netlist_views_union(tmp_path):
    for folder, names in (("one", ("sievra_gm.schematic.spice",)),
                          ("two", ("sievra_core.spice", "sievra_clamp.schematic.spice"))):
        (tmp_path / folder).mkdir()
        for name in names:
            (tmp_path / folder / name).write_text("* netlist\n")
    assert measure.netlist_views(tmp_path / "two", tmp_path / "one") == (
        "sievra_core as extracted from the layout, sievra_clamp sievra_gm as schematics")


# crossings record

def test_crossing_limits_from_the_locked_rows():
    limits = load_script("crossings").row_limits(ROOT / "signoff" / "sievra.limits.toml")
    assert limits["transmit.ref_error_mv"] == [("output_hold", "at most 50 mV")]
    assert limits["loop.phase_margin_deg"] == [("phase_margin", "at least 45 deg")]
    assert limits["transmit.gain_db"] == [("function_corners", "17 to 23 dB")]
    assert limits["hd2.hd2_dbc"] == [("hd2_2mhz", "at most -32 dBc")]
    assert "quiescent.power_mw" not in limits


def test_crossing_limits_with_the_own_rows():
    limits = load_script("crossings").row_limits(ROOT / "signoff" / "sievra.limits.toml",
                                                ROOT / "signoff" / "sievra.toml")
    assert limits["quiescent.a_to_vdd_v"] == [("node_a_to_vdd", "at least 0.3 V")]
    assert limits["startup.settle_us"] == [("bias_settle", "at most 1 us")]
    assert limits["transmit.ref_error_mv"] == [("output_hold", "at most 50 mV")]


def test_crossing_limits_reject(tmp_path):
    crossings = load_script("crossings")
    path = tmp_path / "limits.toml"
    path.write_text("kind = 'models'\n")
    with pytest.raises(ValueError, match="no rows to read"):
        crossings.row_limits(path)
    path.write_text("[[spec]]\nname = 'gain'\nfigure = 'loop.gain_db'\n")
    with pytest.raises(ValueError, match="row gain has no limit"):
        crossings.row_limits(path)


def make_run(folder, figures, post=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ff\n.param cload=30p\n.param rload=1500\n"
                                   ".param amp=0.2\n")
    (folder / "run.log").write_text(figures)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_crossing_rows(tmp_path):
    crossings = load_script("crossings")
    make_run(tmp_path / "transmit" / "ff_cload_30p_rload_1500",
             "t_ready = 3.65e-06\n", "ref_error_mv = 61.5\nasleep_mv = -12\n")
    limits = {"transmit.ref_error_mv": [("output_hold", "at most 50 mV")]}
    rows = crossings.collect(tmp_path, "ff_hot_rchigh", "transmit", limits)
    assert rows == [
        ["ff_hot_rchigh", "transmit", "rload=1500 cload=30p", "t_ready", "3.65e-06", "", ""],
        ["ff_hot_rchigh", "transmit", "rload=1500 cload=30p", "ref_error_mv", "61.5",
         "output_hold", "at most 50 mV"],
        ["ff_hot_rchigh", "transmit", "rload=1500 cload=30p", "asleep_mv", "-12", "", ""],
    ]


def test_crossing_rows_reject(tmp_path):
    crossings = load_script("crossings")
    with pytest.raises(ValueError, match="no runs"):
        crossings.collect(tmp_path, "ss_cold", "loop", {})
    make_run(tmp_path / "transmit" / "run", "t_ready = 3.65e-06\n")
    with pytest.raises(ValueError, match="post.log: no such log"):
        crossings.collect(tmp_path, "ss_cold", "transmit", {})
    make_run(tmp_path / "loop" / "run", "Error: no crossing\n")
    with pytest.raises(ValueError, match="no figures"):
        crossings.collect(tmp_path, "ss_cold", "loop", {})
    (tmp_path / "loop" / "run" / "run.log").write_text("phase_margin_deg = 50\n")
    (tmp_path / "loop" / "run" / "run.sp").write_text(".param cload=30p\n")
    with pytest.raises(ValueError, match="no rload parameter"):
        crossings.collect(tmp_path, "ss_cold", "loop", {})


def test_crossing_rows_without_load(tmp_path):
    crossings = load_script("crossings")
    folder = tmp_path / "gm" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at ss\n.param vdd=1.62\n")
    (folder / "run.log").write_text("gm_ms = 1.01\n")
    rows = crossings.collect(tmp_path, "ss_cold", "gm", {"gm.gm_ms": [("gm_min", "at least 0.55 mS")]})
    assert rows == [["ss_cold", "gm", "no load", "gm_ms", "1.01", "gm_min", "at least 0.55 mS"]]


def test_crossing_plan():
    names = [name for name, *_ in load_script("crossings").planned_runs()]
    assert len(names) == len(set(names)) == 4 * 7 + 4
    assert "ff_hot_lowsupply:loop" in names and "tt:transmit:dac_at_ground" in names
    assert "ss_cold_rclow:por" in names


# run_load

def test_run_load_reads_the_last_parameters(tmp_path):
    (tmp_path / "run.sp").write_text(".param rload=1000\n.param cload=20p\n.param rload=500.0\n")
    assert measure.run_load(tmp_path) == "rload=500.0 cload=20p"
    (tmp_path / "run.sp").write_text(".param vdd=1.8\n")
    assert measure.run_load(tmp_path) == "no load"


def test_run_load_rejects(tmp_path):
    with pytest.raises(ValueError, match="no such deck"):
        measure.run_load(tmp_path)
    (tmp_path / "run.sp").write_text(".param cload=20p\n")
    with pytest.raises(ValueError, match="no rload parameter"):
        measure.run_load(tmp_path)
