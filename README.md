# Eldstack

Eldstack is the switching RF driver of the 1.9 GHz polar transmitter in SKY130. It takes the carrier from a
50 Ω source and drives the switch pair of the power stage with a full square wave. Two differential
class-D inverter stages are stacked in a current-shared cascade: stage 1 (drv1) runs between the supply and
the shared node Vx, stage 2 (drv2, twice the size) between Vx and ground, so the current of stage 1 is spent
again in stage 2. An auxiliary power regulator (APR) sources the difference into Vx through a PMOS pass
device and holds Vx at Vdd/2. Each stage then sees 1.5 to 1.8 V, so thin-oxide 1.8 V devices carry the whole
RF path from a 3.0 to 3.6 V battery over -40 to 85 °C. The key figure is supply current, which comes to about
68 % of what the same stages draw in parallel from an ideal Vdd/2 rail. The stack and the regulator follow
"A Current-Shared Cascade Structure With an Auxiliary Power Regulator for Switching Mode RF Power
Amplifiers" (IEEE Transactions on Microwave Theory and Techniques, 2014), Sections III to V.

This release is the whole circuit on first-cut transistors. Every figure below is from the schematic with
junction areas and estimated wire loads; nothing is drawn yet.

## Block diagram

```
 vdd ──┬───────────────────────┬─────────────────────────────┬──────────────┐
       │                       │                             │              │
    header ◄── hdr          pass ◄── gate             ┌──────┴──────┐  ┌────┴─────┐
       │                       │                      │ apr         │  │ setpoint │
     vdd1 ── Cdec1 ── vss      │                      │ 5T OTA,     │◄─┤ vref     │
       │   (clamp to vx)       │                      │ compensation│  └──────────┘
  ┌────┴─────┐                 │       sense ────────►│ header timer│◄── ibias
  │ drv1     │◄── in_p, in_n   │                      │ on ibias    │◄── en
  │ (in DNW) │                 │                      └─────────────┘
  └────┬─────┘                 │
       ├────── vx ─────────────┴──── Cbyp ── vss
  mid_p, mid_n
  ┌────┴─────┐
  │ drv2 (2x)├──► out_p, out_n ──► switch pair of the power stage
  └────┬─────┘
      vss
```

The carrier enters each stage through cap_mim_m3_1 coupling capacitors, and each inverter biases itself at
its trip point through a res_high_po feedback resistor. drv1's NMOS sits in a deep n-well with its body at
vx, and its PMOS n-well is on the switched rail vdd1. The en pin takes the stack out of conduction: with en
low the header is open, the APR and setpoint are off, and only leakage flows. The APR senses vx, and drives
the pass gate and the header gate hdr.

## Results

The chain and ratio figures are from `signoff sim signoff/eldstack.toml chain ratio` at every corner, and the
rest from `signoff run signoff/eldstack.toml`, both on 2026-12-20 on the netlists of this release
(schematic). Each figure is the worst over the corners and samples that its row runs. CI repeats all of
them on every landing.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Vx error against Vdd/2, carrier running, 3.0 and 3.6 V | ≤ 5 % | 0.18 % | ss_hot, 3.0 V | chain |
| Vx at typical, 3.3 V | | 1.648 V (0.024 % from Vdd/2) | tt | chain |
| Output swing, share of Vx | ≥ 85 % | 104.7 % | tt | chain |
| Output swing, share of Vx | ≥ 85 % | 106.3 % | ss_hot 3.0 V | chain |
| Output duty cycle, each side | 50 ± 3 % | 49.82 to 51.48 % | ss_cold, ss_hot | chain |
| Output duty cycle, 10 mismatch samples | 50 ± 3 % | 51.25 to 51.55 % | tt | chain |
| Output cycles in 20 carrier periods | 20 | 20 | every corner | chain |
| Mean pass-device current | ≥ 0.2 mA | 2.41 mA | ss_hot | chain |
| Supply current, share of the parallel-rail reference | ≤ 80 % | 68.99 % | ff_cold | ratio |
| Supply current at 3.3 V (reference 7.88 mA) | ≤ 10 mA | 5.37 mA | tt | ratio |
| Peak device voltage, carrier keyed with 1 µs ramps | ≤ 1.95 V | 1.838 V | ff_cold (1.75 to 1.76 V elsewhere) | stress |
| Peak device voltage, en low, high, low | ≤ 1.95 V | 1.891 V | ff_cold | enable |
| Supply current with en low | ≤ 1 µA | 0.45 nA | tt | enable |
| APR phase margin, carrier stopped | ≥ 50° | 114.7° | ff_cold | loop |
| Vx error 2 µs after a 3.0 to 3.6 V step | ≤ 1 % | 0.020 % | ss_hot | step |
| Vx error 5 µs after a 10 µs power-up ramp | ≤ 5 % | 0.13 % | ss_hot | startup |
| The same with ibias 5 µs late | ≤ 5 % | 0.14 % | ss_hot | startup_late |
| Peak device voltage through power-up | ≤ 1.95 V | 1.08 V | ff_cold | startup, startup_late |
| drv1 p-well forward bias on its deep n-well | ≤ 0.3 V | 0.21 V | ff_cold | startup |
| Peak device voltage, carrier keyed at once (stretch) | ≤ 1.95 V | 1.844 V | ff_cold | hardkey |
| Model against transistors, supply current | ≤ 10 % | not built | | model |

The model rows and the extracted-layout runs are open, and `signoff/pending` lists them with everything
else that is not built yet. The plot below is made by `python3 doc/plots/chain.py` from the chain run at tt
of the `signoff sim` above. Vx sags by 119 mV when the carrier starts at once, and recovers within about
1 µs.

![Chain at tt](doc/plots/chain_tt.png)

## Operating point

These numbers replace the plan's first estimates. Currents are from the chain and ratio benches at tt,
3.3 V, unless a corner is named, and device figures from the sizing tables (`make tables`). Rows marked (b)
come from block runs made while sizing, with the stages on a forced Vx or the APR on a resistive stand-in
for the stack. Those runs are not among the project's testbenches.

| Quantity | Now |
|---|---|
| drv2 per side | NMOS 20 × 5/0.15, PMOS 34 × 5/0.15 (P/N 1.7), input about 0.33 pF (b) |
| drv1 per side | NMOS 10 × 5/0.15, PMOS 17 × 5/0.15 |
| Coupling | Cc1 0.98 pF, Cc2 1.58 pF (about 4.8 times the drv2 input), feedback 19.9 kΩ (drv1) and 9.3 kΩ (drv2), R·C 18 to 23 ns |
| Stage currents, running | I2 5.3 mA, I1 2.5 mA, I1/I2 0.46 to 0.49 over the corners (b) |
| Stage currents, idle | I1/I2 0.50 with Vx at Vdd/2; the free stack point is 0.48 Vdd idle and 0.35 Vdd running (b) |
| Vx node resistance | 190 to 235 Ω running, 24 Ω (ff_cold) to 1.2 kΩ (ss_cold) idle (b) |
| APR current (pass device) | 2.4 (ss_hot) to 3.2 mA (ff_cold) running |
| Supply current | 5.37 mA against 7.88 mA for the reference (68 %) |
| Pass device | pfet_g5v0d10v5 32 × 10/0.5, 14 to 34 mA available with the gate 0.2 V inside the OTA's low output limit (b) |
| Bypass and decoupling | Cbyp 23.4 pF, Cdec1 12.6 pF (cap_mim_m3_1) |
| APR loop, idle | gain 35 to 50 dB, crossover 0.59 to 1.58 MHz, phase margin 115 to 126° |
| OTA | tail 20 µA from ibias, input pair nfet_g5v0d10v5 30/5, offset 0.22 to 0.27 % of Vdd/2 (3σ, 100 samples) (b) |
| Header | pfet_g5v0d10v5 100 × 10/0.5, 19 mV drop at 3 mA (ss_cold 3.0 V), hdr at vdd/2 3.7 to 4.0 µs after ibias arrives (b) |
| Setpoint | 2 × 8 res_high_po units of 47.8 kΩ, 4.3 µA at 3.3 V, ratio mismatch 0.13 % (3σ) (b) |
| nfet_01v8, L 0.15 | ID/W 43.6 µA/µm and Cgg/W 1.27 fF/µm at gm/ID 8 |
| pfet_01v8, L 0.15 | ID/W 9.3 µA/µm and Cgg/W 1.09 fF/µm at gm/ID 8 |

The APR crossover came out at 0.6 to 1.6 MHz, below the plan's 1.5 to 3 MHz. The step still settles to
0.02 % in 2 µs. The compensation capacitor is returned to vx, so a fast sag of vx pulls the pass gate down
at once, ahead of the OTA. After the carrier starts, Vx recovers with a time constant of about 300 ns, so
the chain runs 1 µs. Each stage alone is skewed by 6 to 26 ps, over the 7 ps designed, but the two skews
cancel through drv2's inversion (see the design failure notes).

## Testbenches

Every bench is a plain ngspice deck in benches/ that signoff runs at each corner of its rows. The carrier is
a 1.9 GHz differential sine of 0.9 V peak EMF per side behind 50 Ω, the supply is {vdd} behind 1 Ω with
200 pF of rail decoupling, and each output carries one nfet_01v8 of the power stage's switch pair (0.50 pF
of gate charge per volt, drain to vdd/2 through 10 Ω). With the carrier running the step limit is 5 ps, and
with it stopped 10 ns. benches/measure.py reads the table that each deck writes and prints the figures.

| Bench | What it does | Figures |
|---|---|---|
| chain | Whole circuit, carrier started at once from the idle operating point, 1 µs | vx_v, vx_err_pct, swing_pct, duty_pct, cycles (each side), ipass_ma, idd_ma, vx_overshoot_mv, vx_sag_mv, vx_drift_mv |
| ratio | The circuit and the parallel-rail reference (the same drv1, drv2 and load on an ideal vdd/2 rail) in one deck | idd_ma, iref_ma, ratio_pct |
| stress | Carrier keyed on and off with 1 µs envelope ramps | vpeak, vwell |
| hardkey | Carrier keyed on and off at once | vpeak, vwell |
| enable | Carrier running, en low, high, low, ibias 1 µs after en; ioff_ua from the power-down operating point | vpeak, vwell, ioff_ua |
| loop | Carrier stopped, AC loop gain by Tian's method through a probe between vx and sense | gain_db, ugf_mhz, pm_deg |
| step | Carrier stopped, supply 3.0 to 3.6 V with a 1 µs edge and back | settle_up_pct, settle_down_pct, settle_err_pct |
| startup | Carrier stopped, supply and ibias ramped from 0 in 10 µs, en tied to vdd | vx_err_pct at 15 µs, vpeak, vwell |
| startup_late | As startup, with ibias arriving 5 µs after the supply ramp | vx_err_pct at 21 µs, vpeak, vwell |

The error figures are sizes: vx_err_pct is |Vx/(Vdd/2) − 1| in percent, with Vx and Vdd averaged over the
last 20 carrier periods at the IP's vdd pin, and settle_err_pct is |Vx(t + 2 µs)/Vx(t + 12 µs) − 1| after
the end of each edge, the larger of the two edges. A Vx that is low counts exactly as one that is high.
Averages and duty are taken over whole carrier periods. swing_pct is the smallest peak-to-peak of any
period in the window over the mean Vx, duty_pct the share of time above Vx/2, and cycles the number of
swings from below 0.3 Vx to above 0.7 Vx in 20 periods. vpeak is the largest voltage across any two
terminals of a drv1 or drv2 transistor over the whole run, and vwell the largest vx − vdd1, which is the
forward bias of drv1's p-well on its deep n-well (no MOS model contains that junction).

## Pins

| Pin | Use |
|---|---|
| in_p, in_n | Carrier, AC-coupled, 0.9 V peak EMF per side behind 50 Ω |
| out_p, out_n | To the switch gates, DC-coupled, 0 to Vx |
| vdd, vss | 3.0 to 3.6 V battery, ground |
| vx | Shared node, for test |
| ibias | 10 µA into the APR, from the chip's bias generator, off with en |
| en | High (vdd) to run. On a rising en the APR starts first, and the header closes only once ibias has arrived and vx is up |

Key the carrier with envelope ramps of 1 µs or longer while en is high. Hard keying stays within 1.95 V in
simulation (1.844 V at ff_cold), but it has no margin budgeted.

## Set-up

The project needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, gdstk and
pytest, and `signoff`, the sign-off command of this flow. Two commands do the rest:

```
make sim     # chain and ratio at typical: Vx, swing, duty and the current against the reference
make check   # pytest, then signoff run on every configuration in signoff/
```

`make tables` writes the gm/ID and inverter delay tables into build/tables/. The last line of `signoff run`
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One block a file: drv1, drv2, apr, setpoint, core, eldstack |
| benches/ | ngspice testbenches, the switch load, the carrier, and measure.py, which turns their tables into figures |
| sizing/ | gm/ID and delay tables from the kit's devices |
| signoff/ | eldstack.toml, the locked limits it includes, and the pending list |
| tests/ | pytest, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | Design review table, design failure notes |
