"""Plot the transmit bench at nominal load: EN, CLAMP and READY, OUT, and OUT - VREF against the hold limit."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import measure  # noqa: E402

HOLD_MV = 50
LOGIC = (("v(en)", "EN"), ("v(xdut.clamp)", "CLAMP"), ("v(xdut.bias_en)", "BIAS_EN"), ("v(ready)", "READY"))


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_transmit.py BENCH_FOLDER OUTPUT_PNG TITLE")
    folder, output, title = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    runs = sorted(path for path in folder.glob("tt_cload_20p_rload_1000*/transmit.txt") if "sample" not in str(path))
    if not runs:
        raise SystemExit(f"error: no nominal-load transmit run under {folder}")
    data = measure.read_wrdata(runs[0], ["time", "v(out)", "v(vref)", *(name for name, _ in LOGIC)])
    time_us = data["time"] * 1e6
    output_v = data["v(out)"] - data["v(vref)"]
    vdd = max(data["v(en)"].max(), 1e-3)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.5, 6.5),
                                gridspec_kw={"height_ratios": [1.2, 1.4, 1.6]})

    # logic, one lane each
    for lane, (name, label) in enumerate(LOGIC):
        offset = 1.5 * (len(LOGIC) - 1 - lane)
        axes[0].plot(time_us, data[name] / vdd + offset, linewidth=0.9)
        axes[0].text(time_us[0] - 0.1, offset + 0.4, label, ha="right", va="center", fontsize=8)
    axes[0].set_yticks([])
    axes[0].set_ylim(-0.3, 1.5 * len(LOGIC) - 0.3)

    axes[1].plot(time_us, output_v, linewidth=0.8)
    axes[1].set_ylabel("OUT - VREF, V")

    # the hold, sleep to ready and through the sleep entry
    axes[2].axhspan(-HOLD_MV, HOLD_MV, color="tab:green", alpha=0.12, label=f"+-{HOLD_MV} mV")
    axes[2].plot(time_us, output_v * 1e3, linewidth=0.8)
    axes[2].set_ylim(-1.3 * HOLD_MV, 1.3 * HOLD_MV)
    axes[2].set_ylabel("OUT - VREF, mV")
    axes[2].set_xlabel("time, us")
    axes[2].legend(loc="upper right", fontsize=8)

    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
