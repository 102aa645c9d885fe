#!/usr/bin/env python3
"""Look up an operating point in the gm/ID tables written by gmid.py."""

import argparse
import sys
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parents[1] / "build" / "sizing"
PREFIX = "sky130_fd_pr__"
QUANTITIES = ("vgs_V", "id_w_uA_per_um", "gm_id_per_V", "gm_gds_V_per_V", "ft_GHz")
REQUIRED = ("l_um", "vds_V") + QUANTITIES
GRID_TOLERANCE = 1e-6


class TableError(Exception):
    pass


def table_path(device, corner, directory=TABLE_DIR):
    name = device[len(PREFIX):] if device.startswith(PREFIX) else device
    return Path(directory) / f"{name}_{corner}.csv"


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} not found (run sizing/gmid.py first)")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, ndmin=1)
    except ValueError as error:
        raise TableError(f"table {path} cannot be parsed: {error}") from error

    missing = [name for name in REQUIRED if table.dtype.names is None or name not in table.dtype.names]
    if missing:
        raise TableError(f"table {path} has no column {', '.join(missing)}")
    if table.size == 0:
        raise TableError(f"table {path} has no rows")
    for name in REQUIRED:
        if not np.all(np.isfinite(table[name])):
            raise TableError(f"table {path} has a non-numeric value in {name}")
    return table


def bracket(grid, value, label, unit):
    if value < grid[0] - GRID_TOLERANCE or value > grid[-1] + GRID_TOLERANCE:
        raise TableError(f"{label} = {value:g} {unit} is outside the table ({grid[0]:g} to {grid[-1]:g} {unit})")
    index = int(np.argmin(np.abs(grid - value)))
    if abs(grid[index] - value) <= GRID_TOLERANCE:
        return [(grid[index], 1.0)]
    upper = int(np.searchsorted(grid, value))
    low, high = grid[upper - 1], grid[upper]
    weight = (value - low) / (high - low)
    return [(low, 1.0 - weight), (high, weight)]


def at_vgs(curve, vgs):
    grid = curve["vgs_V"]
    if vgs < grid[0] - GRID_TOLERANCE or vgs > grid[-1] + GRID_TOLERANCE:
        raise TableError(f"VGS = {vgs:g} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")
    point = {name: float(np.interp(vgs, grid, curve[name])) for name in QUANTITIES}
    point["id_w_uA_per_um"] = float(np.exp(np.interp(vgs, grid, np.log(curve["id_w_uA_per_um"]))))
    point["vgs_V"] = float(vgs)
    return point


def crossing(curve, name, target, label, unit):
    # take the crossing at the highest VGS, because gm/ID can have a
    # subthreshold hump that crosses the same value more than once
    values = np.log(curve[name]) if name == "id_w_uA_per_um" else curve[name]
    goal = np.log(target) if name == "id_w_uA_per_um" else target
    offset = values - goal
    hits = np.nonzero(offset[:-1] * offset[1:] <= 0)[0]
    if hits.size == 0:
        raise TableError(f"{label} = {target:g} {unit} is outside the table "
                         f"({curve[name].min():.4g} to {curve[name].max():.4g} {unit})")
    index = hits[-1]
    step = offset[index] - offset[index + 1]
    fraction = 0.0 if step == 0 else offset[index] / step
    vgs = curve["vgs_V"][index] + fraction * (curve["vgs_V"][index + 1] - curve["vgs_V"][index])
    return at_vgs(curve, vgs)


def curve_point(table, length, vds, gmid, vgs, idw):
    rows = table[np.isclose(table["l_um"], length, atol=GRID_TOLERANCE)
                 & np.isclose(table["vds_V"], vds, atol=GRID_TOLERANCE)]
    curve = np.sort(rows, order="vgs_V")
    if curve.size < 2:
        raise TableError(f"no sweep at L = {length:g} um, VDS = {vds:g} V")
    where = f" at L = {length:g} um, VDS = {vds:g} V"
    try:
        if gmid is not None:
            return crossing(curve, "gm_id_per_V", gmid, "gm/ID", "/V")
        if idw is not None:
            if idw <= 0:
                raise TableError(f"ID/W = {idw:g} uA/um must be positive")
            return crossing(curve, "id_w_uA_per_um", idw, "ID/W", "uA/um")
        return at_vgs(curve, vgs)
    except TableError as error:
        raise TableError(str(error) + where) from None


def interpolate(table, length, vds, gmid=None, vgs=None, idw=None):
    if sum(value is not None for value in (gmid, vgs, idw)) != 1:
        raise TableError("give exactly one of gm/ID, VGS and ID/W")

    lengths = bracket(np.unique(table["l_um"]), length, "L", "um")
    drains = bracket(np.unique(table["vds_V"]), vds, "VDS", "V")

    total = dict.fromkeys(QUANTITIES, 0.0)
    for grid_length, length_weight in lengths:
        for grid_vds, vds_weight in drains:
            weight = length_weight * vds_weight
            point = curve_point(table, grid_length, grid_vds, gmid, vgs, idw)
            for name in QUANTITIES:
                value = np.log(point[name]) if name == "id_w_uA_per_um" else point[name]
                total[name] += weight * value
    total["id_w_uA_per_um"] = float(np.exp(total["id_w_uA_per_um"]))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", help="kit device, for example nfet_01v8_lvt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--l", type=float, required=True, help="gate length in um")
    parser.add_argument("--vds", type=float, required=True, help="drain-source voltage magnitude in V")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=float, help="gm/ID in 1/V")
    target.add_argument("--vgs", type=float, help="gate-source voltage magnitude in V")
    target.add_argument("--idw", type=float, help="drain current density in uA/um")
    parser.add_argument("--tables", type=Path, default=TABLE_DIR, help="folder with the CSV tables")
    args = parser.parse_args(argv)

    path = table_path(args.device, args.corner, args.tables)
    try:
        point = interpolate(load_table(path), args.l, args.vds, gmid=args.gmid, vgs=args.vgs, idw=args.idw)
    except TableError as error:
        sys.exit(f"lookup: {error}")

    print(f"{path.stem}  L {args.l:g} um  VDS {args.vds:g} V")
    print(f"VGS     {point['vgs_V']:.4f} V")
    print(f"ID/W    {point['id_w_uA_per_um']:.4g} uA/um")
    print(f"gm/ID   {point['gm_id_per_V']:.3f} /V")
    print(f"gm/gds  {point['gm_gds_V_per_V']:.4g}")
    print(f"fT      {point['ft_GHz']:.4g} GHz")


if __name__ == "__main__":
    main()
