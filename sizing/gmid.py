#!/usr/bin/env python3
"""Sweep single SKY130 transistors in ngspice and write gm/ID tables."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
PREFIX = "sky130_fd_pr__"
VGS_STEP = 0.01
MAX_PROCESSES = 3
RUN_LIMIT_S = 900

THIN_VDS = (0.2, 0.45, 0.9)
THICK_VDS = (0.3, 1.0, 1.25, 2.5)

# fixed junction extension of a single-finger device, as in the kit symbols
DIFFUSION_UM = 0.29

COLUMNS = (
    "vgs_V",
    "vds_V",
    "l_um",
    "w_um",
    "temp_C",
    "id_w_uA_per_um",
    "gm_id_per_V",
    "gds_id_per_V",
    "gm_gds_V_per_V",
    "ft_GHz",
)

OP_PARAMS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    width: float
    lengths: tuple
    vds: tuple
    vgs_start: float
    vgs_stop: float


# widths sit inside the W bin that the design sizes use, so 5 V devices
# are swept at 50 um (the 7-15 um bin has its own parameter set)
DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8_lvt", 1, 10.0, (0.35, 0.5, 1.0, 2.0, 4.0), THIN_VDS, 0.0, 1.8),
        Device("nfet_01v8", 1, 10.0, (0.15, 0.5, 1.0, 2.0, 4.0), THIN_VDS, 0.0, 1.8),
        Device("pfet_01v8", -1, 10.0, (0.15, 0.5, 1.0, 2.0, 4.0), THIN_VDS, 0.0, 1.8),
        Device("pfet_01v8_lvt", -1, 10.0, (0.35, 0.5, 1.0, 2.0, 4.0), THIN_VDS, 0.0, 1.8),
        Device("nfet_g5v0d10v5", 1, 50.0, (0.5, 1.0, 2.0, 4.0), THICK_VDS, 0.0, 5.0),
        Device("pfet_g5v0d10v5", -1, 50.0, (0.5, 1.0, 2.0, 4.0), THICK_VDS, 0.0, 5.0),
        Device("nfet_05v0_nvt", 1, 50.0, (0.9, 1.0, 2.0, 4.0), THICK_VDS, -0.3, 5.0),
    )
}

CORNERS = {"tt": 27.0, "ss": 0.0}

RUNS = (
    ("nfet_01v8_lvt", "tt"),
    ("pfet_01v8", "tt"),
    ("pfet_01v8_lvt", "tt"),
    ("nfet_01v8", "tt"),
    ("nfet_g5v0d10v5", "tt"),
    ("pfet_g5v0d10v5", "tt"),
    ("nfet_05v0_nvt", "tt"),
    ("pfet_g5v0d10v5", "ss"),
    ("nfet_05v0_nvt", "ss"),
)


class SweepError(RuntimeError):
    pass


def bias_points(device):
    return [(length, vds) for length in device.lengths for vds in device.vds]


def vector(index, device, param):
    return f"@m.x{index}.m{PREFIX}{device.name}[{param}]"


def sweep_count(device):
    return round((device.vgs_stop - device.vgs_start) / VGS_STEP) + 1


def netlist(device, corner, pdk_root, data_file):
    sign = device.polarity
    width = device.width
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    lines = [
        f"* gm/ID sweep {device.name} {corner}",
        f'.lib "{pdk_root / MODEL_LIB}" {corner}',
        f".temp {CORNERS[corner]:g}",
        "vg g 0 0",
    ]

    for index, (length, vds) in enumerate(bias_points(device)):
        lines.append(f"vd{index} d{index} 0 {sign * vds:g}")
        lines.append(
            f"x{index} d{index} g 0 0 {PREFIX}{device.name} w={width:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    vectors = [vector(index, device, param)
               for index in range(len(bias_points(device))) for param in OP_PARAMS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {name}" for name in vectors]
    lines.append(f"dc vg {sign * device.vgs_start:g} {sign * device.vgs_stop:g} {sign * VGS_STEP:g}")
    lines.append(f"wrdata {data_file.name} " + " ".join(vectors))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_sweep(device, corner, pdk_root, work_dir):
    stem = f"{device.name}_{corner}"
    deck = work_dir / f"{stem}.sp"
    log = work_dir / f"{stem}.log"
    data = work_dir / f"{stem}.dat"
    data.unlink(missing_ok=True)
    deck.write_text(netlist(device, corner, pdk_root, data))

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work_dir,
                                capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError as error:
        raise SweepError("ngspice not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SweepError(f"{stem}: ngspice did not finish within {RUN_LIMIT_S} s") from error
    log.write_text(result.stdout + result.stderr)

    lines = (result.stdout + result.stderr).splitlines()
    errors = [line.strip() for line in lines if "could not find a valid modelname" in line]
    errors += [line.strip() for line in lines if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SweepError(f"{stem}: ngspice failed ({detail}), see {log}")
    if not data.is_file():
        raise SweepError(f"{stem}: ngspice wrote no data, see {log}")
    return data


def read_data(device, corner, data):
    stem = f"{device.name}_{corner}"
    with data.open() as handle:
        header = handle.readline().split()
    if not header:
        raise SweepError(f"{stem}: empty sweep data in {data}")
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    if values.shape[0] != sweep_count(device) or values.shape[1] != len(header):
        raise SweepError(f"{stem}: expected {sweep_count(device)} sweep points by {len(header)} "
                         f"columns, got {values.shape[0]} by {values.shape[1]} in {data}")
    return {name: values[:, column] for column, name in enumerate(header)}


def table_rows(device, corner, columns):
    stem = f"{device.name}_{corner}"
    vgs = device.polarity * columns["v-sweep"]
    blocks = []

    for index, (length, vds) in enumerate(bias_points(device)):
        op = {param: columns.get(vector(index, device, param)) for param in OP_PARAMS}
        missing = [param for param, value in op.items() if value is None]
        if missing:
            raise SweepError(f"{stem}: no {', '.join(missing)} vector for x{index} in sweep data")

        current = np.abs(op["id"])
        gm = np.abs(op["gm"])
        gds = np.abs(op["gds"])
        # overlap terms are not part of the reported cgg, so add them back
        gate_cap = np.abs(op["cgg"]) + np.abs(op["cgso"]) + np.abs(op["cgdo"]) + np.abs(op["cgbo"])

        with np.errstate(divide="ignore", invalid="ignore"):
            block = np.column_stack([
                vgs,
                np.full_like(vgs, vds),
                np.full_like(vgs, length),
                np.full_like(vgs, device.width),
                np.full_like(vgs, CORNERS[corner]),
                current / device.width * 1e6,
                gm / current,
                gds / current,
                gm / gds,
                gm / (2 * math.pi * gate_cap) * 1e-9,
            ])

        bad = ~np.isfinite(block)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            raise SweepError(f"{stem}: {COLUMNS[column]} is not finite at L={length:g} um, "
                             f"VDS={vds:g} V, VGS={vgs[row]:g} V")
        blocks.append(block)
    return np.vstack(blocks)


def write_table(rows, path):
    formats = ["%.4f", "%.4f", "%.4f", "%.4f", "%.1f", "%.6e", "%.6e", "%.6e", "%.6e", "%.6e"]
    np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt=formats)


def sweep(device_name, corner, pdk_root, out_dir, work_dir):
    device = DEVICES[device_name]
    data = run_sweep(device, corner, pdk_root, work_dir)
    rows = table_rows(device, corner, read_data(device, corner, data))
    table = out_dir / f"{device.name}_{corner}.csv"
    write_table(rows, table)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="output folder for the CSV tables")
    args = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("gmid: PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"]).resolve()
    if not (pdk_root / MODEL_LIB).is_file():
        sys.exit(f"gmid: model library {pdk_root / MODEL_LIB} not found")

    out_dir = args.out.resolve()
    work_dir = out_dir / "runs"
    work_dir.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        jobs = {run: pool.submit(sweep, *run, pdk_root, out_dir, work_dir) for run in RUNS}
        for (device_name, corner), job in jobs.items():
            try:
                table = job.result()
                print(f"gmid: wrote {table}")
            except SweepError as error:
                failures.append(str(error))

    if failures:
        for message in failures:
            print(f"gmid: {message}", file=sys.stderr)
        sys.exit(f"gmid: {len(failures)} of {len(RUNS)} sweeps failed")
    print(f"gmid: {len(RUNS)} tables in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
