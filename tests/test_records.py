import importlib.util
from pathlib import Path

import pytest

import measure
from measure import excess_over_offset, hold_at_sigmas, read_figures, sample_statistics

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


def test_read_figures_required(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("out_at_ready_mv = -4.0\nref_error_mv = 7.5\n")
    figures = read_figures(log, required=("ref_error_mv", "out_at_ready_mv"))
    assert figures == {"out_at_ready_mv": -4.0, "ref_error_mv": 7.5}
    with pytest.raises(ValueError, match=r"post.log: no wake_us, gain_db$"):
        read_figures(log, required=("ref_error_mv", "wake_us", "gain_db"))


def test_excess_over_offset():
    # the offset's sign does not count, and ref_error below the offset gives a negative excess
    assert excess_over_offset(-4.0, 7.5) == pytest.approx(3.5)
    assert excess_over_offset(4.0, 7.5) == pytest.approx(3.5)
    assert list(excess_over_offset([10.0, -2.0], [8.0, 9.0])) == pytest.approx([-2.0, 7.0])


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


# hold_at_sigmas

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
@pytest.mark.parametrize("sign", [1, -1])
def test_hold_at_sigmas(order, sign):
    at_ready = [sign * value for value in (2.0, 4.0, 6.0)]
    ref_error = [3.0, 10.0, 6.0]
    result = hold_at_sigmas([at_ready[i] for i in order], [ref_error[i] for i in order], 4.5)
    assert result["mean"] == pytest.approx(sign * 4.0)
    assert result["sigma"] == pytest.approx(2.0)
    assert result["excess"] == pytest.approx(6.0)
    assert result["hold"] == pytest.approx(4.0 + 9.0 + 6.0)


def test_hold_at_sigmas_excess_may_be_negative():
    result = hold_at_sigmas([10.0, -10.0], [8.0, 9.0], 1)
    assert result["excess"] == pytest.approx(-1.0)
    assert result["hold"] == pytest.approx(0.0 + 14.142136 - 1.0)


@pytest.mark.parametrize("at_ready, ref_error, sigmas, match", [
    ([1.0], [2.0], 4.5, "at least 2 samples"),
    ([1.0, 2.0], [2.0], 4.5, "one ref_error a sample"),
    ([1.0, float("nan")], [2.0, 3.0], 4.5, "NaN or inf"),
    ([1.0, 2.0], [2.0, 3.0], 0, "sigmas must be positive"),
])
def test_hold_at_sigmas_rejects(at_ready, ref_error, sigmas, match):
    with pytest.raises(ValueError, match=match):
        hold_at_sigmas(at_ready, ref_error, sigmas)


# mismatch record

LOADS = {"1000_20p": ("1000.0", "20p"), "1500_10p": ("1500.0", "10p")}


def make_runs(root, corners, samples, figures, rload="1000.0", cload="20p"):
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = root / "transmit" / f"{corner}_cload_{cload}_rload_{rload}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(f"* run\n.param cload={cload}\n.param rload={rload}\n")
            at_ready, ref_error = figures[corner][sample - 1]
            (folder / "post.log").write_text(
                f"wake_us = 2.12\nref_error_mv = {ref_error}\nout_at_ready_mv = {at_ready}\n")
    (root / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "output_hold_mismatch,tt sample 1,26,mV,schematic\n")


FIGURES = {"tt": [(-19.0, 26.0), (5.0, 30.0), (1.0, 28.0)],
           "ff_hot": [(8.0, 20.0), (-2.0, 24.0), (0.0, 22.0)]}
OTHER_LOAD = {"tt": [(-20.0, 31.0), (4.0, 30.0), (0.0, 35.0)],
              "ff_hot": [(7.0, 12.0), (-3.0, 13.0), (1.0, 9.0)]}


def two_loads(tmp_path):
    make_runs(tmp_path / "1000_20p", FIGURES, 3, FIGURES)
    make_runs(tmp_path / "1500_10p", OTHER_LOAD, 3, OTHER_LOAD, "1500.0", "10p")
    return [tmp_path / "1000_20p", tmp_path / "1500_10p"]


def test_mismatch_record(tmp_path):
    mismatch = load_script("mismatch")
    table = mismatch.collect(two_loads(tmp_path), ["tt", "ff_hot"], 3)
    out = tmp_path / "mismatch.csv"
    mismatch.write_record(out, table, "written by a test")
    lines = out.read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert lines[1] == "corner,rload,cload,sample,out_at_ready_mv,ref_error_mv,excess_mv"
    assert lines[2] == "tt,1000.0,20p,1,-19.000,26.000,7.000"
    assert "tt,1500.0,10p,3,0.000,35.000,35.000" in lines
    assert "tt,1000.0,20p,worst,-19.000,30.000,27.000" in lines
    assert "ff_hot,1000.0,20p,worst,8.000,24.000,22.000" in lines
    assert "ff_hot,1000.0,20p,mean,2.000,22.000,18.667" in lines
    assert "tt,1000.0,20p,sigma,12.858,2.000,11.015" in lines
    assert "ff_hot,1500.0,10p,worst,7.000,13.000,10.000" in lines


def test_mismatch_hold_report(tmp_path):
    mismatch = load_script("mismatch")
    table = mismatch.collect(two_loads(tmp_path), ["tt", "ff_hot"], 3)
    holds = mismatch.hold_summary(table)
    tt = holds[("tt", "rload=1000.0 cload=20p")]
    assert tt["mean"] == pytest.approx(-13 / 3)
    assert tt["sigma"] == pytest.approx(12.858, abs=1e-3)
    assert tt["excess"] == pytest.approx(27.0)
    assert tt["hold"] == pytest.approx(13 / 3 + 4.5 * 12.8582 + 27.0, abs=1e-3)
    ff_hot = holds[("ff_hot", "rload=1500.0 cload=10p")]
    assert ff_hot["excess"] == pytest.approx(10.0)
    assert ff_hot["hold"] == pytest.approx(5 / 3 + 4.5 * 5.0332 + 10.0, abs=1e-3)
    lines = mismatch.report(table)
    assert len(lines) == 4
    assert lines[0].startswith("tt rload=1000.0 cload=20p: out_at_ready_mv mean -4.333 sigma 12.858")
    assert lines[0].endswith("hold at 4.5 sigma 89.195 mV, over 50 mV")
    assert lines[-1].endswith("hold at 4.5 sigma 34.316 mV, within 50 mV")


def test_mismatch_rejects_missing_sample(tmp_path):
    make_runs(tmp_path, FIGURES, 3, FIGURES)
    with pytest.raises(ValueError, match="0 folders for sample 4 at tt"):
        load_script("mismatch").collect([tmp_path], ["tt"], 4)


def test_mismatch_rejects_missing_figure(tmp_path):
    make_runs(tmp_path, FIGURES, 3, FIGURES)
    post = tmp_path / "transmit" / "ff_hot_cload_20p_rload_1000.0_sample_2" / "post.log"
    post.write_text("ref_error_mv = 24\nout_at_ready_mv = garbled\n")
    with pytest.raises(ValueError, match="no out_at_ready_mv"):
        load_script("mismatch").collect([tmp_path], ["tt", "ff_hot"], 3)


def test_mismatch_rejects_mixed_loads(tmp_path):
    make_runs(tmp_path, FIGURES, 3, FIGURES)
    deck = tmp_path / "transmit" / "tt_cload_20p_rload_1000.0_sample_3" / "run.sp"
    deck.write_text(".param cload=20p\n.param rload=1500.0\n")
    with pytest.raises(ValueError, match="samples at tt ran at 2 loads"):
        load_script("mismatch").collect([tmp_path], ["tt"], 3)
    deck.unlink()
    with pytest.raises(ValueError, match="no such deck"):
        load_script("mismatch").collect([tmp_path], ["tt"], 3)


def test_mismatch_rejects_one_load_twice(tmp_path):
    make_runs(tmp_path / "one", FIGURES, 3, FIGURES)
    make_runs(tmp_path / "two", FIGURES, 3, FIGURES)
    with pytest.raises(ValueError, match="also in another runs folder"):
        load_script("mismatch").collect([tmp_path / "one", tmp_path / "two"], ["tt"], 3)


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
