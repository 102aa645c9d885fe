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


RESTARTS = [(8e-6, 8.05e-6), (9.55e-6, 9.75e-6), (11.25e-6, 12.25e-6)]
PART = 0.5


def bias_record(ramp_taus, wake_taus, restart_taus=None, ramp_level=1.0, end_level=1.0,
                bias_en_falls=True, restarts=RESTARTS):
    """Rails rise in 1 us, BIAS_EN falls at 4 us and rises at 6 us, then is low
    over each span of restarts. Each trace settles exponentially from zero after
    the rails are valid and after BIAS_EN rises at 6 us, and from PART of its
    level after each restart."""
    t = ragged_time(13.75e-6, 27500)
    data = {"time": t,
            "v(vdd)": VDD * np.clip(t / 1e-6, 0, 1),
            "v(vddh)": VDDH * np.clip(t / 1e-6, 0, 1)}
    spans = [(4e-6, 6e-6)] + list(restarts) if bias_en_falls else []
    low = np.ones_like(t)
    for fall, rise in spans:
        low = low * np.interp(t, [fall, fall + 2e-9, rise, rise + 2e-9], [1, 0, 0, 1])
    data["v(bias_en)"] = data["v(vdd)"] * low
    restart_taus = restart_taus or [wake_taus] * len(restarts)
    for name, final in FINAL.items():
        ramp = ramp_level * final * (1 - np.exp(-np.clip(t - RAILS, 0, None) / ramp_taus[name]))
        end = end_level * final
        trace = np.where(t < 4.001e-6, ramp, 0.0)
        trace = np.where(t >= WAKE, end * (1 - np.exp(-np.clip(t - WAKE, 0, None) / wake_taus[name])), trace)
        for (fall, rise), taus in zip(restarts, restart_taus):
            start = rise + 1e-9
            trace = np.where((t >= fall + 1e-9) & (t < start), PART * end, trace)
            trace = np.where(t >= start, end - (1 - PART) * end * np.exp(-np.clip(t - start, 0, None) / taus[name]),
                             trace)
        data[name] = trace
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
    assert figures["restart_settle_us"] == pytest.approx([120e-3 * np.log(100 * (1 - PART))] * 3, rel=0.01)
    assert figures["unit_ua"] == pytest.approx(30.0, rel=1e-3)
    assert figures["unit_h_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vcasn_v"] == pytest.approx(3.4, rel=1e-3)


@pytest.mark.parametrize("slow", [0, 2])
def test_restarts_each_judged(slow):
    restart_taus = [taus(40e-9, 40e-9)] * 3
    restart_taus[slow] = taus(40e-9, 40e-9, 150e-9)
    figures = post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), restart_taus))
    expected = [40e-3 * np.log(100 * (1 - PART))] * 3
    expected[slow] = 150e-3 * np.log(100 * (1 - PART))
    assert figures["restart_settle_us"] == pytest.approx(expected, rel=0.01)


def test_startup_slow_cascode_gate():
    figures = post.startup_figures(bias_record(taus(40e-9, 40e-9, 150e-9), taus(40e-9, 40e-9)))
    assert figures["ramp_settle_us"] == pytest.approx(150e-3 * np.log(100), rel=0.01)
    assert figures["settle_us"] == pytest.approx(40e-3 * np.log(100), rel=0.01)


@pytest.mark.parametrize("options, ramp_window, wake_window", [
    ({"end_level": 1e-3}, 4.001 - 0.999, 8.001 - 6.001),
    ({"ramp_level": 0.8}, 4.001 - 0.999, None),
])
def test_startup_unsettled_takes_window(options, ramp_window, wake_window):
    figures = post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), **options))
    assert figures["ramp_settle_us"] == pytest.approx(ramp_window, rel=1e-3)
    if wake_window is None:
        assert figures["settle_us"] == pytest.approx(40e-3 * np.log(100), rel=0.01)
    else:
        assert figures["settle_us"] == pytest.approx(wake_window, rel=1e-3)
        assert figures["restart_settle_us"] == pytest.approx([9.551 - 8.051, 11.251 - 9.751, 13.75 - 12.251],
                                                             rel=1e-3)


def test_restart_unsettled_at_next_fall_takes_window():
    restart_taus = [taus(40e-9, 40e-9), taus(40e-9, 600e-9), taus(40e-9, 40e-9)]
    figures = post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), restart_taus))
    assert figures["restart_settle_us"][1] == pytest.approx(11.251 - 9.751, rel=1e-3)


def test_startup_rejects_missing_edge():
    with pytest.raises(SystemExit, match="falls through"):
        post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), bias_en_falls=False))
    with pytest.raises(SystemExit, match="no restart is recorded"):
        post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9), restarts=[]))
    with pytest.raises(SystemExit, match="rises through"):
        post.startup_figures(bias_record(taus(40e-9, 40e-9), taus(40e-9, 40e-9),
                                         restarts=[(8e-6, 8.05e-6), (13e-6, 14e-6)]))


def test_startup_rejects_missing_or_short_file(tmp_path):
    with pytest.raises(ValueError, match="no such data file"):
        post.startup(tmp_path)
    (tmp_path / "startup.txt").write_text(" time v(vdd) v(vddh) v(bias_en) v(vcasn) unit\n0 0 0 0 0 0\n1 1 1 1 1 1\n")
    with pytest.raises(ValueError, match="no vector 'unit_h'"):
        post.startup(tmp_path)


FRAME = 14e-6
BURST_CENTRE = 6.14e-6


def pair_record(straight=(1.0, 0.02), inverted=(-0.99, 0.01), readies=(2.67e-6, 2.67e-6),
                bumps=((2.0e-6, 0.025), (13.5e-6, -0.035)), inv_q_high=True):
    """Two frames: EN high from 0.54 us and READY at readies[k] after it, a 2 MHz
    Gaussian burst b(t) centred 6.14 us into each, sent as gain b + k b^2 with
    (gain, k) given for each frame, and narrow bumps (time, volts) on OUT."""
    t = ragged_time(28e-6, 120000)
    data = {"time": t, "v(vref)": np.full_like(t, 2.5)}
    en = np.zeros_like(t)
    ready = np.zeros_like(t)
    output = np.zeros_like(t)
    code = np.zeros_like(t)
    for number, (gain, square) in enumerate((straight, inverted)):
        start = number * FRAME
        en += np.interp(t, start + np.array([0.54e-6, 0.542e-6, 12.14e-6, 12.142e-6]), [0, VDD, VDD, 0])
        ready += np.interp(t, start + np.array([0.54e-6 + readies[number], 0.542e-6 + readies[number],
                                                12.14e-6, 12.142e-6]), [0, VDD, VDD, 0])
        burst = post.measure.gaussian_burst(t, post.F0, 1.0, start + BURST_CENTRE, 0.75e-6)
        output += gain * burst + square * burst ** 2
        code += burst
    for time, height in bumps:
        output += height * np.exp(-((t - time) / 10e-9) ** 2)
    data["v(out)"] = data["v(vref)"] + output
    data["v(dp)"] = 0.9 + 0.05 * code
    data["v(dn)"] = 0.9 - 0.05 * code
    data["v(en)"] = en
    data["v(ready)"] = ready
    data["v(xdut.inv_q)"] = np.where(t > 14.6e-6, VDD, 0.0) if inv_q_high else np.zeros_like(t)
    return data


def test_pair_known_answer():
    figures = post.inverted_figures(pair_record())
    assert figures["hd2_straight_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd2_inverted_dbc"] == pytest.approx(20 * np.log10(0.005 / 0.99), abs=0.1)
    assert figures["pair_hd2_dbc"] == pytest.approx(20 * np.log10(0.005 / 1.99), abs=0.1)
    assert figures["pair_sum_residual_db"] == pytest.approx(-40.0, abs=0.1)
    assert figures["frame_us"] == pytest.approx(14.0, abs=1e-3)


@pytest.mark.parametrize("readies, bumps, wake, hold", [
    ((2.13e-6, 2.40e-6), ((2.0e-6, 0.025), (13.5e-6, -0.035)), 2.40, 35.0),
    ((2.40e-6, 2.13e-6), ((2.0e-6, -0.035), (13.5e-6, 0.025)), 2.40, 35.0),
    ((2.13e-6, 2.13e-6), ((27.0e-6, 0.045), (13.5e-6, 0.025)), 2.13, 45.0),
])
def test_pair_wake_and_hold_take_the_worse_frame(readies, bumps, wake, hold):
    figures = post.inverted_figures(pair_record(readies=readies, bumps=bumps))
    assert figures["wake_us"] == pytest.approx(wake, rel=1e-3)
    assert figures["ref_error_mv"] == pytest.approx(hold, rel=0.01)


def test_pair_burst_is_not_held():
    # the 1 V bursts lie outside every hold window
    figures = post.inverted_figures(pair_record(bumps=((2.0e-6, 0.012),)))
    assert figures["ref_error_mv"] == pytest.approx(12.0, rel=0.01)


def test_pair_rejects_wrong_polarity_and_missing_frame(tmp_path):
    with pytest.raises(SystemExit, match="INV_Q is not high through frame 2"):
        post.inverted_figures(pair_record(inv_q_high=False))
    data = pair_record()
    data["v(en)"] = np.where(data["time"] > FRAME, 0.0, data["v(en)"])
    with pytest.raises(SystemExit, match="expected two frames"):
        post.inverted_figures(data)
    with pytest.raises(ValueError, match="no such data file"):
        post.inverted(tmp_path)


STEPS = [0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6, 10e6, 12e6, 15e6, 20e6]
POLE = 5e6


def pole_gain(frequency):
    return 10 / np.sqrt(1 + (frequency / POLE) ** 2)


def write_step(folder, index, frequency, gain, periods=4, kick=0.5):
    """One step of the sweep as the deck writes it: 0.2 Vpp from the DAC and OUT at
    the given gain, its amplitude kicked up at the start and back within two periods."""
    t = ragged_time(periods / frequency, int(periods * 100), seed=index)
    dac = 0.1 * np.sin(2 * np.pi * frequency * t)
    decay = 1 + kick * np.exp(-t * frequency * 5)
    out = 2.5 + 0.01 + gain * decay * dac
    columns = [t, out, np.full_like(t, 2.5), 0.9 + dac / 2, 0.9 - dac / 2, np.full_like(t, frequency)]
    lines = [" time v(out) v(vref) v(dp) v(dn) stimulus_hz"]
    lines += [" ".join(f"{value:.12g}" for value in row) for row in zip(*columns)]
    (folder / f"bandwidth_{index}").write_text("\n".join(lines) + "\n")


def write_sweep(folder, gains):
    for index, (frequency, gain) in enumerate(zip(STEPS, gains)):
        write_step(folder, index, frequency, gain)


def test_bandwidth_points_fit_the_last_periods(tmp_path):
    write_sweep(tmp_path, [pole_gain(frequency) for frequency in STEPS])
    frequencies, gains = post.bandwidth_points(tmp_path)
    assert frequencies == STEPS
    assert gains == pytest.approx([20 * np.log10(pole_gain(frequency)) for frequency in STEPS], abs=0.005)


@pytest.mark.parametrize("count", [7, 13])
def test_bandwidth_of_a_sweep_stopped_past_the_fall(tmp_path, capsys, count):
    # 5 MHz is 2.97 dB and 6 MHz 3.83 dB under the first step, so the crossing
    # lies 0.038 of the way from 5 to 6 MHz in log frequency
    write_sweep(tmp_path, [pole_gain(frequency) for frequency in STEPS[:count]])
    post.bandwidth(tmp_path)
    printed = capsys.readouterr().out
    assert printed.startswith("f3db_mhz = ")
    assert float(printed.split("=")[1]) == pytest.approx(5.035, abs=0.002)


def test_bandwidth_rejects_missing_or_garbled_steps(tmp_path):
    with pytest.raises(SystemExit, match="no bandwidth_N data"):
        post.bandwidth_points(tmp_path)

    write_sweep(tmp_path, [pole_gain(frequency) for frequency in STEPS[:4]])
    (tmp_path / "bandwidth_2").unlink()
    with pytest.raises(SystemExit, match="bandwidth_0 to bandwidth_2"):
        post.bandwidth_points(tmp_path)

    write_step(tmp_path, 2, STEPS[2], pole_gain(STEPS[2]))
    text = (tmp_path / "bandwidth_1").read_text().splitlines()
    text[5] = text[5].replace(" ", " x", 1)
    (tmp_path / "bandwidth_1").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="line 6: non-numeric field"):
        post.bandwidth_points(tmp_path)

    write_step(tmp_path, 1, STEPS[1], pole_gain(STEPS[1]), periods=1.5)
    with pytest.raises(ValueError, match="fewer than the 2 requested"):
        post.bandwidth_points(tmp_path)


def test_bandwidth_rejects_a_sweep_that_never_falls(tmp_path):
    write_sweep(tmp_path, [pole_gain(frequency) for frequency in STEPS[:5]])
    with pytest.raises(ValueError, match="bandwidth lies above the sweep's 4e\\+06 Hz"):
        post.bandwidth(tmp_path)
