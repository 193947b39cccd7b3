# Sizing tables

We size the drivers and the APR from tables that ngspice makes out of the PDK's own models, rather than from square-law estimates. `python3 -m sizing` writes them into build/tables/, and `sizing.lookup` interpolates over them. The full run takes about 100 CPU seconds, most of it the 8 to 10 s that each ngspice run spends loading the SKY130 library. It runs at most two ngspice processes at once (`--jobs`, up to 4), each single-threaded in its own temporary folder. `PDK_ROOT` must point at the folder that holds sky130A, and ngspice must be on the path.

## gm/ID tables

Each device is swept in VGS at fixed VDS with VSB = 0, at tt and 27 C, as one finger of W = 5 um with junction areas. PMOS devices are swept with negative gate and drain voltages, and every quantity is stored as a magnitude.

| Device | L (um) | VGS sweep (V) | VDS (V) |
|---|---|---|---|
| nfet_01v8, pfet_01v8 | 0.15, 0.3, 0.5, 1, 2 | 0 to 1.8 | 0.9 |
| nfet_g5v0d10v5, pfet_g5v0d10v5 | 0.5, 1, 2, 4 | 0 to 3.3 | 1.65 |

The 5 V devices are held at half of the 3.3 V battery, where they work in the APR, and not at half of their rating.

| Column | Meaning |
|---|---|
| vgs_v, vov_v | Gate-source voltage, and VGS minus the model's vth at that bias |
| id_w_ua_um | ID/W in uA/um |
| gm_id_per_v | gm/ID in 1/V |
| gm_gds | Intrinsic gain |
| ft_ghz | gm / (2 pi Cgg) |
| cgg_w_ff_um | Cgg/W in fF/um |

Cgg is BSIM4's cgg plus the gate overlap terms (cgso, cgdo, cgbo), because the model leaves the overlaps out of cgg. Every run checks this sum against the gate current of a 1 MHz AC analysis at mid sweep and fails if they differ by more than 5 %. They agree to about 1 %.

## Inverter delay table

The inverter is an nfet_01v8 of width Wn and a pfet_01v8 of 2.5 Wn, both at L = 0.15 um, split into fingers of at most 5 um. It runs from its own stage supply of vdd/2, as each stage does in the stack. Its input comes from a copy of itself (a fan-out of one), which is driven by an ideal ramp of 100 ps (10 to 90 %). The input edge then has a realistic shape, with a 10 to 90 % time of 30 to 60 ps.

| Corner | Models | Temperature (C) | vdd (V) | Stage supply (V) |
|---|---|---|---|---|
| tt | tt | 27 | 3.3 | 1.65 |
| ss_hot | ss | 85 | 3.0 | 1.5 |
| ff_cold | ff | -40 | 3.6 | 1.8 |
| ss_cold | ss | -40 | 3.0 | 1.5 |

Wn is 2.5, 5, 10, 20 and 40 um, and the load is 0.05, 0.1, 0.3, 0.6 and 1 pF. Delay is taken from the 50 % crossing of the input to the 50 % crossing of the output, and slew from 10 % to 90 %. Rise and fall name the output edge. The load is an ideal capacitor, so the resistor and capacitor corners of the kit do not enter the table.

## Using the tables

```python
from sizing.lookup import DelayTable, GmIdTable

nfet = GmIdTable.load("nfet_01v8")
point = nfet.operating_point(length=0.15, gm_id=12, current=1e-3)
point["w_um"], point["cgg_f"], point["ft_hz"]

inverter = DelayTable.load()
inverter.delay("ss_hot", width=5, load_pf=0.3)
inverter.worst_corner(width=5, load_pf=0.3)
```

A length between table values is interpolated linearly in log L. The delay table is interpolated bilinearly in 1/Wn and load, because delay is close to a + b C/Wn. Nothing is extrapolated, and a request outside the table raises `TableError`.

The lookup uses the part of each gm/ID curve above its last maximum, where gm/ID falls steadily with VGS. The nfet_g5v0d10v5 model has a hump in weak inversion (at L = 4 um gm/ID dips from about 34 to 17 /V and rises to 18 /V again), so gm/ID above about 18 /V is not served for that device.
