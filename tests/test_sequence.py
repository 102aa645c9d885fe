import importlib.util
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import (PHASES, crossing_times, release_kick, signed_excursion, sleep_entry_edges,
                     wake_phases)

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def square(t, edges, high=1.8):
    """A logic level that starts low and toggles at each edge, with 100 ps ramps."""
    level = np.zeros_like(t)
    for number, edge in enumerate(edges):
        ramp = np.clip((t - edge) / 0.1e-9 + 0.5, 0, 1)
        level = level + (ramp if number % 2 == 0 else -ramp)
    return high * level


# crossing_times

def test_crossings_rising_and_falling():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    v = np.array([0, 2, 0, 0, 4, 0.0])
    assert np.allclose(crossing_times(t, v, 1.0, True), [0.5, 3.25])
    assert np.allclose(crossing_times(t, v, 1.0, False), [1.5, 4.75])
    assert crossing_times(t, np.zeros(6), 1.0, True).size == 0


def test_crossings_reject():
    with pytest.raises(ValueError, match="v has 3 points but t has 2"):
        crossing_times([0, 1], [0, 1, 2], 0.5, True)
    with pytest.raises(ValueError, match="level must be a number"):
        crossing_times([0, 1], [0, 1], "half", True)


# wake_phases and sleep_entry_edges

RECORD = np.arange(0, 13200) * NS
BIAS_EDGES = [1102 * NS, 10802 * NS]
CLAMP_EDGES = [1102 * NS, 2852 * NS, 10602 * NS, 11802 * NS]
READY, EN_FALL = 3652 * NS, 10491 * NS


def phases(bias_edges=BIAS_EDGES, clamp_edges=CLAMP_EDGES, ready=READY, en_fall=EN_FALL):
    return wake_phases(RECORD, square(RECORD, bias_edges), square(RECORD, clamp_edges),
                       0.9, ready, en_fall)


def test_phases_of_a_wake_and_sleep_entry():
    windows = phases()
    expected = {
        "asleep": [(0, 1102)],
        "wake_edge": [(1102, 1302)],
        "clamp": [(1302, 2852)],
        "release": [(2852, 3652)],
        "sleep_entry": [(10602, 12802)],
    }
    assert set(windows) == set(PHASES)
    for phase, spans in expected.items():
        assert np.allclose(np.array(windows[phase]) / NS, spans, atol=1e-6), phase

    # the phases before ready tile the record up to it
    pieces = sorted(span for phase in PHASES if phase != "sleep_entry"
                    for span in windows[phase])
    assert pieces[0][0] == 0 and pieces[-1][1] == pytest.approx(READY)
    assert all(a[1] == b[0] for a, b in zip(pieces[:-1], pieces[1:]))


def test_wake_edge_starts_with_bias_not_clamp():
    # clamp 20 ns late: the wake edge still runs 200 ns from BIAS_EN
    windows = phases(clamp_edges=[1122 * NS] + CLAMP_EDGES[1:])
    assert np.allclose(np.array(windows["wake_edge"]) / NS, [(1102, 1302)])


def test_sleep_entry_edges():
    bias, clamp = square(RECORD, BIAS_EDGES), square(RECORD, CLAMP_EDGES)
    edges = sleep_entry_edges(RECORD, bias, clamp, 0.9, EN_FALL)
    assert np.allclose(np.array(edges) / NS, [10602, 10802, 11802])


@pytest.mark.parametrize("bias_edges, clamp_edges, ready, en_fall, match", [
    ([], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN never rises before READY"),
    (BIAS_EDGES, [1102 * NS], READY, EN_FALL, "CLAMP never falls before READY"),
    ([1102 * NS, 1500 * NS, 1650 * NS, 10802 * NS], CLAMP_EDGES, READY, EN_FALL,
     "BIAS_EN falls between its rise and READY"),
    (BIAS_EDGES, CLAMP_EDGES, 13300 * NS, EN_FALL, "t_ready .* lies outside the record"),
    (BIAS_EDGES, CLAMP_EDGES, READY, 3000 * NS, "t_en_fall .* must follow t_ready"),
    ([-1 * NS, 10802 * NS], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN is high at the start"),
    (BIAS_EDGES, [1102 * NS, 1250 * NS, 10602 * NS, 11802 * NS], READY, EN_FALL, "no clamp phase"),
    ([1102 * NS, 10550 * NS], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN falls before the clamp closes"),
    (BIAS_EDGES, CLAMP_EDGES[:3] + [10700 * NS], READY, EN_FALL, "the clamp opens before BIAS_EN falls"),
    (BIAS_EDGES, CLAMP_EDGES[:2], READY, EN_FALL, "the clamp never closes"),
    (BIAS_EDGES[:1], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN never falls"),
    (BIAS_EDGES, CLAMP_EDGES[:3], READY, EN_FALL, "the clamp never opens"),
    (BIAS_EDGES, CLAMP_EDGES[:3] + [12400 * NS], READY, EN_FALL, "short of 1 us"),
])
def test_phases_reject(bias_edges, clamp_edges, ready, en_fall, match):
    with pytest.raises(ValueError, match=match):
        phases(bias_edges, clamp_edges, ready, en_fall)


def test_phases_reject_garbled_trace():
    bias = square(RECORD, BIAS_EDGES)
    bias[50] = np.nan
    with pytest.raises(ValueError, match="bias_en holds NaN"):
        wake_phases(RECORD, bias, square(RECORD, CLAMP_EDGES), 0.9, READY, EN_FALL)
    with pytest.raises(ValueError, match="clamp has 12 points"):
        sleep_entry_edges(RECORD, square(RECORD, BIAS_EDGES), np.zeros(12), 0.9, EN_FALL)


# signed_excursion

@pytest.mark.parametrize("first, second, expected", [
    (0.03, -0.05, -0.05), (-0.05, 0.03, -0.05), (0.05, -0.03, 0.05), (-0.03, 0.05, 0.05)])
@pytest.mark.parametrize("order", [1, -1])
def test_signed_excursion(first, second, expected, order):
    t = np.linspace(0, 10e-6, 2001)

    def bump(center):
        return np.exp(-((t - center) / 0.2e-6) ** 2)

    ref = 2.5 + 0.01e6 * t
    v = ref + first * bump(2e-6) + second * bump(6e-6) + 0.2 * bump(9e-6)
    windows = [(1e-6, 3e-6), (5e-6, 7e-6)][::order]
    assert signed_excursion(t, v, ref, windows) == pytest.approx(expected, rel=1e-3)


def test_signed_excursion_short_window_uses_edges():
    t = np.array([0, 1, 2.0])
    v = np.array([0, -4, 2.0])
    assert signed_excursion(t, v, 0.0, [(0.25, 0.5)]) == pytest.approx(-2.0)
    assert signed_excursion(t, v, 1.0, [(1.5, 1.75)]) == pytest.approx(-2.0)


def test_signed_excursion_rejects():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="no windows"):
        signed_excursion(t, np.zeros(11), 0.0, [])
    with pytest.raises(ValueError, match="lies outside the record"):
        signed_excursion(t, np.zeros(11), 0.0, [(0.5, 1.5)])


# release_kick

def release_record(kick, settled):
    """OUT - VREF held at 0 by the clamp, a 50 mV step before its release at 1 us that
    must not count, a kick 40 ns after it, then the loop's settled level up to READY
    at 2 us and a 30 mV burst after it."""
    t = np.arange(0, 3000) * NS
    output = np.zeros_like(t)
    output[(t > 200 * NS) & (t < 300 * NS)] = -0.050
    output[(t > 1030 * NS) & (t < 1050 * NS)] = kick
    output[t >= 1200 * NS] = settled
    output[t > 2100 * NS] = 0.030
    return t, output


@pytest.mark.parametrize("kick, settled, expected", [
    (0.010, 0.004, 0.006), (-0.010, -0.004, 0.006), (0.010, -0.004, 0.014),
    (-0.010, 0.004, 0.014), (0.002, 0.004, 0.0)])
def test_release_kick(kick, settled, expected):
    t, output = release_record(kick, settled)
    assert release_kick(t, output, 1000 * NS, 2000 * NS) == pytest.approx(expected, abs=1e-9)


def test_release_kick_rejects():
    t, output = release_record(0.010, 0.004)
    with pytest.raises(ValueError, match="must come before READY"):
        release_kick(t, output, 2000 * NS, 1000 * NS)
    with pytest.raises(ValueError, match="must come before READY"):
        release_kick(t, output, 1000 * NS, 4000 * NS)
    output[1500] = np.nan
    with pytest.raises(ValueError, match="output holds NaN"):
        release_kick(t, output, 1000 * NS, 2000 * NS)
    with pytest.raises(ValueError, match="output has 10 points"):
        release_kick(t, output[:10], 1000 * NS, 2000 * NS)


# the transmit post-processing on a synthetic run

def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock(t):
    """The bench clock: 1.8 V, 50 ns period, rising through half at 1 ns."""
    return 1.8 * (((t / NS - 1) % 50) < 25)


def write_transmit_run(folder, edges_text=None, sleep_steps=(-0.006, 0.004)):
    t = np.arange(0, 13200) * NS
    vref = np.full_like(t, 2.5)
    offset = np.zeros_like(t)
    for start, stop, value in [(500, 600, -0.010), (1150, 1200, 0.020), (1550, 1600, -0.030),
                               (2000, 2100, -0.004), (3000, 3100, 0.006), (10520, 10580, 0.035),
                               (10650, 10700, sleep_steps[0]), (12000, 12100, sleep_steps[1]),
                               (12900, 12950, 0.040)]:
        offset[(t > start * NS) & (t < stop * NS)] = value
    offset += 0.002 * ((t > 3400 * NS) & (t < 10500 * NS))
    burst = (t >= 4e-6) & (t <= 10e-6)
    source = np.where(burst, 0.1 * np.sin(2 * np.pi * 2e6 * t), 0.0)
    out = vref + offset + 10 * source
    bias = square(t, BIAS_EDGES)
    clamp = square(t, CLAMP_EDGES)
    rows = np.column_stack([t, out, vref, 0.9 + source / 2, 0.9 - source / 2, bias, clamp, clock(t)])
    header = "time v(out) v(vref) v(dp) v(dn) v(xdut.bias_en) v(xdut.clamp) v(clk)"
    np.savetxt(folder / "transmit.txt", rows, header=header, comments="", fmt="%.12e")
    if edges_text is None:
        edges_text = ("t_en_rise = 1.521e-06\nt_ready = 3.652e-06\n"
                      "t_en_fall = 1.0491e-05\nhalf = 9.0e-01\n")
    (folder / "edges.txt").write_text(edges_text)


def test_transmit_figures(tmp_path, capsys):
    write_transmit_run(tmp_path)
    load_post().transmit(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the step between EN falling and the clamp closing counts in ref_error
    # alone, and nothing after the sleep entry's window counts at all
    expected = {"asleep_mv": -10, "wake_edge_mv": 20, "clamp_mv": -30, "release_mv": 6,
                "sleep_entry_mv": -6, "out_at_ready_mv": 2, "release_kick_mv": 4, "ref_error_mv": 35,
                "wake_us": 3.652 - 1.521}
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, abs=1e-3), name
    assert float(figures["gain_db"]) == pytest.approx(20, abs=0.01)
    clocks = {"clamp_clocks": 35, "settle_clocks": 16, "hold_clocks": 4, "wind_clocks": 20}
    for name, value in clocks.items():
        assert figures[name] == str(value), name
    assert "asleep_again_mv" not in figures


@pytest.mark.parametrize("steps, expected", [
    ((-0.006, 0.004), -6), ((0.004, -0.006), -6), ((0.006, -0.004), 6), ((-0.004, 0.006), 6)])
def test_sleep_entry_worst_either_order(tmp_path, capsys, steps, expected):
    write_transmit_run(tmp_path, sleep_steps=steps)
    load_post().transmit(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sleep_entry_mv"]) == pytest.approx(expected, abs=1e-3)


def test_transmit_rejects_missing_edge(tmp_path):
    write_transmit_run(tmp_path, "t_en_rise = 1.55e-06\nt_ready = 3.65e-06\nt_en_fall = 1.05e-05\n")
    with pytest.raises(SystemExit, match="half missing from edges.txt"):
        load_post().transmit(tmp_path)


def test_transmit_rejects_missing_data(tmp_path):
    write_transmit_run(tmp_path)
    (tmp_path / "transmit.txt").unlink()
    with pytest.raises(ValueError, match="no such data file"):
        load_post().transmit(tmp_path)


def test_transmit_rejects_record_without_clock(tmp_path):
    write_transmit_run(tmp_path)
    path = tmp_path / "transmit.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(ValueError, match=r"no vector 'v\(clk\)'"):
        load_post().transmit(tmp_path)


# sleep_entry_figures

def sleep_record(first, second, after):
    t = np.arange(0, 5e-6 + 0.5e-9, 1e-9)
    output = np.full(t.size, -6e-3)
    output[(t >= 1e-6) & (t < 2e-6)] = 10e-3
    output[(t >= 2e-6) & (t < 2.05e-6)] = 10e-3
    output[(t >= 2.05e-6) & (t < 3e-6)] = 0.0
    output[(t >= 2.5e-6) & (t < 2.6e-6)] = first
    output[(t >= 2.7e-6) & (t < 2.8e-6)] = second
    output[t >= 3e-6] = after
    return t, output


@pytest.mark.parametrize("first, second", [(4e-3, -3e-3), (-3e-3, 4e-3), (-4e-3, 3e-3)])
def test_sleep_entry_hold_is_largest_magnitude_after_settling(first, second):
    t, output = sleep_record(first, second, -4e-3)
    hold, left = measure.sleep_entry_figures(t, output, 2e-6, 3e-6, 1e-6)
    assert hold == pytest.approx(4e-3)
    assert left == pytest.approx(2e-3)


def test_sleep_entry_left_is_from_the_asleep_level():
    t, output = sleep_record(1e-3, -1e-3, -9e-3)
    hold, left = measure.sleep_entry_figures(t, output, 2e-6, 3e-6, 1e-6)
    assert hold == pytest.approx(1e-3)
    assert left == pytest.approx(-3e-3)


def test_sleep_entry_figures_reject():
    t, output = sleep_record(1e-3, -1e-3, -6e-3)
    with pytest.raises(ValueError, match="within the 100 ns"):
        measure.sleep_entry_figures(t, output, 2e-6, 2.05e-6, 1e-6)
    with pytest.raises(ValueError, match="record ends"):
        measure.sleep_entry_figures(t, output, 2e-6, 4.5e-6, 1e-6)
    with pytest.raises(ValueError, match="asleep stretch"):
        measure.sleep_entry_figures(t, output, 2e-6, 3e-6, 50e-9)
    with pytest.raises(ValueError):
        measure.sleep_entry_figures(t, output[:-5], 2e-6, 3e-6, 1e-6)
