"""HD2 against frequency and apodized-burst spectra on the Verilog-A model, with
transistor points beside, from the folder of one run of the model bench."""

import argparse
import csv
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model as bench  # noqa: E402
import stimulus  # noqa: E402

SWEEP_MHZ = (0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)
TRANSISTOR_MHZ = (1.0, 2.0, 4.0)
BURST_CYCLES = 12
GAUSSIAN_SIGMA_CYCLES = 1.5
RECORD_CYCLES = 21
SPECTRUM_MAX = 10e6


def run_files(folder):
    found = {}
    for name in ("sievra.osdi", "sievra_model.lib", "header.spice", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise SystemExit(f"error: {name} is missing from {folder}; run the model bench there first")
        found[name] = path
    return found


def supplies(header):
    """vdd and vddh of the run's corner, from its header."""
    values = {}
    for name in ("vdd", "vddh"):
        found = re.findall(rf"^\.param {name}=(\S+)", header.read_text(), re.MULTILINE)
        if not found:
            raise SystemExit(f"error: {header} sets no {name}")
        values[name] = found[-1]
    return values


def burst(work, files, driver, f0, envelope, amplitude=None):
    """One burst at f0 scaled to 2 Vpp on OUT, or sent at the given DAC
    amplitude; returns time, OUT - VREF and the DAC amplitude."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(bench.SPICEINIT)
    period = 1 / f0
    include = work / "burst.inc"
    points = stimulus.burst_pwl(f0, GAUSSIAN_SIGMA_CYCLES * period, BURST_CYCLES * period, envelope)
    stimulus.write_include(include, "VCODE", points)
    rails = supplies(files["header.spice"])
    tokens = {"VDD": rails["vdd"], "VDDH": rails["vddh"], "RLOAD": f"{bench.RLOAD:g}", "CLOAD": f"{bench.CLOAD:g}",
              "DELAY": f"{4 * period:.6e}", "STOP": f"{RECORD_CYCLES * period:.6e}",
              "STEP": f"{period / 500:.6e}", "STIMULUS": include, "DRIVER": driver,
              "AMP": "0.2" if amplitude is None else f"{amplitude:.9g}",
              "PASSES": "6" if amplitude is None else "1"}
    deck = bench.write_deck(work, "burst.sp", bench.DECKS / "burst.sp", tokens)
    log = bench.run_deck(work, deck)
    found = re.findall(r"^dac_vpp = (\S+)", log, re.MULTILINE)
    if not found:
        raise SystemExit(f"error: {work / 'burst.log'} prints no dac_vpp")
    data = measure.read_wrdata(work / "burst.txt", ["time", "v(out)", "v(vref)"])
    return data["time"], data["v(out)"] - data["v(vref)"], float(found[-1])


def pair(work, files, f0):
    """The model's burst at f0 straight and then exchanged at the same DAC amplitude:
    HD2 of the straight burst, HD2 of the difference, and the sum's fundamental
    against the straight burst's."""
    model = bench.model_driver(files["sievra.osdi"], files["sievra_model.lib"])
    inverted = bench.model_driver(files["sievra.osdi"], files["sievra_model.lib"], inverted=True)
    time, straight, amplitude = burst(work / "straight", files, model, f0, "gaussian")
    other_time, other, _ = burst(work / "inverted", files, inverted, f0, "gaussian", amplitude)
    exchanged = np.interp(time, other_time, other)
    return (measure.hd2_dbc(time, straight, f0), measure.hd2_dbc(time, straight - exchanged, f0),
            measure.fundamental_ratio_db(time, straight + exchanged, straight, f0))


def transistor_driver(files):
    return (f".include {files['header.spice']}\n.include {files['cells.spice']}\n"
            f".include {ROOT / 'circuits' / 'sievra_analog.sp'}\n"
            "VEN BIAS_EN 0 {vdd}\nVCL CLAMP 0 0\nVINVQ INV_Q 0 0\n"
            "XDUT VDD VDDH 0 INP INN VREF OUT BIAS_EN CLAMP INV_Q sievra_analog")


def finish_plot(figure, axis, path, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def write_csv(path, header, rows, source):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by benches/model_sweeps.py from {source}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="folder of one model bench run (tt)")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "model_sweeps")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--source", default="make model-sweeps, model bench at tt")
    args = parser.parse_args()
    files = run_files(args.run.resolve())
    args.out.mkdir(parents=True, exist_ok=True)
    model = bench.model_driver(files["sievra.osdi"], files["sievra_model.lib"])
    transistors = transistor_driver(files)

    # HD2 against frequency, model at every point, transistors at a few
    jobs = [("model", f, model) for f in SWEEP_MHZ] + [("core", f, transistors) for f in TRANSISTOR_MHZ]

    def hd2(job):
        kind, mhz, driver = job
        t, v, _ = burst(args.work / f"{kind}_{mhz:g}mhz", files, driver, mhz * 1e6, "gaussian")
        return kind, mhz, measure.hd2_dbc(t, v, mhz * 1e6)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(hd2, jobs))
    model_hd2 = {mhz: value for kind, mhz, value in results if kind == "model"}
    core_hd2 = {mhz: value for kind, mhz, value in results if kind == "core"}
    rows = [[f"{mhz:g}", f"{model_hd2[mhz]:.2f}", f"{core_hd2[mhz]:.2f}" if mhz in core_hd2 else ""]
            for mhz in SWEEP_MHZ]
    write_csv(args.out / "model_hd2.csv", ["frequency_mhz", "model_hd2_dbc", "extracted_core_hd2_dbc"],
              rows, args.source)

    # a burst and its exchanged copy on the model, their difference and sum
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pairs = dict(zip(SWEEP_MHZ, pool.map(lambda mhz: pair(args.work / f"pair_{mhz:g}mhz", files, mhz * 1e6),
                                              SWEEP_MHZ)))
    pair_rows = [[f"{mhz:g}", *(f"{value:.2f}" for value in pairs[mhz])] for mhz in SWEEP_MHZ]
    write_csv(args.out / "model_pair.csv",
              ["frequency_mhz", "straight_hd2_dbc", "pair_hd2_dbc", "pair_sum_residual_db"], pair_rows, args.source)

    # spectra of apodized 2 MHz bursts on the model
    spectra = {}
    burst_rows = []
    for envelope in stimulus.ENVELOPES:
        t, v, _ = burst(args.work / f"model_{envelope}", files, model, 2e6, envelope)
        freqs, magnitude = measure.burst_spectrum(t, v, 1e-9)
        keep = freqs <= SPECTRUM_MAX
        level = 20 * np.log10(np.maximum(magnitude[keep] / magnitude[keep].max(), 1e-9))
        spectra[envelope] = (freqs[keep], level)
        burst_rows.append([envelope, f"{measure.band_ratio_db(freqs, magnitude, 2e6):.2f}"])
    write_csv(args.out / "model_bursts.csv", ["envelope", "second_band_dbc"], burst_rows, args.source)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(SWEEP_MHZ, [model_hd2[mhz] for mhz in SWEEP_MHZ], "o-", label="Verilog-A model")
    axis.plot(sorted(core_hd2), [core_hd2[mhz] for mhz in sorted(core_hd2)], "s", label="extracted core")
    axis.axhline(-32, color="grey", linestyle="--", linewidth=0.8, label="limit at 2 MHz")
    finish_plot(figure, axis, args.out / "model_hd2.png", "burst frequency (MHz)", "HD2 (dBc)",
                "HD2 of a Gaussian burst at 2 Vpp, tt, 1 kohm, 20 pF")

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for envelope, (freqs, level) in spectra.items():
        axis.plot(freqs / 1e6, level, linewidth=1, label=envelope)
    axis.set_xlim(0, SPECTRUM_MAX / 1e6)
    axis.set_ylim(-90, 3)
    finish_plot(figure, axis, args.out / "model_bursts.png", "frequency (MHz)", "OUT spectrum (dB)",
                "2 MHz bursts at 2 Vpp on the model, tt, 1 kohm, 20 pF")

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for column, label in enumerate(("one burst, HD2", "difference, HD2", "sum, fundamental")):
        axis.plot(SWEEP_MHZ, [pairs[mhz][column] for mhz in SWEEP_MHZ], "o-", label=label)
    axis.axhline(-60, color="grey", linestyle="--", linewidth=0.8, label="difference limit")
    axis.axhline(-40, color="grey", linestyle=":", linewidth=0.8, label="sum limit")
    finish_plot(figure, axis, args.out / "model_pair.png", "burst frequency (MHz)", "against one burst (dB)",
                "Burst and exchanged copy, model, 2 Vpp, tt, 1 kohm, 20 pF")

    for kind, mhz, value in sorted(results):
        print(f"{kind} {mhz:g} MHz: hd2 {value:.2f} dBc")
    for mhz in SWEEP_MHZ:
        print(f"pair {mhz:g} MHz: hd2 {pairs[mhz][0]:.2f} dBc, difference {pairs[mhz][1]:.2f} dBc, "
              f"sum {pairs[mhz][2]:.2f} dB")
    for envelope, value in burst_rows:
        print(f"{envelope}: second band {value} dBc")


if __name__ == "__main__":
    main()
