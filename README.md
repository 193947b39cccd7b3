# Eldstack

Eldstack is the switching RF driver of the 1.9 GHz polar transmitter in SKY130. It takes the carrier from a
50 Ω source and drives the switch pair of the power stage with a full square wave. Two differential
class-D inverter stages are stacked in a current-shared cascade: stage 1 (drv1) runs between the supply and
the shared node Vx, stage 2 (drv2, twice the size) between Vx and ground, so the current of stage 1 is spent
again in stage 2. An auxiliary power regulator (APR) sources the difference into Vx through a PMOS pass
device and holds Vx at Vdd/2, and a small sink keeps a floor of 0.13 mA on the pass current. Each stage
then sees 1.5 to 1.8 V, so thin-oxide 1.8 V devices carry the whole RF path from a 3.0 to 3.6 V battery over
-40 to 85 °C. The key figure is supply current, which comes to about 73 % of what the same stages draw in parallel from an ideal Vdd/2 rail. The stack and the regulator follow
"A Current-Shared Cascade Structure With an Auxiliary Power Regulator for Switching Mode RF Power
Amplifiers" (IEEE Transactions on Microwave Theory and Techniques, 2014), Sections III to V.

The stacked stages, the header, the clamp, the pass device and the capacitors that carry the stack current
form the cell core, which is drawn (see Layout below). Every testbench simulates core as extracted from that
drawing, with the APR and the setpoint as schematics with junction areas and estimated wire loads.

## Block diagram

```
 vdd ──┬───────────────────────┬─────────────────────────────┬──────────────┐
       │                       │                             │              │
    header ◄── hdr          pass ◄── gate             ┌──────┴──────┐  ┌────┴─────┐
       │                       │                      │ apr         │  │ setpoint │
     vdd1 ── Cdec1 ── vss      │                      │ 5T OTA,     │◄─┤ vref     │
       │   (clamp to vx)       │                      │ compensation│  └──────────┘
  ┌────┴─────┐                 │       sense ────────►│ header timer│◄── ibias
  │ drv1     │◄── in_p, in_n   │                      │ on ibias,   │◄── en
  │ (in DNW) │                 │                      │ floor sink  │
  └────┬─────┘                 │                      └──────┬──────┘
       ├────── vx ─────────────┴──── Cbyp ── vss             │
       └──────────────────────────────────────────────── vx (sink)
  mid_p, mid_n
  ┌────┴─────┐
  │ drv2 (2x)├──► out_p, out_n ──► switch pair of the power stage
  └────┬─────┘
      vss
```

The carrier enters each stage through cap_mim_m3_1 coupling capacitors, and each inverter biases itself at
its trip point through a res_high_po feedback resistor. drv1's NMOS sits in a deep n-well with its body at
vx, and its PMOS n-well is on the switched rail vdd1. The en pin takes the stack out of conduction: with en
low the header is open, the APR and setpoint are off, and only leakage flows. The APR senses vx, drives
the pass gate and the header gate hdr, and sinks from vx through a pin of its own when the pass current
falls below its floor.

## Pass-current floor

The pass device can only source. While the carrier ramps in or out, there is a stretch of partial carrier in
which drv1 already switches and drv2 does not yet, so stage 1 draws more than stage 2. `make excess` holds vx
at Vdd/2 and steps a steady carrier from 0 to 100 % at each corner: only ss_cold at 3.0 V shows an excess,
0.17 mA at 35 % of the carrier, and every other corner and ss_cold at 3.6 V keeps I2 above I1 at every
level (`make excess` on commit 79f7b47, in build/excess). With nothing to take that excess, the OTA parks the pass
gate past threshold and Vx rises. When drv2 then starts to switch, the pass current must climb from zero
to about 1 mA while the OTA slews its gate back, and Vx fell 28 % under Vdd/2 at ss_cold in the stress
testbench.

apr therefore keeps a floor on the pass current. A replica of four of the pass device's 128 fingers, on the
same gate and source, is compared with a 4 uA copy of ibias. While the pass device carries more than
32 × 4 uA = 0.13 mA, the replica outruns the copy, its drain rises to vdd and nothing else flows. Below
that, the replica's shortfall is mirrored 1:4 and 1:24 into an NMOS sink on vx, which has a pin of its own
on apr so that its current never passes the sense wiring. The APR's output into vx is then the pass current
less three times the pass current's shortfall, so it can take up to 0.38 mA from vx (2.4 times the largest
excess) while the pass device still conducts, and the OTA keeps control of the gate throughout. A running
stack pays only the 4 uA of the copy. Where the stack idles with less imbalance than the floor (ss_cold, at
3.0 V) the sink takes the difference, which lifts the idle current there from 0.05 to 0.18 mA. en low cuts
the copy, so the sink never pulls vx down under drv1 while the header opens. The gain of three and the
short mirror devices are set by stability. At ss_cold idle vx is a high-impedance node, and the pass
device closes a fast loop of its own through Ccomp and Cbyp (20 to 35 MHz). A gain of six put the mirror
poles inside that loop and left 28° of phase margin (the design failure notes give the attempts).

csc, the ratio testbench's reference core and the model's stage runs simulate core alone, so none of them
carries the sink, and the model's APR run reads the sink's current through an ammeter of its own and counts
it in the quiescent current.

## Defined state without bias

With en high and no bias current (a bias generator that fails or is left off), the timer, the OTA and its
mirror carry nothing, and only leakage would set hdr and the pass gate. Left alone they settled with the
header on and the pass device partly on, so the stack ran near its free point and drv1 saw 1.957 V at ss,
-40 °C, 3.6 V. apr holds both nodes at vdd instead, with a 0.42/20 pfet_g5v0d10v5 leaker from vdd on each,
gated by vref. With en high vref sits at Vdd/2, each leaker passes 0.08 to 0.3 µA, over a thousand times
the OTA's leakage at 85 °C, and the timer's 3 µA and the OTA's output override it as soon as ibias flows
(the header ramp slows by 0.3 µs at most). With en low vref rises to vdd and the leakers turn off, so they
never hasten the pass gate while the header opens. A missing bias current therefore leaves the stack
unpowered, and the nobias testbench (en high, ibias 0, the carrier running from the operating point) gives
0.80 to 0.84 V across any device at every corner.

## Results

Every figure below is from the `.ci/run` of commit 79f7b47 (2026-12-21, in a clean clone beside a copy of
the shared documents, with an empty HOME), which ran `signoff run --release` on signoff/eldstack.toml and
signoff/core.toml. In eldstack.toml every bench simulates the extracted core (build/pex/core.spice,
capacitance only) with the APR and the setpoint as schematics, and the model takes its parameters from
block runs on the same netlists. The csc row is core.toml's, on the extracted core alone. Each figure is
the worst over the corners and samples that its row runs, and CI repeats all of them on every landing. The
datasheet (doc/datasheet.md) is generated from the same run and from `make mismatch` and `make ranges` on the
same commit.

| Figure | Limit | Result | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Vx error against Vdd/2, carrier running, 3.0 and 3.6 V | ≤ 5 % | 0.100 % | ss_hot, 3.0 V | chain | extracted core |
| Output swing, share of Vx, typical | ≥ 85 % | 100.6 % | tt | chain | extracted core |
| Output swing, share of Vx, 3.0 V | ≥ 85 % | 98.1 % | ss_hot | chain | extracted core |
| The same at every corner | ≥ 85 % | 92.7 % | ss_cold | chain | extracted core |
| Output duty cycle, each side | 50 ± 3 % | 48.86 to 51.42 % | ss_cold, ss_hot | chain | extracted core |
| Output duty cycle, 10 mismatch samples | 50 ± 3 % | 51.05 to 51.53 % | tt | chain | extracted core |
| Output cycles in 20 carrier periods | 20 | 20 | every corner | chain | extracted core |
| Output rise and fall, 20 to 80 % | | 92 and 62 ps | tt | chain | extracted core |
| Output rise and fall, 20 to 80 % | | 137 and 75 ps | ss_cold | chain | extracted core |
| Mean pass-device current, carrier running | ≥ 0.2 mA | 1.97 mA | ss_cold | chain | extracted core |
| Supply current, share of the reference of identical stages | ≤ 80 % | 72.03 % | ff_cold (71.07 % at ss_cold) | ratio | extracted core, and a second extracted core on a held vx |
| Supply current that the 80 % still allows | | 0.43 mA | ss_cold (0.51 mA at tt) | ratio | extracted core |
| Supply current at 3.3 V (reference 6.31 mA) | ≤ 10 mA, and ≤ 5.0 mA | 4.54 mA | tt | ratio | extracted core |
| Supply current, en high, carrier stopped (no limit) | | 0.18, 0.53, 1.12 and 2.72 mA | ss_cold, ss_hot, tt, ff_cold | idle | extracted core |
| Peak device voltage, carrier keyed with 1 µs ramps | ≤ 1.95 V | 1.816 V | ff_cold (1.53 to 1.67 V elsewhere) | stress | extracted core |
| The same at ss_cold with a 3.6 V battery | ≤ 1.95 V | 1.833 V | ss_cold, 3.6 V | stress | extracted core |
| Largest excursion of the 20-period mean of Vx from Vdd/2 in the same run | ≤ 10 % | 7.61 % (above; 6.52 % below) | ss_cold | stress | extracted core |
| The same at ss_cold with a 3.6 V battery | ≤ 10 % | 4.40 % | ss_cold, 3.6 V | stress | extracted core |
| Smallest 20-period pass current in the same run (no limit) | | 0.081 mA | ss_cold | stress | extracted core |
| Peak device voltage, carrier keyed on and off at once | ≤ 1.95 V | 1.860 V | ff_cold | hardkey | extracted core |
| The same at ss_cold with a 3.6 V battery | ≤ 1.95 V | 1.939 V | ss_cold, 3.6 V | hardkey | extracted core |
| The same at ff_cold moved to 85 °C | ≤ 1.95 V | 1.809 V | ff_cold, 85 °C | hardkey | extracted core |
| Peak device voltage, en low, high, low | ≤ 1.95 V | 1.862 V | ff_cold | enable | extracted core |
| The same at ss_cold with a 3.6 V battery | ≤ 1.95 V | 1.873 V | ss_cold, 3.6 V | enable | extracted core |
| Largest Vx excursion from the header closing to en falling (no limit) | | 0.066 % | ff_cold | enable | extracted core |
| Peak device voltage, en falling with the carrier stopped | ≤ 1.95 V | 1.099 V | ff_cold | turnoff | extracted core |
| The same at ss_cold with a 3.6 V battery | ≤ 1.95 V | 1.093 V | ss_cold, 3.6 V | turnoff | extracted core |
| Peak device voltage, en high with no bias current, carrier running | ≤ 1.95 V | 0.780 V | ss_hot (0.752 V at ss_cold with 3.6 V) | nobias | extracted core |
| Supply current with en low | ≤ 1 µA | 0.83 nA | tt | enable | extracted core |
| Peak device voltage, 3.0 to 3.6 V supply step with the carrier running | ≤ 1.95 V | 1.839 V | ss_cold (1.828 V at ff_cold) | surge | extracted core |
| APR phase margin, carrier stopped | ≥ 50° | 62.4° | ss_cold (114 to 120° elsewhere) | loop | extracted core |
| The same with the sink taking 0.25 mA from vx | ≥ 50° | 83.7° | ss_cold (140° at 3.6 V) | loop_forced | extracted core |
| The same at the hand-over, no net APR current | ≥ 50° | 63.3° | ss_cold (105° at 3.6 V) | loop_forced | extracted core |
| Vx error 2 µs after a 3.0 to 3.6 V step | ≤ 1 % | 0.0019 % | ss_hot | step | extracted core |
| The same with the sink taking 0.25 mA at 3.0 V | ≤ 1 % | 0.011 % | ss_hot | step_forced | extracted core |
| Vx error 5 µs after a 10 µs power-up ramp | ≤ 5 % | 0.094 % | ss_hot | startup | extracted core |
| The same with ibias 5 µs late | ≤ 5 % | 0.098 % | ss_hot | startup_late | extracted core |
| Peak device voltage through power-up | ≤ 1.95 V | 1.206 V | ff_cold | startup_late (1.00 V in startup) | extracted core |
| drv1 p-well forward bias on its deep n-well | ≤ 0.3 V | 0.227 V | ss_cold | startup | extracted core |
| Free stack point, Vx over the supply at 2.7 V, pass device off | 28 to 45 % | 31.6 to 32.4 % | ss_hot, ff_cold | csc | extracted core alone |
| Model against transistors, supply current | ≤ 10 % | 0.45 % | ss_cold (0.12 % at ff_cold) | model | model on block runs, against the chain on the extracted core |
| Output phase shift across 3.0 to 3.6 V (stretch) | ≤ 15° | 24.7°, not met | ss_cold (21.6 to 22.4° elsewhere) | model | model on block runs of the extracted core |

Both configurations end in SIGNOFF PASS with the release bars. core.toml has zero errors in Magic's and
KLayout's DRC, LVS matched, the csc row met at its three corners, and the planted layout fault caught by
LVS. In eldstack.toml every row but the stretch row phase_shift is met, and both planted circuit faults are
caught (the compensation network on the OTA's mirror node fails apr_phase_margin, and the APR's sense and
vref crossed in the top cell fail model_current). phase_shift gates nothing and is not met, because Vx
follows Vdd/2 and the stage delays follow their supply. `signoff/pending` holds that case, which
analysis and three wider sizings in the design failure notes show out of reach, and the carrier-level goal of
-6 dB at ss_cold, which reaches -2 dB (design failure notes and the datasheet's operating ranges). `make crossings` on the
same commit holds at every crossing of the corner ranges, with hard keying at 1.939 V (ss, -40 °C, 3.6 V)
and 1.819 V (ff, 85 °C, 3.6 V, rc high), and the crossings record gives each figure.

This commit widened the carrier-level window (Operating ranges, below). A clamp of two diode-connected nfets
each way between drv1's gates takes off the gate peaks of a strong carrier's hard start, and drv1 grew from
3 and 12 to 4 and 14 fingers for a weak carrier at the slow corners, with drv2's pfet fingers at 5.0 µm to
centre the duty cycle again. The supply current at tt fell from 4.57 to 4.54 mA and the duty cycle spans
48.86 to 51.42 % (48.80 to 51.38 % before). The cost is hard-keying margin at ss_cold with a 3.6 V battery,
where the peak rose from 1.918 to 1.939 V because the larger drv1 takes more of the pass device's idle
current, and the stress testbench's Vx excursion at ss_cold, which rose from 7.28 to 7.61 %. The floor keeps
that excursion within the 10 % row at every corner. The 5 % aimed at is not reached at ss_cold, ss_hot and
tt, because the OTA slews the pass gate at about 1.6 V/µs (a 20 µA tail into 12.6 pF) while the pass current
moves by about 1.8 mA within 0.4 µs. A faster OTA is what the well rows at power-up rule out (design failure
notes).

The `.ci/run` of 79f7b47 took 12.6 wall minutes on 8 cores and 61.2 CPU minutes in all (signoff 59.4 for
eldstack.toml and 1.3 for core.toml), with `make ranges` and `make mismatch` running beside it. The same
`.ci/run` of af4b960, on the stages before, measured 117.3 CPU minutes with nothing beside it, for the same
run count. The CPU figure depends on the machine that runs it, and both stay within the 120 minutes aimed at. The carrier-running testbenches take most of it: the chain
(22 runs, three of them repeats that the vx_error row's supplies ask for at a corner's own supply), enable
(5 runs of 5.6 µs), surge (4 runs of 4 µs), hardkey and stress.

The datasheet's operating ranges and absolute maximum ratings come from `make ranges` on the same commit,
on the extracted core with the APR and the setpoint as schematics.
Full function holds from -6 to +3 dB around the nominal carrier at tt, ss_hot and ff_cold, and from -2 to
+4 dB at ss_cold, where a weak carrier cannot turn the idle stages on (design failure notes). It holds from
1.5 to 2.4 GHz at every corner but ss_cold, which keeps 85 % swing up to 2.1 GHz. The battery's absolute
maximum is 3.7 V, set by the enable testbench, and a 300 µA load step out of vx with the carrier running dips
the 20-period mean of Vx by 8 to 13 mV and recovers in under 0.5 µs without overshoot.

The plot below is made by `python3 doc/plots/chain.py --run` on the chain run at tt of the CI run of
79f7b47. Vx sags by 138 mV when the carrier starts at once, and recovers with a time constant of about
180 ns, so it has settled well inside the 0.8 µs run.

![Chain at tt](doc/plots/chain_tt.png)

## Operating point

These numbers replace the plan's first estimates. Currents and loop figures are from the chain, ratio,
idle, loop and model benches of the CI run above, on the extracted core (tt, 3.3 V, unless a corner is
named), and device figures from the sizing tables (`make tables`). Rows marked (b) come from block runs made
while sizing the first cut, with the stages on a forced Vx or the APR on a resistive stand-in for the stack.
Those runs are not among the project's testbenches, and they have not been repeated since the stages were
made smaller.

| Quantity | Now |
|---|---|
| drv2 per side | NMOS 8 × 5/0.15, PMOS 17 × 5/0.15 (P/N 2.1) |
| drv1 per side | NMOS 4 × 5/0.15, PMOS 14 × 5/0.15 (P/N 3.5) |
| drv1 gate clamp | two diode-connected nfet_01v8 5/0.15 in series each way between gate_p and gate_n |
| Coupling | Cc1 14 × 14 µm, Cc2 26 × 26 µm (cap_mim_m3_1) |
| Feedback | drv1 3.0 kΩ (res_high_po 0.69 × 5.31 µm), drv2 11 kΩ (0.35 × 9.33 µm) |
| Stage currents, running | I1 1.79 mA and I2 4.51 mA with vx held at 1.65 V (model bench), so R_FIR 920 Ω and R_SEC 366 Ω. N is 2.40 (ss_cold) to 2.53 (ff_cold) at each corner's supply |
| Vx node resistance, running | R_FIR ∥ R_SEC, 262 Ω |
| APR current (pass device) | 1.97 (ss_cold) to 3.18 mA (ff_cold) running |
| Supply current | 4.54 mA against 6.31 mA for the reference (72.0 %) |
| Supply current, carrier stopped | 0.18 (ss_cold, the sink taking the floor's shortfall), 0.53 (ss_hot), 1.12 (tt) and 2.72 mA (ff_cold) |
| Pass device | pfet_g5v0d10v5 128 × 10/0.5, Ccomp (12.6 pF) straight to its gate |
| Pass-current floor | 4-finger replica against a 4 µA copy of ibias, 0.13 mA floor, sink of up to 0.38 mA on vx. The sink takes 0.00 µA with the carrier running at every corner (model bench) |
| Bypass and decoupling | Cbyp 30.6 pF, Cdec1 12.6 pF (cap_mim_m3_1) |
| APR loop, idle | crossover 0.65 to 1.21 MHz, phase margin 114 to 120° at tt, ss_hot and ff_cold. At ss_cold the pass device and Cbyp close their own loop through Ccomp, which crosses over at 34 MHz with 62.4° |
| APR loop, running | G_APR 7.2 (ss_hot) to 19.3 A/V (ff_cold) at the running pass current, T = G_APR·(R_FIR ∥ R_SEC) 66 to 74 dB (model bench) |
| Quiescent current | APR, setpoint and ibias together 37 to 40 µA (model bench), the floor's 4 µA copy included |
| Leakers | 0.08 (ss_cold) to 0.31 µA (ff_cold) each, on hdr and on the pass gate |
| OTA | tail 20 µA from ibias, input pair nfet_g5v0d10v5 30/5, offset 0.22 to 0.27 % of Vdd/2 (3σ, 100 samples) (b) |
| Header | pfet_g5v0d10v5 100 × 10/0.5, 19 mV drop at 3 mA (ss_cold 3.0 V), hdr at vdd/2 3.7 to 4.0 µs after ibias arrives (b) |
| Setpoint | 2 × 8 res_high_po units of 47.8 kΩ (1.41 × 206.36 µm), 4.3 µA at 3.3 V, ratio mismatch 0.10 % (3σ, 60 samples of the setpoint alone) |
| nfet_01v8, L 0.15 | ID/W 43.6 µA/µm and Cgg/W 1.27 fF/µm at gm/ID 8 |
| pfet_01v8, L 0.15 | ID/W 9.3 µA/µm and Cgg/W 1.09 fF/µm at gm/ID 8 |

The APR crossover came out at 0.6 to 1.2 MHz where the idle stack loads vx, and the step still settles to
0.002 % in 2 µs. The compensation capacitor ties the pass gate to vx with no series resistor, so for the
first nanoseconds of a keyed carrier the pass device acts as a diode on vx, ahead of the OTA. After the
carrier starts, Vx recovers with a time constant of about 180 ns, so the chain runs 0.8 µs.

### Sizing of the stages

The duty cycle's spread over the corners comes mostly from drv2's pfet at ss_cold on 3.0 V, where each
stage has only 1.5 V and the pfet has little gate overdrive. Its out rise then lags the fall by far more
than at the other corners, and a P/N step moves every corner together. We narrowed the spread by giving
drv2's gates more of the mid swing (Cc2 from 18.5 to 26 µm) and a larger drv1 P/N (12 pfet fingers to 3
nfet), and by one more drv2 nfet finger. Then 5.3 µm pfet fingers in drv2 centred it. A whole drv2 pfet
finger moves the duty cycle by about 0.3 points and 0.1 µm on all 17 fingers by about 0.1, and
layout/stack.py draws each row at its own finger width.

drv1 runs on the current that drv2 passes up through vx, so a larger drv1 costs no supply current while
I1 stays below I2, and it narrowed the spread the most (2.3 points with 6 and 28 fingers). It failed hard
keying, though. Idling at its trip point it drew more than drv2, so the pass device idled at its floor and
had to move its source-gate voltage by 150 mV on a hard start, and drv1 saw 1.955 V at ff_cold and 1.968 V
at ss_cold with 3.6 V (design failure notes). drv1 stays at 3 nfet fingers.

The table gives the sizings tried, from the first smaller stages of the margins work to the present ones.
Each was drawn and extracted with `make layout` in a copy of the project with only the sizes changed, and
run with `signoff sim` on the chain bench at the four corners and at 3.0 and 3.6 V, and on the ratio and
hardkey benches where a figure is given. Sizes are fingers a side (NMOS/PMOS, 5 µm unless marked) and the
sides of Cc1 and Cc2 in µm. Edges are 20 to 80 % rise / fall, and the supply current is at tt. Hard
keying is the larger of ff_cold and ss_cold with 3.6 V.

| drv1 | drv2 | Cc1, Cc2 | Supply | current_ratio | Hard keying | Duty, corners | Duty, tt, 3.0 to 3.6 V | Duty, ss_cold, 3.0 and 3.6 V | Edges, tt | Edges, ss_cold | Swing, ss_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3/9 | 7/17 | 14, 18.5 | 4.41 mA | 75.1 % | 1.918 V | 48.73 to 52.26 % | 51.80 to 52.24 % | 48.73, 51.39 % | 105 / 75 ps | 164 / 100 ps | 85.9 % |
| 5/15 | 7/17 | 14, 22 | 4.50 mA | | | 49.69 to 52.67 % | 52.28 to 52.53 % | 49.69, 51.87 % | 97 / 68 ps | 146 / 83 ps | 91.5 % |
| 5/18 | 8/19 | 14, 22 | 4.63 mA | | | 49.58 to 52.20 % | 51.70 to 51.90 % | 49.58, 51.30 % | 88 / 63 ps | 133 / 75 ps | 94.5 % |
| 6/24 | 9/21 | 14, 24 | 4.79 mA | | | 49.53 to 51.87 % | 51.18 to 51.51 % | 49.53, 50.98 % | 80 / 58 ps | 122 / 67 ps | 97.5 % |
| 6/24 | 8/17 | 18, 24 | 4.60 mA | 68.7 % | | 49.12 to 51.50 % | 51.05 to 51.27 % | 49.12, 50.73 % | 90 / 62 ps | 133 / 72 ps | 95.5 % |
| 6/28 | 8/17 | 18, 24 | 4.61 mA | 67.8 % | 1.968 V | 49.01 to 51.30 % | 50.77 to 50.98 % | 49.01, 50.49 % | 89 / 63 ps | 131 / 73 ps | 95.9 % |
| 6/28 | 8/17 (4.9 µm pfet) | 18, 24 | 4.59 mA | | | 48.88 to 51.18 % | 50.67 to 50.88 % | 48.88, 50.40 % | 90 / 63 ps | 132 / 73 ps | 95.6 % |
| 4/16 | 8/17 | 14, 24 | 4.59 mA | | 1.949 V | 48.56 to 51.23 % | 50.86 to 51.03 % | 48.56, 50.47 % | 93 / 64 ps | 138 / 78 ps | 92.5 % |
| 3/12 | 8/17 | 14, 24 | 4.51 mA | | 1.922 V | 48.34 to 51.01 % | 50.67 to 50.86 % | 48.34, 50.20 % | 94 / 65 ps | 138 / 80 ps | 91.3 % |
| 3/12 | 8/18 | 14, 26 | 4.56 mA | 72.9 % | 1.918 V | 48.76 to 51.35 % | 50.95 to 51.12 % | 48.76, 50.47 % | 90 / 64 ps | 132 / 78 ps | 92.8 % |
| 3/12 | 8/17 (5.3 µm pfet) | 14, 26 | 4.57 mA | 72.9 % | 1.918 V | 48.80 to 51.38 % | 50.97 to 51.15 % | 48.80, 50.50 % | 89 / 64 ps | 132 / 78 ps | 92.8 % |
| **4/14, gate clamp** | **8/17** | **14, 26** | **4.54 mA** | **72.0 %** | **1.939 V** | **48.86 to 51.42 %** | **51.12 to 51.31 %** | **48.86, 50.71 %** | **92 / 62 ps** | **137 / 75 ps** | **92.7 %** |

The last row is the present sizing, and the CI run of 79f7b47 gives its figures. The row before it was the
sizing of the margins work (CI run of 6add1ac), which cost 0.16 mA of supply current at tt against the first
smaller stages and bought edges a sixth faster at tt and a fifth faster at ss_cold, 7 points of swing at
ss_cold, and a duty spread of 2.6 points over the corners in place of 3.5. Another drv2 finger pair bought
about 10 ps more for 0.18 mA. The first row's figures are from the CI run of 8fd44e6, and the 6/28 row's
current_ratio and hard keying from a `signoff run` of that sizing in the project.

The last step came from the carrier-level window. At ss_cold on a 3.0 V battery drv1 idles far below
threshold, and only the carrier's own swing turns it on, so a weak carrier needs a larger drv1. Per mV of
hard-keying peak, nfet fingers bought the most (drv1 at 4 and 12 fingers gave 1.927 V, 4 and 14 fingers
1.939 V, 4 and 16 fingers 1.946 V at ss_cold with 3.6 V), and Rf1, Cc2 and Rf2 bought little (design failure
notes). The larger drv1 also damps the gates of a strong carrier, and the gate clamp takes off what is left
of a hard start's gate peaks at 3 dB over the nominal carrier. drv2's pfet fingers went back to 5.0 µm,
because the larger drv1 raised the duty cycle by about half a point.

### Where drv2's current goes

I2 is the supply current less what the APR takes for itself, so drv2's share table is the supply budget. At
tt the model bench's stage run, with vx held at 1.65 V, gives I2 = 4.51 mA for both sides, and charging a
capacitance from 0 to Vx at 1.9 GHz on both sides takes 6.27 mA per pF a side.

| Share | mA | Found from |
|---|---|---|
| Switch-pair load, 0.50 pF a side | 3.13 | the load's gate charge (benches/load.spice) |
| Output wiring inside core, 40 fF a side | 0.25 | the capacitance on out_p and out_n in build/pex/core.spice |
| drv2's own drain and overlap capacitance, its feedback and the crossover current | 1.13 | the rest of I2 |

No run splits the last row. A hand estimate from the kit's junction and overlap capacitances puts about
0.12 pF a side of drain junction and doubled gate-drain overlap on each output (0.75 mA), and the two 11 kΩ
feedback resistors, with about Vx/2 across each, take about 0.08 mA. That leaves some 0.3 mA of crossover
current while drv2's gates pass through the middle of their swing.

drv1's 3.0 kΩ and drv2's 11 kΩ feedback are unchanged from the first smaller stages. A short drv2 feedback
(2.33 kΩ) once cured a stack that toggled between switching and idle as the carrier faded at ss, -40 °C and
3.6 V. That case is now held by the rows at ss_cold with 3.6 V. The design failure notes give each case.

## Testbenches

Every bench is a plain ngspice deck in benches/ that signoff runs at each corner of its rows. The carrier is
a 1.9 GHz differential sine of 0.9 V peak EMF per side behind 50 Ω (benches/carrier.spice, whose emf and
freq parameters a run may set, and measure.py takes the period from the same freq), the supply is {vdd} behind 1 Ω with
200 pF of rail decoupling, and each output carries one nfet_01v8 of the power stage's switch pair (0.50 pF
of gate charge per volt, drain to vdd/2 through 10 Ω). With the carrier running the step limit is 10 ps, and
with it stopped 10 ns. benches/measure.py reads the table that each deck writes and prints the figures.
The 10 ps limit halves the CPU time of the 5 ps that the first releases used. At tt the chain's duty cycle
moved by 0.04 points, its swing by 0.19 points and its fall time by 0.35 ps, and the stress and hardkey
peaks at ss_cold with 3.6 V by 1.2 and 0.1 mV (`signoff sim` of copies of those decks at both limits,
commit d09315a). The short block runs (csc, nobias and the model's stage runs) keep 5 ps.

| Bench | What it does | Figures |
|---|---|---|
| chain | Whole circuit, carrier started at once from the idle operating point, 0.8 µs | vx_v, vx_err_pct, swing_pct, duty_pct, cycles, rise_ps, fall_ps (each side), ipass_ma, idd_ma, vx_overshoot_mv, vx_sag_mv, vx_drift_mv |
| ratio | The circuit and the parallel-rail reference (the same drv1, drv2 and load on an ideal vdd/2 rail) in one deck | idd_ma, iref_ma, ratio_pct, margin_ma |
| stress | Carrier keyed on and off with 1 µs envelope ramps | vpeak, vwell, vx_range_pct, vx_high_pct, vx_low_pct, ipass_min_ma |
| hardkey | Carrier keyed on at once at 20 ns, and off at once 1.2 µs later, once Vx has settled, 1.7 µs | vpeak, vwell |
| turnoff | Carrier stopped, en and ibias falling together at 1 µs, 12 µs | vpeak, vwell |
| idle | en high, ibias flowing, carrier stopped, 6 µs | idd_ma over the last µs, idd_drift_ua against the µs before |
| nobias | en high, ibias 0, carrier running from the operating point for 100 periods | vpeak, vwell, and the operating point's hdr, gate and vx in the log |
| enable | Carrier running, en high at 100 ns, ibias 100 ns after en, en low at 5 µs, 5.6 µs; ioff_ua from the power-down operating point | vpeak, vwell, ioff_ua, vx_range_pct, vx_high_pct, vx_low_pct |
| loop | Carrier stopped, AC loop gain by Tian's method through a probe between vx and sense | gain_db, ugf_mhz, pm_deg |
| step | Carrier stopped, supply 3.0 to 3.6 V with a 1 µs edge and back | settle_up_pct, settle_down_pct, settle_err_pct |
| loop_forced | As loop, with a bench current into vx of the APR's own output plus `excess` (a row's parameter), so the APR sinks `excess`: 0.25 mA, or 0 at the hand-over | gain_db, ugf_mhz, pm_deg |
| step_forced | As step, blocks wired in the deck, with the bench current of loop_forced taken at 3.0 V | settle_up_pct, settle_down_pct, settle_err_pct |
| surge | Carrier running from the start, supply 3.0 to 3.6 V with a 1 µs edge at 1 µs and back at 2.5 µs, 4 µs | vpeak, vwell, vx_drift_up_mv, vx_drift_down_mv |
| startup | Carrier stopped, supply and ibias ramped from 0 in 10 µs, en tied to vdd | vx_err_pct at 15 µs, vpeak, vwell |
| startup_late | As startup, with ibias arriving 5 µs after the supply ramp | vx_err_pct at 21 µs, vpeak, vwell |
| csc | core alone at 2.7 V (signoff/core.toml), pass gate at vdd, header on, carrier running, 400 ns | vx_ratio_pct (mean Vx over the mean supply, last 20 periods), vx_drift_mv |
| model | Command (benches/model.py): the block runs below, the model on their results, and one chain run to compare | idd_err_pct, phase_shift_deg, vx_err_model_pct, jitter_fs_estimate, and the model's own figures (n_ratio, vx_model_v, idd_model_ma, ratio_model_pct, loop_gain_db and others) |
| level | ranges/eldstack.toml: the chain's run at a carrier EMF or frequency that the run sets, with the device peaks of the whole run | swing_pct, cycles, duty_pct where whole periods exist, rise_ps, fall_ps, idd_ma, vpeak, vwell |
| loadstep | ranges/eldstack.toml: carrier running, 300 µA drawn out of vx with 1 ns edges at 1 µs and released at 2 µs, 3 µs | dip_mv, rise_mv, their settling times to 1 mV and overshoots, load_offset_mv |

The error figures are sizes: vx_err_pct is |Vx/(Vdd/2) − 1| in percent, with Vx and Vdd averaged over the
last 20 carrier periods at the IP's vdd pin, and settle_err_pct is |Vx(t + 2 µs)/Vx(t + 12 µs) − 1| after
the end of each edge, the larger of the two edges. A Vx that is low counts exactly as one that is high.
Averages and duty are taken over whole carrier periods. swing_pct is the smallest peak-to-peak of any
period in the window over the mean Vx, duty_pct the share of time above Vx/2, and cycles the number of
swings from below 0.3 Vx to above 0.7 Vx in 20 periods. rise_ps and fall_ps are the slowest 20 to 80 %
edge of each output in the same window, with the levels taken from the mean Vx. vpeak is the largest
voltage across any two terminals of a drv1 or drv2 transistor over the whole run, and vwell the largest vx − vdd1, which is the
forward bias of drv1's p-well on its deep n-well (no MOS model contains that junction). In the surge
bench, vx_drift_up_mv and vx_drift_down_mv give how far the 20-period mean of Vx moved in the 200 ns before
each supply edge, which shows that Vx had settled before the edge began.

The stress and enable benches judge Vx by its running mean over 20 carrier periods, with the window moved an
eighth of a period at a time from the start of the run. vx_high_pct and vx_low_pct are the largest excursions
of that mean above and below Vdd/2, both as sizes in percent of Vdd/2, with Vdd the mean at the IP's vdd pin
over the same window. vx_range_pct is the larger of the two. ipass_min_ma is the smallest running mean of the
pass-device current. In the enable bench the windows run only from the header closing to en falling, because
with en low the stack is off and Vx is not regulated. We take the header as closed once hdr is 1.5 V below
vdd, its gate drive at hdr = vdd/2 on a 3.0 V battery. It starts to conduct near 1.05 V, and the step in Vx
that follows has settled by 1.5 V (ss_cold at 3.0 and 3.6 V). margin_ma is 0.80 · iref − idd, the supply
current that the current_ratio row still allows.

## Model

model/eldstack.py holds the stack as the current-shared cascade equations of "A Current-Shared Cascade
Structure With an Auxiliary Power Regulator for Switching Mode RF Power Amplifiers", Sections III-B and V.
Each stage is an equivalent resistance, its supply voltage over its mean current with the carrier running
(R_FIR for drv1, R_SEC for drv2, N = R_FIR/R_SEC). The free stack point is Vdd·R_SEC/(R_FIR + R_SEC)
(eq. (4)). The APR closes a loop of gain T = G_APR·(R_FIR ∥ R_SEC) on Vdd/2, where G_APR is the change of
pass current per volt of vx, so the regulated Vx misses Vdd/2 by (Vfree − Vdd/2)/(1 + T). The pass device
can only source, so with N below 1 the APR is off and Vx stays at its free point. The APR current is
I2 − I1 (eq. (5)), and the supply current with the APR is I2 plus the quiescent current of the APR,
setpoint and bias (eqs. (6) to (8)). The parallel-rail reference draws Vdd/2·(1/R_FIR + 1/R_SEC), so an
ideal APR at Vdd/2 takes N/(N + 1) of it. The phase shift across the battery range is the change of the
carrier-to-output delay from 3.0 to 3.6 V at 1.9 GHz.

The model bench (benches/model.py, a command in signoff/eldstack.toml) takes these parameters from block
runs at each corner, through signoff's header and netlist:

| Run | Circuit | Gives |
|---|---|---|
| Stages | core on a bench source holding vx at Vdd/2, pass device off, header on, carrier running, 100 ns at 3.0, 3.3 and 3.6 V in one ngspice session | R_FIR and R_SEC (last 20 periods), the carrier-to-mid and carrier-to-output delays, and the slopes of mid and out at their zero crossings |
| Noise | the same with the carrier stopped, so each stage idles at its trip point, and .noise from 1 MHz to 20 GHz | the rms differential noise at mid and at out, every device's share checked to be positive and finite |
| APR | core with the carrier stopped, apr and setpoint, vx swept by a bench source over ±30 mV | G_APR where the pass current equals the running I2 − I1, and the quiescent current |
| Chain | benches/chain.spice itself, through the top cell, 0.8 µs | the supply current and Vx that the model is compared with, measured as the chain bench measures them |

It writes the parameters to model_parameters.txt in its run folder and the model's curves against the
supply (3.0 to 3.6 V) to model.csv, and prints idd_err_pct, the size of the model's supply-current error
against the chain run (row model_current, 10 %), and phase_shift_deg (stretch row, 15°). The additive
jitter is an estimate. ngspice has no periodic noise analysis, so each stage's noise at its trip point is
divided by its slope at the crossing, and the two stages are added in power. tests/test_model.py checks the
equations on known inputs (N = 1 gives Vdd/2 with no APR current, N = 2 gives Vdd/3, an infinite T gives
no error, points of Section V worked by hand), and tests/test_model_bench.py checks the bench's
measurements.

Since the ratio bench's reference became a second extracted core, the model's share of the reference and
the bench's agree within 0.4 points: 71.4 to 72.2 % against 71.1 to 72.0 % in the CI run of 79f7b47.

The block runs wire the APR themselves, so a slip in the top cell shows only in the chain run. The planted
fault tests/faults/apr_inputs_swapped.patch crosses the APR's sense and vref pins in cells/eldstack.spice,
and model_current must fail under it.

## Layout

core is drawn by layout/core.py with gdstk, from layout/stack.py (drv1 and drv2) and layout/supply.py
(header, clamp, pass device, Cbyp and Cdec1). `make layout` writes build/gds/core.gds and extracts it into
build/pex/core.spice with layout/extract.tcl. That extraction is flat, keeps capacitance only, and merges
parallel fingers back into one device with m, so a run on the extracted core costs about as much as one on
the schematic. signoff simulates it in place of core's schematic after checking that it matches the
schematic and holds at least half of the capacitance of Magic's own extraction. The drawn core is
302.9 × 145.9 µm, and the picture below is drawn by `make plots` from the GDS of commit 79f7b47.

![core](doc/plots/core_layout.png)

| Region | Contents | Wells and matching |
|---|---|---|
| Stack, west | drv1 above drv2, each stage's p and n inverters as mirror images about the centre line, with a shorted dummy finger at each row end; Cc1 and Cc2 beside the gate lines, feedback resistors beside the rows; drv1's gate clamp as two islands below its nfet row, one for each diode string, so that both gates carry the same load | drv1's NMOS in the p-well of a deep n-well, tapped to vx, its PMOS in the n-well ring at vdd1. drv2's NMOS on the substrate inside a vss tap ring, its PMOS in an n-well at vx, 4.6 µm from the deep n-well |
| Supply, east | header (100 fingers), clamp and pass device (128 fingers) in one row along the top, over a 6 × 4 array of 30 × 30 µm MIM units (Cdec1 7, Cbyp 17) | header and pass device in one n-well at vdd; the clamp in a p-well tub of its own at vx, inside a deep n-well ringed at vdd |
| Straps | vdd1, vx and vss on met4, 6 µm wide, across the stack and into the supply part; the MIM bottom plates on one met3 sheet at vss | |

Each p and n net of the stack is the mirror image of the other, so their extracted capacitances agree
exactly. Summed from build/pex/core.spice as `make layout` writes it at commit c97bf91, they are: in 58 fF, gate1 64 fF, mid 138 fF, gate2 104 fF and out 78 fF a side, with the MIM fringe and the
finger-to-finger coupling included. Every port and the probed inner nets (vdd1, mid_p, mid_n, gate1_p,
gate1_n, gate2_p, gate2_n) are labelled in the top cell, so they keep their names in the extraction.

signoff/core.toml judges the drawn core alone: Magic's and KLayout's DRC, netgen LVS, extraction, and the
csc testbench at its own corners with a 2.7 V supply (tt, ss_hot and ff_cold). csc runs core with the pass
device off and the header on, so the stack settles at its free point. At 2.7 V neither stage sees more than
1.8 V there. A planted layout fault (tests/faults/drv1_no_deep_nwell.patch, drv1 drawn without its deep
n-well) must fail LVS.

## Pins

| Pin | Use |
|---|---|
| in_p, in_n | Carrier, AC-coupled, 0.9 V peak EMF per side behind 50 Ω |
| out_p, out_n | To the switch gates, DC-coupled, 0 to Vx |
| vdd, vss | 3.0 to 3.6 V battery, ground |
| vdd_pass | Source of the pass device, tied to vdd. The testbenches take the pass current through a zero-volt source here |
| vx | Shared node, for test |
| ibias | 10 µA into the APR, from the chip's bias generator, off with en |
| en | High (vdd) to run. On a rising en the APR starts first, and the header closes only once ibias has arrived and vx is up. Tied to vdd, en needs a supply that ramps from 0 V in 10 µs or longer (startup testbench), because a supply rising within tens of nanoseconds puts more than 1.95 V across drv2 |

Key the carrier with envelope ramps of 1 µs or longer while en is high, which keeps Vx within 7 % of Vdd/2
and every device at 1.83 V or less at the four corners. Hard keying also holds at the four corners and at
both hard-keying crossings of the ranges (1.918 V at ss, -40 °C, 3.6 V, the least margin), so a keyed
carrier does no harm, but Vx then moves more. ibias must flow whenever the stack is to run: without it,
with en high, the stack stays unpowered.

## Set-up

The project needs ngspice, Magic, netgen and KLayout, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib, gdstk and pytest, and `signoff`, the sign-off command of this flow. Two commands do the
rest:

```
make sim     # the drawn core, then chain and ratio at typical: Vx, swing, duty and the current against the reference
make check   # pytest, the drawn core, then signoff run --release on every configuration in signoff/
```

`make check` runs sign-off with the release bars, under which nothing may stand open. While a part is
being built, `make check RELEASE=` runs it without them.

`make layout` draws and extracts core on its own, and `make plots` redraws doc/plots/core_layout.png from
the GDS with doc/plots/core_layout.py.

`make mismatch` runs the chain at tt and at ss_cold with 100 mismatch samples each at 3.0, 3.3 and 3.6 V,
outside CI (about 600 runs, 7 CPU hours, `JOBS=N` limits the cores), and writes the spread into
build/mismatch/summary.txt, with a count of the samples outside 48 to 52 % beside the 47 to 53 % limit.
`make datasheet RUN=build/signoff/eldstack LABEL="..."` then draws the datasheet's curves and writes its
generated tables from that sign-off run and the mismatch run.

`make ranges` runs the level testbench from -6 to +6 dB around the nominal carrier in 1 dB steps and at 1.5
to 2.4 GHz at the four corners, the loadstep testbench at the four corners, and stress, enable and surge at
ss_cold and ff_cold with batteries of 3.6 to 4.0 V, outside CI (about 4 CPU hours), and writes
build/ranges/summary.md with every run that failed. `make datasheet` also writes the datasheet's operating
ranges and absolute maximum ratings from it.

`make excess` runs the sweep of drv1's excess current over drv2's against the carrier level that sized
the APR's sink (five runs, outside CI, into build/excess). `make tables` writes the gm/ID and inverter delay tables into build/tables/. `make crossings` runs the
shortest bench of each block at the crossings of the corner ranges, outside CI (about 20 CPU minutes, and 11
minutes with `JOBS=2`, which limits it to two cores). The last line of `signoff run`
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One block a file: drv1, drv2, apr, setpoint, core, eldstack |
| benches/ | ngspice testbenches, the switch load, the carrier, and measure.py, which turns their tables into figures |
| sizing/ | gm/ID and delay tables from the kit's devices |
| model/ | The stack as the CSC equations (eldstack.py), fed by the model bench |
| layout/ | The drawing of core (core.py, stack.py, supply.py) and its extraction script |
| signoff/ | eldstack.toml (the whole circuit), core.toml (the drawn core alone), the locked limits, and the pending list |
| crossings/ | The configuration of the crossing corners, which includes signoff/eldstack.toml and stays out of CI |
| ranges/ | The configuration of the range runs (level and loadstep testbenches), which includes signoff/eldstack.toml and stays out of CI |
| tests/ | pytest, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | Datasheet, design review table, design failure notes, crossings record, plots with the scripts that draw them |
