import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import PHASES, crossing_times, signed_excursion, wake_phases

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


# wake_phases

RECORD = np.arange(0, 12000) * NS
BIAS_EDGES = [1100 * NS, 1500 * NS, 1650 * NS]
CLAMP_EDGES = [1100 * NS, 1500 * NS, 1650 * NS, 2850 * NS]
READY, EN_FALL = 3650 * NS, 10500 * NS


def phases(bias_edges=BIAS_EDGES, clamp_edges=CLAMP_EDGES, ready=READY, en_fall=EN_FALL):
    return wake_phases(RECORD, square(RECORD, bias_edges), square(RECORD, clamp_edges),
                       0.9, ready, en_fall)


def test_phases_of_a_wake_with_a_runt():
    windows = phases()
    expected = {
        "asleep": [(0, 1100)],
        "wake_edge": [(1100, 1300), (1650, 1850)],
        "clamp": [(1300, 1500), (1850, 2850)],
        "asleep_again": [(1500, 1650)],
        "release": [(2850, 3650)],
        "sleep_entry": [(10500, 11500)],
    }
    assert set(windows) == set(PHASES)
    for phase, spans in expected.items():
        assert np.allclose(np.array(windows[phase]) / NS, spans, atol=1e-6), phase

    # the phases before ready tile the record up to it
    pieces = sorted(span for phase in PHASES if phase != "sleep_entry"
                    for span in windows[phase])
    assert pieces[0][0] == 0 and pieces[-1][1] == pytest.approx(READY)
    assert all(a[1] == b[0] for a, b in zip(pieces[:-1], pieces[1:]))


def test_phases_without_a_runt():
    windows = phases(BIAS_EDGES[:1], [1100 * NS, 2100 * NS])
    assert windows["asleep_again"] == []
    assert np.allclose(np.array(windows["clamp"]) / NS, [(1300, 2100)])
    assert np.allclose(np.array(windows["release"]) / NS, [(2100, 3650)])


def test_wake_edge_starts_with_bias_not_clamp():
    # clamp 20 ns late: the wake edge still runs 200 ns from BIAS_EN
    windows = phases(BIAS_EDGES[:1], [1120 * NS, 2100 * NS])
    assert np.allclose(np.array(windows["wake_edge"]) / NS, [(1100, 1300)])


@pytest.mark.parametrize("bias_edges, clamp_edges, ready, en_fall, match", [
    ([], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN never rises before READY"),
    (BIAS_EDGES, [1100 * NS], READY, EN_FALL, "CLAMP never falls before READY"),
    (BIAS_EDGES + [3000 * NS], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN is not high"),
    (BIAS_EDGES, CLAMP_EDGES, 13000 * NS, EN_FALL, "t_ready .* lies outside the record"),
    (BIAS_EDGES, CLAMP_EDGES, READY, 3000 * NS, "t_en_fall .* must follow t_ready"),
    (BIAS_EDGES, CLAMP_EDGES, READY, 11500 * NS, "leave 1e-06 of record"),
    ([-1 * NS], CLAMP_EDGES, READY, EN_FALL, "BIAS_EN is high at the start"),
    (BIAS_EDGES[:1], [1100 * NS, 1250 * NS], READY, EN_FALL, "no clamp phase"),
])
def test_phases_reject(bias_edges, clamp_edges, ready, en_fall, match):
    with pytest.raises(ValueError, match=match):
        phases(bias_edges, clamp_edges, ready, en_fall)


def test_phases_reject_garbled_trace():
    bias = square(RECORD, BIAS_EDGES)
    bias[50] = np.nan
    with pytest.raises(ValueError, match="bias_en holds NaN"):
        wake_phases(RECORD, bias, square(RECORD, CLAMP_EDGES), 0.9, READY, EN_FALL)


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


# the transmit post-processing on a synthetic run

def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_transmit_run(folder, edges_text=None):
    t = np.arange(0, 11600) * NS
    vref = np.full_like(t, 2.5)
    offset = np.zeros_like(t)
    offset[(t > 500 * NS) & (t < 600 * NS)] = -0.010
    offset[(t > 1150 * NS) & (t < 1200 * NS)] = 0.020
    offset[(t > 2000 * NS) & (t < 2100 * NS)] = -0.004
    offset[(t > 1550 * NS) & (t < 1600 * NS)] = -0.030
    offset[(t > 3000 * NS) & (t < 3100 * NS)] = 0.006
    offset[(t > 10800 * NS) & (t < 10900 * NS)] = -0.008
    offset += 0.002 * (t > 3400 * NS)
    burst = (t >= 4e-6) & (t <= 10e-6)
    source = np.where(burst, 0.1 * np.sin(2 * np.pi * 2e6 * t), 0.0)
    out = vref + offset + 10 * source
    bias = square(t, BIAS_EDGES)
    clamp = square(t, CLAMP_EDGES)
    rows = np.column_stack([t, out, vref, 0.9 + source / 2, 0.9 - source / 2, bias, clamp])
    header = "time v(out) v(vref) v(dp) v(dn) v(xdut.bias_en) v(xdut.clamp)"
    np.savetxt(folder / "transmit.txt", rows, header=header, comments="", fmt="%.12e")
    if edges_text is None:
        edges_text = ("t_en_rise = 1.55e-06\nt_ready = 3.65e-06\n"
                      "t_en_fall = 1.05e-05\nhalf = 9.0e-01\n")
    (folder / "edges.txt").write_text(edges_text)


def test_transmit_figures(tmp_path, capsys):
    write_transmit_run(tmp_path)
    load_post().transmit(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = {"asleep_mv": -10, "wake_edge_mv": 20, "clamp_mv": -4, "asleep_again_mv": -30,
                "release_mv": 6, "sleep_entry_mv": -6, "out_at_ready_mv": 2, "ref_error_mv": 30}
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, abs=1e-3), name
    assert float(figures["gain_db"]) == pytest.approx(20, abs=0.01)


def test_transmit_rejects_missing_edge(tmp_path):
    write_transmit_run(tmp_path, "t_en_rise = 1.55e-06\nt_ready = 3.65e-06\nt_en_fall = 1.05e-05\n")
    with pytest.raises(SystemExit, match="half missing from edges.txt"):
        load_post().transmit(tmp_path)


def test_transmit_rejects_missing_data(tmp_path):
    write_transmit_run(tmp_path)
    (tmp_path / "transmit.txt").unlink()
    with pytest.raises(ValueError, match="no such data file"):
        load_post().transmit(tmp_path)
