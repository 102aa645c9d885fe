import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402

VDD, VDDH = 1.8, 5.0
RAILS = 0.999e-6
WAKE = 6.001e-6
FINAL = {"unit": 30e-6, "unit_h": 10e-6, "v(vcasn)": 3.4}


def ragged_time(span, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t / t[-1] * span


def bias_record(ramp_taus, wake_taus, ramp_level=1.0, end_level=1.0, bias_en_falls=True):
    """Rails rise in 1 us, BIAS_EN falls at 4 us and rises at 6 us; each trace
    settles exponentially from zero after the rails are valid and after BIAS_EN rises."""
    t = ragged_time(8e-6, 16000)
    data = {"time": t,
            "v(vdd)": VDD * np.clip(t / 1e-6, 0, 1),
            "v(vddh)": VDDH * np.clip(t / 1e-6, 0, 1)}
    low = np.interp(t, [4e-6, 4.002e-6, 6e-6, 6.002e-6], [1, 0, 0, 1]) if bias_en_falls else 1
    data["v(bias_en)"] = data["v(vdd)"] * low
    for name, final in FINAL.items():
        ramp = ramp_level * final * (1 - np.exp(-np.clip(t - RAILS, 0, None) / ramp_taus[name]))
        wake = end_level * final * (1 - np.exp(-np.clip(t - WAKE, 0, None) / wake_taus[name]))
        data[name] = np.where(t < 4.001e-6, ramp, np.where(t < WAKE, 0.0, wake))
    return data


def taus(unit, unit_h, vcasn=20e-9):
    return {"unit": unit, "unit_h": unit_h, "v(vcasn)": vcasn}


@pytest.mark.parametrize("ramp, wake", [
    (taus(40e-9, 90e-9), taus(120e-9, 60e-9)),
    (taus(90e-9, 40e-9), taus(60e-9, 120e-9)),
])
def test_startup_settling(ramp, wake):
    figures = post.startup_figures(bias_record(ramp, wake))
    assert figures["ramp_settle_us"] == pytest.approx(90e-3 * np.log(100), rel=0.01)
    assert figures["settle_us"] == pytest.approx(120e-3 * np.log(100), rel=0.01)
    assert figures["unit_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["unit_h_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vcasn_v"] == pytest.approx(3.4, rel=1e-3)


def test_startup_slow_cascode_gate():
    figures = post.startup_figures(bias_record(taus(40e-9, 40e-9, 150e-9), taus(40e-9, 40e-9)))
    assert figures["ramp_settle_us"] == pytest.approx(150e-3 * np.log(100), rel=0.01)
    assert figures["settle_us"] == pytest.approx(40e-3 * np.log(100), rel=0.01)


@pytest.mark.parametrize("options, ramp_window, wake_window", [
    ({"end_level": 1e-3}, 4.001 - 0.999, 8 - 6.001),
    ({"ramp_level": 0.8}, 4.001 - 0.999, None),
])
def test_startup_unsettled_takes_window(options, ramp_window, wake_window):
    figures = post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), **options))
    assert figures["ramp_settle_us"] == pytest.approx(ramp_window, rel=1e-3)
    if wake_window is None:
        assert figures["settle_us"] == pytest.approx(40e-3 * np.log(100), rel=0.01)
    else:
        assert figures["settle_us"] == pytest.approx(wake_window, rel=1e-3)


def test_startup_rejects_missing_edge():
    with pytest.raises(SystemExit, match="falls through"):
        post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), bias_en_falls=False))


def test_startup_rejects_missing_or_short_file(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        post.startup(tmp_path)
    (tmp_path / "startup.txt").write_text(" time v(vdd) v(vddh) v(bias_en) v(vcasn) unit\n0 0 0 0 0 0\n1 1 1 1 1 1\n")
    with pytest.raises(ValueError, match="no vector 'unit_h'"):
        post.startup(tmp_path)
