"""Figures of the burst and sweep benches, from the data files that their decks write."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

F0 = 2e6
BURST_START = 4e-6
BURST_SPAN = 6e-6
SETTLE_TOLERANCE = 0.01
BIAS_TOLERANCE = 0.01
BIAS_TRACES = ("unit", "unit_h", "v(vcasn)")
POWERUP_BIAS = ("unit", "unit_h", "v(xdut.xana.vcasn)")
RAIL_VALID = 0.999
STARTED_UA = 5.0
SWEEP_FIT_CYCLES = 2


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("error: SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def burst_hd2(path):
    """HD2 of the 2 MHz burst on OUT - VREF in one wrdata record."""
    data = measure.read_wrdata(path, ["time", "v(out)", "v(vref)"])
    return measure.hd2_dbc(data["time"], data["v(out)"] - data["v(vref)"], F0)


def hd2(folder):
    print(f"hd2_dbc = {burst_hd2(folder / 'hd2.txt'):.3f}")


def bandwidth_points(folder):
    """Frequency and closed-loop gain in dB of each step of one stepped-sine run."""
    files = sorted(folder.glob("bandwidth_[0-9]*"), key=lambda path: int(path.name.split("_")[1]))
    if not files:
        raise SystemExit(f"error: no bandwidth_N data in {folder}")
    if [int(path.name.split("_")[1]) for path in files] != list(range(len(files))):
        raise SystemExit(f"error: the steps in {folder} are not bandwidth_0 to bandwidth_{len(files) - 1}")
    frequencies, gains = [], []
    for path in files:
        data = measure.read_wrdata(path, ["time", "v(out)", "v(vref)", "v(dp)", "v(dn)", "stimulus_hz"])
        frequency = float(data["stimulus_hz"][0])
        time = data["time"]
        output = measure.sine_amplitude(time, data["v(out)"] - data["v(vref)"], frequency, SWEEP_FIT_CYCLES)
        source = measure.sine_amplitude(time, data["v(dp)"] - data["v(dn)"], frequency, SWEEP_FIT_CYCLES)
        frequencies.append(frequency)
        gains.append(20 * math.log10(output / source))
    return frequencies, gains


def bandwidth(folder):
    frequencies, gains = bandwidth_points(folder)
    print(f"f3db_mhz = {measure.f3db_hz(frequencies, gains) / 1e6:.3f}")


def read_figures(path):
    figures = {}
    if not path.exists():
        raise SystemExit(f"error: {path} is missing")
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            figures[name.strip()] = float(value.split()[0])
    return figures


def transmit(folder):
    edges = read_figures(folder / "edges.txt")
    for name in ("t_en_rise", "t_ready", "t_en_fall", "half"):
        if name not in edges:
            raise SystemExit(f"error: {name} missing from edges.txt")
    data = measure.read_wrdata(folder / "transmit.txt",
                               ["time", "v(out)", "v(vref)", "v(dp)", "v(dn)",
                                "v(xdut.bias_en)", "v(xdut.clamp)", "v(clk)"])
    time = data["time"]
    output = data["v(out)"] - data["v(vref)"]
    source = data["v(dp)"] - data["v(dn)"]
    bias_en = data["v(xdut.bias_en)"]
    clamp = data["v(xdut.clamp)"]
    half = edges["half"]

    # quiet record before the burst gives the settled value
    quiet = (time >= BURST_START - 0.2e-6) & (time <= BURST_START)
    if not quiet.any():
        raise SystemExit("error: no samples before the burst")
    before = time <= BURST_START
    settled = output[quiet].mean()
    settle = measure.settling_time(time[before], output[before], edges["t_en_rise"], settled, SETTLE_TOLERANCE)
    wake = max(edges["t_ready"] - edges["t_en_rise"], settle)

    # asleep and waking, then the whole sleep entry
    phases = measure.wake_phases(time, bias_en, clamp, half, edges["t_ready"], edges["t_en_fall"])
    sleep_end = phases["sleep_entry"][0][1]
    windows = [(time[0], edges["t_ready"]), (edges["t_en_fall"], sleep_end)]
    excursion = measure.max_excursion(time, output, 0.0, windows)
    phase_excursions = {phase: measure.signed_excursion(time, output, 0.0, windows)
                        for phase, windows in phases.items()}
    at_ready = float(np.interp(edges["t_ready"], time, output))
    kick = measure.release_kick(time, output, phases["release"][0][0], edges["t_ready"])

    # clock edges of each step, from the sequencer's outputs on transistors
    clock = data["v(clk)"]
    edges_between = lambda start, stop: measure.rising_edges(time, clock, half, start, stop).size  # noqa: E731
    clamp_rise = crossing(time, clamp, half, time[0], True)
    clamp_fall = phases["release"][0][0]
    close, bias_off, opening = measure.sleep_entry_edges(time, bias_en, clamp, half, edges["t_en_fall"])
    hold, left = measure.sleep_entry_figures(time, output, close, opening, phases["asleep"][0][1])
    clocks = {"clamp_clocks": edges_between(clamp_rise, clamp_fall),
              "settle_clocks": edges_between(clamp_fall, edges["t_ready"]),
              "hold_clocks": edges_between(close, bias_off),
              "wind_clocks": edges_between(bias_off, opening)}

    burst = (time >= BURST_START) & (time <= BURST_START + BURST_SPAN)
    gain = measure.gain_db(time[burst], source[burst], output[burst], F0)

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"wake_us = {wake * 1e6:.4f}")
    print(f"ref_error_mv = {excursion * 1e3:.3f}")
    for phase in measure.PHASES:
        print(f"{phase}_mv = {phase_excursions[phase] * 1e3:.3f}")
    print(f"sleep_hold_mv = {hold * 1e3:.3f}")
    print(f"sleep_left_mv = {abs(left) * 1e3:.3f}")
    print(f"out_at_ready_mv = {at_ready * 1e3:.3f}")
    print(f"release_kick_mv = {kick * 1e3:.3f}")
    print(f"gain_db = {gain:.3f}")
    for name, value in clocks.items():
        print(f"{name} = {value}")


def crossing(time, signal, level, start, rising):
    """First time after start at which signal crosses level in the given direction."""
    times = measure.crossing_times(time, signal, level, rising)
    times = times[times >= start]
    if not times.size:
        direction = "rises" if rising else "falls"
        raise SystemExit(f"error: no sample after {start:.9g} s where the signal {direction} through {level:.6g}")
    return float(times[0])


def settling_in_window(time, values, start, stop, final, tolerance):
    """Settling time from start within the record up to stop. A trace still
    outside final +/- tolerance at stop is given the whole window, stop - start."""
    part = time <= stop
    if abs(values[part][-1] - final) > tolerance:
        return stop - start
    return measure.settling_time(time[part], values[part], start, final, tolerance)


def startup_figures(data):
    """Settling of the bias after the rails rise with BIAS_EN high, after BIAS_EN
    rises from sleep, and after each restart, BIAS_EN high again soon after falling."""
    time = data["time"]
    vdd = data["v(vdd)"][-1]
    bias_en = data["v(bias_en)"]

    rails = max(crossing(time, data[rail], RAIL_VALID * data[rail][-1], time[0], True)
                for rail in ("v(vdd)", "v(vddh)"))
    sleep = crossing(time, bias_en, vdd / 2, rails, False)
    wake = crossing(time, bias_en, vdd / 2, sleep, True)
    falls = measure.crossing_times(time, bias_en, vdd / 2, False)
    falls = falls[falls > wake]
    if not falls.size:
        raise SystemExit(f"error: BIAS_EN never falls after {wake:.9g} s, so no restart is recorded")
    windows = {"ramp_settle_us": [(rails, sleep)], "settle_us": [(wake, falls[0])], "restart_settle_us": []}
    for number, fall in enumerate(falls):
        restart = crossing(time, bias_en, vdd / 2, fall, True)
        stop = falls[number + 1] if number + 1 < falls.size else time[-1]
        windows["restart_settle_us"].append((restart, stop))

    # operating point, from the last 0.1 us
    tail = time >= time[-1] - 0.1e-6
    final = {name: data[name][tail].mean() for name in BIAS_TRACES}
    started = min(final["unit"], final["unit_h"]) * 1e6 >= STARTED_UA

    # every start is judged against the one operating point, so a start into
    # another state, or none, takes its whole window and fails the 1 us bound
    figures = {}
    for label, spans in windows.items():
        values = []
        for start, stop in spans:
            if not started:
                values.append((stop - start) * 1e6)
                continue
            values.append(max(settling_in_window(time, data[name], start, stop, final[name],
                                                 BIAS_TOLERANCE * abs(final[name]))
                              for name in BIAS_TRACES) * 1e6)
        figures[label] = values if label == "restart_settle_us" else values[0]
    figures["unit_ua"] = final["unit"] * 1e6
    figures["unit_h_ua"] = final["unit_h"] * 1e6
    figures["vcasn_v"] = final["v(vcasn)"]
    return figures


def startup(folder):
    data = measure.read_wrdata(folder / "startup.txt", ["v(vdd)", "v(vddh)", "v(bias_en)", *BIAS_TRACES])

    # signoff judges every value printed under a name, so each restart prints
    # under the row's name once
    for name, value in startup_figures(data).items():
        for number in (value if isinstance(value, list) else [value]):
            print(f"{name} = {number:.4f}")


POR_COPIES = 8
POWER_UPS = {"together_fast": 0, "vdd_first_fast": 1, "vddh_first_fast": 2,
             "together_slow": 3, "vdd_first_slow": 4, "vddh_first_slow": 5}


def por_figures(data):
    """Thresholds and releases of the power-on reset, from the copies of benches/por.sp."""
    time = data["time"]
    trace = {name: [data[f"v({name}{copy})"] for copy in range(POR_COPIES)]
             for name in ("vdd", "vddh", "por_n")}
    figures = {}
    for case, copy in POWER_UPS.items():
        up = measure.power_up(time, trace["vdd"][copy], trace["vddh"][copy], trace["por_n"][copy])
        figures[f"releases_{case}"] = up["releases"]
        figures[f"release_vdd_v_{case}"] = up["vdd"]
        figures[f"release_vddh_v_{case}"] = up["vddh"]

    # each threshold from the copy in which only that rail moves slowly
    figures["vdd_rise_v"] = figures["release_vdd_v_vddh_first_slow"]
    figures["vddh_rise_v"] = figures["release_vddh_v_vdd_first_slow"]
    figures["vdd_fall_v"] = measure.power_down(time, trace["vdd"][6], trace["vdd"][6], trace["por_n"][6])
    figures["vddh_fall_v"] = measure.power_down(time, trace["vddh"][7], trace["vdd"][7], trace["por_n"][7])
    return figures


def por(folder):
    names = [f"v({name}{copy})" for copy in range(POR_COPIES) for name in ("vdd", "vddh", "por_n")]
    figures = por_figures(measure.read_wrdata(folder / "por.txt", names))

    # signoff judges every value printed under a name, so each case prints
    # under the row's name once
    for name in ("releases", "release_vdd_v", "release_vddh_v"):
        for case in POWER_UPS:
            value = figures[f"{name}_{case}"]
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name in ("vdd_rise_v", "vddh_rise_v", "vdd_fall_v", "vddh_fall_v"):
        print(f"{name} = {figures[name]:.4f}")


POWERUP_TRACES = ("v(vdd)", "v(vddh)", "v(clk)", "v(xdut.por_n)", "v(xdut.bias_en)", "v(xdut.clamp)",
                  "v(ready)", *POWERUP_BIAS)


def powerup_figures(data):
    """The wake that follows the power-on reset with EN high, counted in bench clock edges."""
    time = data["time"]
    half = data["v(vdd)"] / 2
    vdd_final = data["v(vdd)"][-1]

    # clock and logic levels are judged against the rising rail
    def rises(name, start):
        return crossing(time, data[name] - half, 0.0, start, True)

    def falls(name, start):
        return crossing(time, data[name] - half, 0.0, start, False)

    valid = time[data["v(vdd)"] >= measure.VALID_VDD][0]
    release = rises("v(xdut.por_n)", valid)
    bias_rise = rises("v(xdut.bias_en)", release)
    clamp_rise = rises("v(xdut.clamp)", release)
    clamp_fall = falls("v(xdut.clamp)", clamp_rise)
    ready_rise = rises("v(ready)", release)
    clock = data["v(clk)"] - half
    edges = lambda start, stop: measure.rising_edges(time, clock, 0.0, start, stop).size  # noqa: E731

    judged = data["v(vdd)"] >= measure.VALID_VDD
    violations = measure.violations(data["v(xdut.bias_en)"][judged], data["v(xdut.clamp)"][judged],
                                    data["v(ready)"][judged], half[judged])

    # bias at READY against its operating point in the last 0.1 us
    tail = time >= time[-1] - 0.1e-6
    if ready_rise > time[-1] - 0.2e-6:
        raise SystemExit("error: the record ends within 0.2 us of READY")
    error = max(abs(np.interp(ready_rise, time, data[name]) / data[name][tail].mean() - 1)
                for name in POWERUP_BIAS)

    rails = max(crossing(time, data[rail], RAIL_VALID * data[rail][-1], time[0], True)
                for rail in ("v(vdd)", "v(vddh)"))
    return {"ready_violations": violations,
            "release_clocks": edges(release, bias_rise),
            "clamp_start_clocks": edges(release, clamp_rise),
            "clamp_clocks": edges(clamp_rise, clamp_fall),
            "settle_clocks": edges(clamp_fall, ready_rise),
            "bias_error_pct": error * 100,
            "ready_after_rails_us": (ready_rise - rails) * 1e6,
            "vdd_final_v": vdd_final}


FIRST_SHIFTERS = {"bias_en": ("v(xfirst.bias_en_h)", "v(xfirst.bias_enb_h)"),
                  "clamp": ("v(xfirst.clamp_h)", "v(xfirst.clampb_h)"),
                  "inv_q": ("v(xfirst.inv_h)", "v(xfirst.invb_h)")}
FIRST_TRACES = ("v(vddh_first)", "v(vdd_late)", "v(xfirst.vip)", "v(xfirst.vin)",
                *(name for pair in FIRST_SHIFTERS.values() for name in pair))
RAIL_ABSENT = 0.05
ASLEEP_OUT = 0.1
ASLEEP_OUTB = 0.75


def vddh_first_figures(data):
    """The copy whose VDDH rises before VDD: the highest voltage on the input pair's
    gates over the record, and how many level shifters do not read asleep when VDD
    starts to rise. Asleep, OUT is within a tenth of VDDH of VSS and OUTB above three
    quarters of VDDH, a quarter of VDDH above the sources of the pfet switches at VREF.

    The record must show the order: VDDH valid before VDD starts to rise.
    """
    time = data["time"]
    vddh = data["v(vddh_first)"]
    vddh_valid = crossing(time, vddh, RAIL_VALID * vddh[-1], time[0], True)
    vdd_start = crossing(time, data["v(vdd_late)"], RAIL_ABSENT, time[0], True)
    if vdd_start <= vddh_valid:
        raise ValueError(f"VDD passes {RAIL_ABSENT} V at {vdd_start * 1e6:.3g} us, before VDDH is "
                         f"valid at {vddh_valid * 1e6:.3g} us, so the record is not a VDDH-first power-up")
    level = float(np.interp(vdd_start, time, vddh))
    awake = 0
    for out, outb in FIRST_SHIFTERS.values():
        low = np.interp(vdd_start, time, data[out]) < ASLEEP_OUT * level
        high = np.interp(vdd_start, time, data[outb]) > ASLEEP_OUTB * level
        awake += not (low and high)
    vip = float(data["v(xfirst.vip)"].max())
    vin = float(data["v(xfirst.vin)"].max())
    return {"vip_max_v": vip, "vin_max_v": vin, "input_gate_max_v": max(vip, vin),
            "vddh_first_awake_shifters": awake, "vddh_lead_us": (vdd_start - vddh_valid) * 1e6}


def powerup(folder):
    figures = powerup_figures(measure.read_wrdata(folder / "powerup.txt", POWERUP_TRACES))
    figures.update(vddh_first_figures(measure.read_wrdata(folder / "powerup_first.txt", FIRST_TRACES)))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


INVERTED_TRACES = ("v(out)", "v(vref)", "v(dp)", "v(dn)", "v(en)", "v(ready)", "v(xdut.inv_q)")
RECORD_AFTER_EN = 1.5e-6
RECORD_SPAN = 10e-6
QUIET_SPAN = 0.2e-6
BURST_THRESHOLD = 1e-3
RECORD_POINTS_PER_CYCLE = 128


def inverted_figures(data):
    """Figures of two frames, the burst sent straight and then exchanged.

    Each frame runs from its EN rise; its burst record starts RECORD_AFTER_EN
    later and lasts RECORD_SPAN, and the second frame's record is the first's
    moved by the time between the two EN rises.
    """
    time = data["time"]
    output = data["v(out)"] - data["v(vref)"]
    source = data["v(dp)"] - data["v(dn)"]
    en = data["v(en)"]
    half = en.max() / 2
    rises = measure.crossing_times(time, en, half, True)
    falls = measure.crossing_times(time, en, half, False)
    readies = measure.crossing_times(time, data["v(ready)"], half, True)
    if rises.size != 2 or falls.size != 2 or readies.size != 2:
        raise SystemExit(f"error: expected two frames, found {rises.size} EN rises, {falls.size} EN falls "
                         f"and {readies.size} READY rises")
    edges = np.sort(np.concatenate([rises, readies, falls]))
    if not np.array_equal(edges, np.array([rises[0], readies[0], falls[0], rises[1], readies[1], falls[1]])):
        raise SystemExit("error: the frames' EN and READY edges are out of order")
    frame = rises[1] - rises[0]

    # each frame's polarity, read while it transmits
    for number, expected in enumerate((0, 1)):
        during = (time >= readies[number]) & (time <= falls[number])
        level = data["v(xdut.inv_q)"][during]
        if not level.size or np.any((level > half) != bool(expected)):
            raise SystemExit(f"error: INV_Q is not {'high' if expected else 'low'} through frame {number + 1}")

    # wake of each frame, settled against the quiet stretch before its burst
    wakes = []
    for number in range(2):
        start = rises[number]
        loud = np.flatnonzero((time > start) & (np.abs(source) > BURST_THRESHOLD * np.abs(source).max()))
        if not loud.size:
            raise SystemExit(f"error: frame {number + 1} holds no burst")
        burst = time[loud[0]]
        quiet = (time >= burst - QUIET_SPAN) & (time <= burst)
        if burst - QUIET_SPAN < readies[number]:
            raise SystemExit(f"error: frame {number + 1}'s burst starts {(burst - readies[number]) * 1e6:.3g} us "
                             f"after READY, within the {QUIET_SPAN * 1e6:.3g} us that sets the settled level")
        before = time <= burst
        settle = measure.settling_time(time[before], output[before], start, output[quiet].mean(), SETTLE_TOLERANCE)
        wakes.append(max(readies[number] - start, settle))

    # output held asleep, waking and through each sleep entry
    windows = [(time[0], readies[0]), (falls[0], readies[1]), (falls[1], time[-1])]
    hold = measure.max_excursion(time, output, 0.0, windows)

    # both bursts on one grid
    first = rises[0] + RECORD_AFTER_EN
    if first + frame + RECORD_SPAN > falls[1] or first + RECORD_SPAN > falls[0]:
        raise SystemExit("error: a frame's EN falls before its burst record ends")
    step = 1 / (F0 * RECORD_POINTS_PER_CYCLE)
    grid = first + step * np.arange(round(RECORD_SPAN / step) + 1)
    straight = np.interp(grid, time, output)
    inverted = np.interp(grid + frame, time, output)
    return {"hd2_straight_dbc": measure.hd2_dbc(grid, straight, F0),
            "hd2_inverted_dbc": measure.hd2_dbc(grid, inverted, F0),
            "pair_hd2_dbc": measure.hd2_dbc(grid, straight - inverted, F0),
            "pair_sum_residual_db": measure.fundamental_ratio_db(grid, straight + inverted, straight, F0),
            "ref_error_mv": hold * 1e3,
            "wake_us": max(wakes) * 1e6,
            "frame_us": frame * 1e6}


def inverted(folder):
    figures = inverted_figures(measure.read_wrdata(folder / "inverted.txt", ["time", *INVERTED_TRACES]))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]](run_dir())


BENCHES = {"hd2": hd2, "bandwidth": bandwidth, "transmit": transmit, "startup": startup,
           "por": por, "powerup": powerup, "inverted": inverted}

if __name__ == "__main__":
    main()
