"""Plot the closed-loop 2 Vpp response of every corner and load from one run of the bandwidth bench."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_cload_(?P<cload>[0-9.]+p)_rload_(?P<rload>[0-9.]+)(_sweep_past_db_[0-9.]+)?$")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_response.py BENCH_FOLDER OUTPUT_PNG TITLE")
    folder, output, title = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    runs = {}
    for path in sorted(folder.iterdir()):
        match = RUN.match(path.name)
        if match and match["corner"] in CORNERS:
            runs.setdefault(match["corner"], []).append((match["rload"], match["cload"], path))
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise SystemExit(f"error: no bandwidth run at {', '.join(missing)} under {folder}")

    figure, axes = plt.subplots(2, 2, sharex=True, sharey=True, figsize=(7, 5))
    for axis, corner in zip(axes.flat, CORNERS):
        for rload, cload, path in runs[corner]:
            frequencies, gains = post.bandwidth_points(path)
            axis.semilogx([f / 1e6 for f in frequencies], gains, marker=".", linewidth=1,
                          label=f"{float(rload):g} ohm, {cload}")
        axis.axhline(20 - 3, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency, MHz")
    for axis in axes[:, 0]:
        axis.set_ylabel("OUT / DAC, dB")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    main()
