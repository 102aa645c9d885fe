# gm/ID sizing tables

The first-cut transistor sizes are taken from gm/ID tables of single SKY130 devices. `gmid.py` runs one ngspice DC sweep per device and corner, and `lookup.py` interpolates in the resulting tables.

## Sweeps

Every device is an instance of the kit subcircuit from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` with one finger, source and body at 0 V, and junction areas set from a 0.29 um diffusion extension (`ad = as = 0.29 W`, `pd = ps = 2 (W + 0.29)`). The gate is swept in 10 mV steps while one drain source per L and VDS holds the drain. PMOS devices are biased with negative voltages, and the tables give magnitudes.

| Device | W (um) | L (um) | VDS (V) | VGS (V) | Corners |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 10 | 0.35, 0.5, 1, 2, 4 | 0.2, 0.45, 0.9 | 0 to 1.8 | tt 27 C |
| nfet_01v8 | 10 | 0.15, 0.5, 1, 2, 4 | 0.2, 0.45, 0.9 | 0 to 1.8 | tt 27 C |
| pfet_01v8 | 10 | 0.15, 0.5, 1, 2, 4 | 0.2, 0.45, 0.9 | 0 to 1.8 | tt 27 C |
| pfet_01v8_lvt | 10 | 0.35, 0.5, 1, 2, 4 | 0.2, 0.45, 0.9 | 0 to 1.8 | tt 27 C |
| nfet_g5v0d10v5 | 50 | 0.5, 1, 2, 4 | 0.3, 1.0, 1.25, 2.5 | 0 to 5.0 | tt 27 C |
| pfet_g5v0d10v5 | 50 | 0.5, 1, 2, 4 | 0.3, 1.0, 1.25, 2.5 | 0 to 5.0 | tt 27 C, ss 0 C |
| nfet_05v0_nvt | 50 | 0.9, 1, 2, 4 | 0.3, 1.0, 1.25, 2.5 | -0.3 to 5.0 | tt 27 C, ss 0 C |

The kit models are binned in W as well as L. The 5 V devices are swept at 50 um because their 7 um to 20 um bins have separate parameter sets and the design uses wider fingers. The native device has no bin below W = 10 um or L = 0.9 um.

## Tables

One CSV file is written per device and corner (`nfet_01v8_lvt_tt.csv`, `pfet_g5v0d10v5_ss.csv`) with a single header line.

| Column | Content |
|---|---|
| vgs_V | gate-source voltage |
| vds_V | drain-source voltage |
| l_um, w_um | drawn length and width |
| temp_C | simulation temperature |
| id_w_uA_per_um | drain current per width |
| gm_id_per_V | gm/ID |
| gds_id_per_V | gds/ID |
| gm_gds_V_per_V | intrinsic gain gm/gds |
| ft_GHz | gm / (2 pi Cgg) |

The values of ID, gm, gds and the capacitances are the operating-point values of the BSIM4 device inside the subcircuit. The `cgg` value that BSIM4 reports excludes the overlap capacitances, so Cgg is taken as `cgg + cgso + cgdo + cgbo`. At nfet_01v8_lvt, W = 10 um, L = 1 um, VGS = 0.8 V and VDS = 0.45 V this sum agrees with the AC gate admittance to within 0.5 %. The series resistance from `nrd` and `nrs` lies outside these values, so the terminal gm/ID (the slope of ln ID against the applied VGS) differs from the table by up to 2.5 % where gm/ID is above 8 /V and by up to 5 % near 3 /V in the shortest thin-oxide devices.

The script exits with an error if ngspice fails or finds no model bin, if a sweep returns fewer points than requested, or if any table value is not finite.

## Usage

```
python sizing/gmid.py --out build/sizing
python sizing/lookup.py nfet_01v8_lvt --corner tt --l 1.0 --vds 0.45 --gmid 15
python sizing/lookup.py pfet_01v8 --corner tt --l 0.5 --vds 0.45 --idw 1.0
python sizing/lookup.py pfet_g5v0d10v5 --corner ss --l 0.5 --vds 1.25 --vgs 1.08
```

`lookup.py` takes exactly one of `--gmid` (1/V), `--vgs` (V, magnitude) and `--idw` (uA/um) and prints VGS, ID/W, gm/ID, gm/gds and fT. The tables are read from `build/sizing` unless `--tables` names another folder.

Along a sweep the quantities are interpolated linearly in VGS, with ID/W interpolated in its logarithm. Between the swept L and VDS values the results of the neighbouring sweeps are interpolated linearly, again with ID/W in its logarithm, so L and VDS should be chosen on the grid where accuracy matters. The 5 V NMOS shows a hump in gm/ID near threshold, so a gm/ID value can occur more than once along a sweep. In that case the crossing at the highest VGS is used. A query outside the swept L, VDS or VGS range, a gm/ID or ID/W value that the sweep never reaches, and a missing table are reported as errors.
