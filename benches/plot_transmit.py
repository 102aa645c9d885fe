"""Plot the transmit bench at nominal load: the DAC code, OUT and READY."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_transmit.py BENCH_FOLDER OUTPUT_PNG")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    runs = sorted(path for path in folder.glob("tt_cload_20p_rload_1000*/transmit.txt") if "sample" not in str(path))
    if not runs:
        raise SystemExit(f"error: no nominal-load transmit run under {folder}")
    data = measure.read_wrdata(runs[0], ["time", "v(out)", "v(vref)", "v(dp)", "v(dn)"])
    time_us = data["time"] * 1e6

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    axes[0].plot(time_us, (data["v(dp)"] - data["v(dn)"]) * 1e3, linewidth=0.8)
    axes[0].set_ylabel("DAC, mV")
    axes[1].plot(time_us, data["v(out)"] - data["v(vref)"], linewidth=0.8)
    axes[1].set_ylabel("OUT - VREF, V")
    axes[1].set_xlabel("time, us")
    axes[0].set_title("transmit bench, tt, 1 kohm and 20 pF, core as extracted")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
