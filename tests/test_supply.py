import sys
from pathlib import Path

import numpy as np
import pytest

from measure import power_down, power_up, release_edges, rising_edges, violations

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402

US = 1e-6


def ramp(t, start, stop, high):
    return high * np.clip((t - start) / (stop - start), 0, 1)


def step(t, edges, high):
    """high from each odd-numbered edge to the next, zero elsewhere."""
    level = np.zeros_like(t)
    for rise, fall in zip(edges[0::2], list(edges[1::2]) + [np.inf]):
        level = np.where((t >= rise) & (t < fall), 1.0, level)
    return level * high


T = np.linspace(0, 200 * US, 20001)


# power_up and power_down

def test_release_levels():
    vdd = ramp(T, 0, 100 * US, 1.8)
    vddh = ramp(T, 0, 100 * US, 5.0)
    por_n = step(T, [70 * US], 1.0) * vdd
    up = power_up(T, vdd, vddh, por_n)
    assert up["releases"] == 1
    assert up["vdd"] == pytest.approx(1.26, abs=2e-3)
    assert up["vddh"] == pytest.approx(3.5, abs=5e-3)


def test_release_below_valid_vdd_is_not_counted():
    vdd = ramp(T, 0, 100 * US, 1.8)
    por_n = vdd.copy()
    por_n[(T > 20 * US) & (T < 60 * US)] = 0
    rises, falls = release_edges(T, vdd, por_n)
    assert T[rises] == pytest.approx([60 * US], abs=0.02 * US)
    assert falls.size == 0


def test_chatter_counts_every_release():
    vdd = np.full_like(T, 1.8)
    por_n = step(T, [50 * US, 51 * US, 52 * US], 1.8)
    assert power_up(T, vdd, vdd, por_n)["releases"] == 2


def test_fall_level():
    vdd = np.interp(T, [0, 10 * US, 50 * US, 200 * US], [0, 1.8, 1.8, 0])
    por_n = np.where((T > 12 * US) & (vdd > 0.9), vdd, 0)
    assert power_down(T, vdd, vdd, por_n) == pytest.approx(0.9, abs=2e-3)


def test_never_released_or_never_asserted_again():
    vdd = np.full_like(T, 1.8)
    with pytest.raises(ValueError, match="never released"):
        power_up(T, vdd, vdd, np.zeros_like(T))
    with pytest.raises(ValueError, match="not asserted again"):
        power_down(T, vdd, vdd, step(T, [5 * US], 1.8))


# clock edges and READY

def test_rising_edges_in_window():
    clock = step(T, list(np.arange(1, 40) * 5 * US), 1.0) - 0.5
    assert rising_edges(T, clock, 0.0, 0, 100 * US).size == 10
    assert rising_edges(T, clock, 0.0, 5 * US, 16 * US).size == 1


def test_violations_either_way():
    bias = np.array([0, 1, 1, 1, 0.0])
    clamp = np.array([0, 1, 1, 0, 0.0])
    ready = np.array([0, 0, 1, 1, 1.0])
    assert violations(bias, clamp, ready, 0.5) == 2
    assert violations(bias[::-1], clamp[::-1], ready[::-1], 0.5) == 2
    with pytest.raises(ValueError, match="differ in length"):
        violations(bias, clamp, ready[:3], 0.5)


# post.py for the por bench

def por_record(release_vdd=1.25, release_vddh=3.6):
    data = {"time": T}
    starts = {"vdd": [0, 0, 5, 0, 0, 100], "vddh": [0, 5, 0, 0, 100, 0]}
    spans = [1, 1, 1, 100, 100, 100]
    for copy in range(6):
        vdd = ramp(T, starts["vdd"][copy] * US, (starts["vdd"][copy] + spans[copy]) * US, 1.8)
        vddh = ramp(T, starts["vddh"][copy] * US, (starts["vddh"][copy] + spans[copy]) * US, 5.0)
        ok = (vdd >= release_vdd) & (vddh >= release_vddh)
        data.update({f"v(vdd{copy})": vdd, f"v(vddh{copy})": vddh,
                     f"v(por_n{copy})": np.where(np.maximum.accumulate(ok), vdd, 0)})
    fall = np.interp(T, [0, 1 * US, 50 * US, 200 * US], [0, 1.8, 1.8, 0])
    data.update({"v(vdd6)": fall, "v(vddh6)": np.full_like(T, 5.0),
                 "v(por_n6)": np.where((T > 2 * US) & (fall > 0.9), fall, 0)})
    fall_h = np.interp(T, [0, 1 * US, 50 * US, 200 * US], [0, 5.0, 5.0, 0])
    data.update({"v(vdd7)": np.full_like(T, 1.8), "v(vddh7)": fall_h,
                 "v(por_n7)": np.where((T > 2 * US) & (fall_h > 3.2), 1.8, 0)})
    return data


def test_por_figures():
    figures = post.por_figures(por_record())
    assert figures["vdd_rise_v"] == pytest.approx(1.25, abs=5e-3)
    assert figures["vddh_rise_v"] == pytest.approx(3.6, abs=5e-3)
    assert figures["release_vddh_v_vdd_first_fast"] == pytest.approx(3.6, abs=0.05)
    assert figures["vdd_fall_v"] == pytest.approx(0.9, abs=5e-3)
    assert figures["vddh_fall_v"] == pytest.approx(3.2, abs=5e-3)
    assert all(figures[f"releases_{case}"] == 1 for case in post.POWER_UPS)


def test_por_rejects_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        post.por(tmp_path)
    (tmp_path / "por.txt").write_text(" time v(vdd0)\n0 0\n1 nonsense\n")
    with pytest.raises(ValueError, match="no vector|non-numeric"):
        post.por(tmp_path)


# post.py for the powerup bench

def powerup_record(ready_edge=43, unit_h_tau=0.1 * US, clamp_edges=(3, 27)):
    t = np.linspace(0, 8 * US, 80001)
    vdd = ramp(t, 0, 1 * US, 1.8)
    clock_edges = 25e-9 + 50e-9 * np.arange(160)
    clk = np.where(((t - 25e-9) % 50e-9) < 25e-9, 1.0, 0.0) * vdd
    release = 4.01 * US
    after = clock_edges[clock_edges > release]
    por_n = np.where(t >= release, vdd, 0)
    bias = np.where(t >= after[2] + 1e-9, vdd, 0)
    clamp = np.where((t >= after[clamp_edges[0] - 1] + 1e-9) & (t < after[clamp_edges[1] - 1] + 1e-9), vdd, 0)
    ready = np.where(t >= after[ready_edge - 1] + 1e-9, vdd, 0)
    start = after[2]
    data = {"time": t, "v(vdd)": vdd, "v(vddh)": ramp(t, 2 * US, 3 * US, 5.0), "v(clk)": clk,
            "v(xdut.por_n)": por_n, "v(xdut.bias_en)": bias, "v(xdut.clamp)": clamp, "v(ready)": ready}
    for name, final, tau in (("unit", 30e-6, 0.1 * US), ("unit_h", 10e-6, unit_h_tau),
                             ("v(xdut.xana.vcasn)", 3.4, 0.05 * US)):
        data[name] = final * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    return data


def test_powerup_counts():
    figures = post.powerup_figures(powerup_record())
    assert figures["ready_violations"] == 0
    assert figures["release_clocks"] == 3
    assert figures["clamp_clocks"] == 24
    assert figures["settle_clocks"] == 16
    assert figures["bias_error_pct"] < 1e-3


def test_powerup_catches_ready_in_clamp_and_slow_bias():
    figures = post.powerup_figures(powerup_record(ready_edge=20, clamp_edges=(3, 27)))
    assert figures["ready_violations"] > 0
    slow = post.powerup_figures(powerup_record(unit_h_tau=0.5 * US))
    swapped = powerup_record(unit_h_tau=0.5 * US)
    swapped["unit"], swapped["unit_h"] = swapped["unit_h"], swapped["unit"]
    assert post.powerup_figures(swapped)["bias_error_pct"] == pytest.approx(slow["bias_error_pct"])
    assert slow["bias_error_pct"] == pytest.approx(100 * np.exp(-40 * 50e-9 / 0.5e-6), rel=0.05)


def test_powerup_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        post.powerup(tmp_path)


# the powerup bench's copy with VDDH first

def vddh_first_record(vddh_start=0.0, vdd_start=5 * US, vip_peak=0.35, vin_peak=0.5, awake=()):
    """Each shifter's OUT low and OUTB at VDDH, except those named in awake, whose
    OUT follows VDDH and OUTB stays low."""
    t = np.linspace(0, 8 * US, 8001)
    vddh = ramp(t, vddh_start, vddh_start + 1 * US, 5.0)
    vdd = ramp(t, vdd_start, vdd_start + 1 * US, 1.8)
    bump = np.exp(-((t - 0.5 * US) / (0.1 * US)) ** 2)
    data = {"time": t, "v(vddh_first)": vddh, "v(vdd_late)": vdd,
            "v(xfirst.vip)": vip_peak * bump + 0.2 * vdd / 1.8,
            "v(xfirst.vin)": vin_peak * bump + 0.2 * vdd / 1.8}
    for name, (out, outb) in post.FIRST_SHIFTERS.items():
        data[out] = vddh if name in awake else np.zeros_like(t)
        data[outb] = np.zeros_like(t) if name in awake else vddh
    return data


def test_vddh_first_figures():
    figures = post.vddh_first_figures(vddh_first_record())
    assert figures["vip_max_v"] == pytest.approx(0.35, abs=1e-3)
    assert figures["vin_max_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["input_gate_max_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["vddh_first_awake_shifters"] == 0
    assert figures["vddh_lead_us"] == pytest.approx(5 + 0.05 / 1.8 - 0.999, abs=2e-3)
    swapped = post.vddh_first_figures(vddh_first_record(vip_peak=0.5, vin_peak=0.35))
    assert swapped["input_gate_max_v"] == pytest.approx(0.5, abs=1e-3)
    assert swapped["vip_max_v"] == pytest.approx(0.5, abs=1e-3)


def test_vddh_first_catches_a_high_input_gate_and_awake_shifters():
    figures = post.vddh_first_figures(vddh_first_record(vin_peak=2.5, awake=("clamp", "bias_en")))
    assert figures["input_gate_max_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["vddh_first_awake_shifters"] == 2
    for name in post.FIRST_SHIFTERS:
        assert post.vddh_first_figures(vddh_first_record(awake=(name,)))["vddh_first_awake_shifters"] == 1

    # both outputs low, as a latch left with both nodes high gives them, and OUTB
    # short of three quarters of VDDH
    record = vddh_first_record()
    record["v(xfirst.invb_h)"] = np.zeros_like(record["time"])
    record["v(xfirst.clampb_h)"] = 0.7 * record["v(vddh_first)"]
    record["v(xfirst.bias_enb_h)"] = 0.8 * record["v(vddh_first)"]
    record["v(xfirst.bias_en_h)"] = 0.05 * record["v(vddh_first)"]
    assert post.vddh_first_figures(record)["vddh_first_awake_shifters"] == 2


def test_vddh_first_rejects_vdd_first_and_missing_data(tmp_path):
    with pytest.raises(ValueError, match="not a VDDH-first power-up"):
        post.vddh_first_figures(vddh_first_record(vddh_start=5 * US, vdd_start=0.0))
    with pytest.raises(ValueError, match="not a VDDH-first power-up"):
        post.vddh_first_figures(vddh_first_record(vdd_start=0.5 * US))

    # a whole powerup record with the VDDH-first file missing, then garbled
    record = powerup_record()
    names = ["time", *post.POWERUP_TRACES]
    np.savetxt(tmp_path / "powerup.txt", np.column_stack([record[name] for name in names]),
               header=" ".join(names), comments="")
    with pytest.raises(ValueError, match="powerup_first.txt: no such data file"):
        post.powerup(tmp_path)
    (tmp_path / "powerup_first.txt").write_text("time v(vddh_first) v(vdd_late)\n0 0 0\n1e-6 5 0\n")
    with pytest.raises(ValueError, match=r"no vector 'v\(xfirst.vip\)'"):
        post.powerup(tmp_path)
