# Eldstack datasheet

Eldstack is the switching RF driver of the 1.9 GHz polar transmitter, in SKY130. It takes the carrier from a
50 Ω source and drives the switch pair of the power stage with a full square wave. It runs from a 3.0 to 3.6 V
battery, and every device in the RF path is a thin-oxide 1.8 V transistor.

The driver is two differential class-D inverter stages stacked in a current-shared cascade. drv1 sits between
vdd and the shared node vx, and drv2, twice its size, between vx and ground. The current that drv1 draws from
the supply is spent again in drv2, so the pair needs well under the current that the same stages would draw in
parallel from an ideal Vdd/2 rail (the table below gives the share). Each inverter biases itself at its trip
point through a res_high_po feedback resistor, and the carrier reaches it through a MIM coupling capacitor.
The outputs swing from 0 to Vx. The stack and its regulator follow "A Current-Shared Cascade Structure With an
Auxiliary Power Regulator for Switching Mode RF Power Amplifiers" (IEEE Transactions on Microwave Theory and
Techniques, 2014), Sections III to V.

Left to itself, the stack settles near a third of the supply, because drv2 draws more current than drv1. The
auxiliary power regulator (APR) makes up the difference. Its five-transistor OTA compares vx with half the
supply, taken from a res_high_po divider, and drives a PMOS pass device from vdd into vx. Vx is held at Vdd/2,
so each stage sees 1.5 to 1.8 V. A 23.4 pF bypass capacitor on vx carries the switching current.

The en pin takes the whole stack out of conduction. A PMOS header between vdd and drv1's rail (vdd1) opens
with en low, the APR and the setpoint turn off, and only leakage flows. When en rises, the APR starts first.
The header closes through a timer that runs on a copy of ibias and only once vx is above about 1 V, so drv1
never sees the whole supply. While the header is open, a clamp holds vdd1 at vx, which keeps drv1's p-well (at
vx) from forward-biasing its deep n-well.

## Pins

| Pin | Direction | Use |
|---|---|---|
| in_p, in_n | Input | Carrier, AC-coupled inside the IP |
| out_p, out_n | Output | To the gates of the power stage's switch pair, DC-coupled, 0 to Vx |
| vdd | Supply | Battery, 3.0 to 3.6 V |
| vss | Supply | Ground |
| vdd_pass | Supply | Source of the pass device. Tie it to vdd. The testbenches take the pass current through a zero-volt source here |
| vx | Analog | Shared node, brought out for test only |
| ibias | Input | 10 µA into the APR from the chip's bias generator, turned off with en |
| en | Input | High (vdd) to run, low to power down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply (vdd) | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | °C |
| Carrier frequency | | 1.9 | | GHz |
| Carrier EMF per side, differential, behind 50 Ω | | 0.9 | | V peak |
| Bias current into ibias | | 10 | | µA |
| Load per output (gate charge of the switch pair over 0 to Vx) | | 0.5 | | pF |
| Carrier envelope ramp while en is high | 1 | | | µs |

The characteristics are simulated at four corners. Each pairs the process with the battery end where it is
hardest, and moves the resistors and capacitors with the transistors.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 °C | typical |
| ss_hot | ss | 3.0 V | 85 °C | high |
| ff_cold | ff | 3.6 V | -40 °C | low |
| ss_cold | ss | 3.0 V | -40 °C | high |

The chain testbench also runs every corner at 3.0 and 3.6 V, and the stress and enable testbenches run ss_cold
at 3.6 V.

## Conditions of use

**Turning on.** Start the carrier with en low, then raise en. The header's timer then ramps the stack current
while the APR is already regulating, so vx stays near Vdd/2 and no device sees more than its rating. ibias may
arrive after en, because the timer waits for it. Power-up with en tied to vdd also works, because the APR
starts before the header closes while the supply ramps.

**Keying the carrier.** While en is high, key the carrier with envelope ramps of 1 µs or longer. A carrier
that starts or stops at once changes the stage currents faster than the APR can follow, and vx moves by that
change times the node resistance of vx. Hard keying is therefore a stretch figure. It stays within 1.95 V at
the four corners, but not at every crossing of the ranges: the crossings record gives 1.954 V on the extracted
core at ss, -40 °C and a 3.6 V battery (`signoff sim crossings/eldstack.toml hardkey --corner ss_cold_3v6`),
and no margin is budgeted for it.

**Turning off.** Lower en. The header opens at once and drv1's rail runs down into vx, while the pass device
keeps sourcing for a few microseconds before it lets go. The carrier may keep running, as it does in the
enable testbench.

**Bias current.** Feed ibias with 10 µA from the chip's bias generator, and turn it off with en. The
power-down current in the table is taken with en low and ibias off, so it does not include ibias.

**Supply steps.** The battery may step between 3.0 and 3.6 V with the carrier running, with edges of 1 µs or
longer (surge testbench).

## Electrical characteristics

Every figure in the table comes from a testbench of the IP or from the model. The testbenches are described in
the Testbenches section of the README. In short, the carrier is a 1.9 GHz differential sine of 0.9 V peak EMF
per side behind 50 Ω, the supply sits behind 1 Ω with 200 pF of decoupling, and each output drives one
nfet_01v8 of the switch pair. Averages and the duty cycle are taken over the last 20 carrier periods. The
table below is written by `make datasheet` (doc/plots/datasheet.py) from the folder of a signoff run, and its
limits are read from the sign-off configuration. Change the script, not the table.

<!-- characteristics: generated by doc/plots/datasheet.py from build/signoff/eldstack, do not edit -->
From the CI run of commit dd430d3. Typical is tt at 3.3 V, and minimum and maximum are taken over the four corners and the supplies that each testbench runs, with the run that gave them in parentheses. The source names the testbench and whether core was extracted or the schematic (the APR and the setpoint are always schematics).

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| **Regulated stack, carrier running** | | | | | | |
| Vx | 1.495 (ss_hot, 3.0 V) | 1.648 | 1.798 (ss_hot, 3.6 V) | V |  | chain, extracted core |
| Vx error against Vdd/2 | 0.003 (ss_cold, 3.6 V) | 0.023 | 0.192 (ss_hot, 3.0 V) | % | ≤ 5 at 3.0 and 3.6 V | chain, extracted core |
| Vx sag when the carrier starts at once | 13 (ff_cold, 3.6 V) | 107 | 249 (ss_cold, 3.0 V) | mV |  | chain, extracted core |
| Pass-device current | 2.32 (ss_hot, 3.0 V) | 2.73 | 3.21 (ff_cold, 3.6 V) | mA | ≥ 0.2 | chain, extracted core |
| **Outputs, 1.9 GHz carrier, switch-pair load** | | | | | | |
| Swing, share of Vx | 102.2 (ff_cold, 3.6 V) | 103.2 | 104.3 (ss_hot, 3.0 V) | % | ≥ 85 at ss_hot | chain, extracted core |
| Duty cycle, each side | 50.23 (ss_cold, 3.0 V) | 51.33 | 51.76 (ss_hot, 3.0 V) | % | 47 to 53 | chain, extracted core |
| Rise time, 20 to 80 %, slowest edge | 47 (ff_cold, 3.6 V) | 54 | 86 (ss_cold, 3.0 V) | ps |  | chain, extracted core |
| Fall time, 80 to 20 %, slowest edge | 33 (ff_cold, 3.6 V) | 39 | 49 (ss_hot, 3.0 V) | ps |  | chain, extracted core |
| **Supply current** | | | | | | |
| Supply current, carrier running | 4.78 (ss_cold, 3.0 V) | 5.72 | 6.59 (ff_cold, 3.6 V) | mA | ≤ 10 at tt | ratio, extracted core |
| Parallel-rail reference, same stages and load | 6.81 (ss_cold, 3.0 V) | 8.20 | 9.32 (ff_cold, 3.6 V) | mA |  | ratio, extracted core |
| Supply current, share of the reference | 68.7 (ss_hot, 3.0 V) | 69.8 | 70.7 (ff_cold, 3.6 V) | % | ≤ 80 | ratio, extracted core |
| Supply current, en low and ibias off | 0.33 (ss_cold, 3.0 V) | 0.44 | 0.65 (ss_hot, 3.0 V) | nA | ≤ 1 at tt | enable, extracted core |
| **APR, carrier stopped** | | | | | | |
| Loop gain at low frequency | 34.7 (ff_cold, 3.6 V) | 38.7 | 50.2 (ss_cold, 3.0 V) | dB |  | loop, extracted core |
| Crossover frequency | 0.60 (ss_hot, 3.0 V) | 0.62 | 1.74 (ss_cold, 3.0 V) | MHz |  | loop, extracted core |
| Phase margin | 115.0 (ff_cold, 3.6 V) | 120.2 | 126.8 (ss_hot, 3.0 V) | deg | ≥ 50 | loop, extracted core |
| Vx error 2 us after a 3.0 to 3.6 V supply step | 0.002 (ff_cold) | 0.013 | 0.042 (ss_hot) | % | ≤ 1 | step, extracted core |
| Vx error 5 us after a 10 us power-up ramp | 0.047 (ff_cold, 3.6 V) | 0.081 | 0.128 (ss_hot, 3.0 V) | % | ≤ 5 | startup, extracted core |
| The same with ibias 5 us late | 0.056 (ff_cold, 3.6 V) | 0.089 | 0.136 (ss_hot, 3.0 V) | % | ≤ 5 | startup_late, extracted core |
| **Peak voltage across any drv1 or drv2 device** | | | | | | |
| Carrier keyed with 1 us envelope ramps | 1.536 (ss_hot, 3.0 V) | 1.685 | 1.883 (ss_cold, 3.6 V) | V | ≤ 1.95 | stress, extracted core |
| en low, high, low, carrier running | 1.545 (ss_hot, 3.0 V) | 1.692 | 1.855 (ss_cold, 3.6 V) | V | ≤ 1.95 | enable, extracted core |
| 3.0 to 3.6 V supply step, carrier running | 1.834 (ff_cold) | 1.843 | 1.849 (ss_cold) | V | ≤ 1.95 | surge, extracted core |
| Power-up, 10 us ramp | 0.759 (ss_hot, 3.0 V) | 0.860 | 0.987 (ff_cold, 3.6 V) | V | ≤ 1.95 | startup, extracted core |
| Power-up, ibias 5 us late | 0.841 (ss_hot, 3.0 V) | 0.940 | 1.044 (ff_cold, 3.6 V) | V | ≤ 1.95 | startup_late, extracted core |
| Carrier keyed at once | 1.649 (ss_hot, 3.0 V) | 1.733 | 1.837 (ff_cold, 3.6 V) | V | ≤ 1.95 (stretch) | hardkey, extracted core |
| drv1 p-well forward bias on its deep n-well, power-up | 0.142 (ss_hot, 3.0 V) | 0.169 | 0.209 (ff_cold, 3.6 V) | V | ≤ 0.3 | startup, extracted core |
| The same through en low, high, low | 0.002 (ff_cold, 3.6 V) | 0.011 | 0.033 (ss_hot, 3.0 V) | V | ≤ 0.3 | enable, extracted core |
| **Model** | | | | | | |
| Supply current, model | 4.81 (ss_cold, 3.0 V) | 5.72 | 6.56 (ff_cold, 3.6 V) | mA |  | model on block runs, extracted core |
| Supply current, share of the reference, model | 66.0 (ss_hot, 3.0 V) | 66.2 | 67.5 (ss_cold, 3.0 V) | % |  | model on block runs, extracted core |
| Model against transistors, supply current error | 0.043 (tt, 3.3 V) | 0.043 | 0.6 (ss_cold, 3.0 V) | % | ≤ 10 | model on block runs, extracted core |
| Vx error against Vdd/2, model | 0.018 (ff_cold, 3.6 V) | 0.027 | 0.039 (ss_hot, 3.0 V) | % |  | model on block runs, extracted core |
| Output phase shift across 3.0 to 3.6 V, model | 18.2 (ss_hot, 3.0 V) | 18.3 | 22.2 (ss_cold, 3.0 V) | deg | ≤ 15 (stretch) | model on block runs, extracted core |
| Additive jitter, estimate from .noise | 9 (ss_cold, 3.0 V) | 42 | 48 (ss_hot, 3.0 V) | fs |  | model on block runs, extracted core |
| Duty cycle, each side, 10 mismatch samples at tt (σ 0.107 %) | 51.20 | 51.37 | 51.57 | % | 47 to 53 | chain, extracted core |
<!-- end characteristics -->

The output phase shift across the battery range misses the 15° goal of the specification's stretch row at
every corner (the model's row in the table), because the stages' delay falls as their supply rises. Wider stages do not cure it (design failure notes). A
battery that moves during a transmission therefore moves the carrier's phase at the power stage.

The additive jitter is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a
transient run, so the model takes the noise of each stage idling at its trip point from a .noise analysis and
divides it by the slope of the running waveform at its crossing.

## Mismatch

The corners above carry 10 mismatch samples at tt. `make mismatch` runs a longer set outside CI: the chain
testbench at tt with 100 samples at 3.0, 3.3 and 3.6 V. It writes the spread of the duty cycle (both sides of
every sample) and of the Vx error into build/mismatch/summary.txt, with every run that failed, and `make
datasheet` writes the same figures here. The run below was made on the cells and the extracted core of commit
dd430d3.

<!-- mismatch: generated by doc/plots/datasheet.py from build/mismatch, do not edit -->
From `make mismatch` in build/mismatch (extracted core): the chain at tt with mismatch samples 1 to 100 at 3.0, 3.3 and 3.6 V. σ is the sample standard deviation, and the last column counts the samples with a value outside the limit.

| Figure | Supply (V) | Samples | Mean | σ | Min | Max | Limit | Outside |
|---|---|---|---|---|---|---|---|---|
| Duty cycle, each side (%) | 3.0 | 100 | 51.456 | 0.118 | 51.193 | 51.763 | 47 to 53 % | 0 |
| Vx error against Vdd/2 (%) | 3.0 | 100 | 0.078 | 0.059 | 0.000 | 0.245 | ≤ 5 % | 0 |
| Duty cycle, each side (%) | 3.3 | 100 | 51.353 | 0.103 | 51.109 | 51.612 | 47 to 53 % | 0 |
| Duty cycle, each side (%) | 3.6 | 100 | 51.161 | 0.093 | 50.935 | 51.387 | 47 to 53 % | 0 |
| Vx error against Vdd/2 (%) | 3.6 | 100 | 0.076 | 0.060 | 0.002 | 0.276 | ≤ 5 % | 0 |

Every sample run finished and was measured.
<!-- end mismatch -->

## Curves

Each caption names the corners, the testbench or the model, and the run that the curve comes from.

<!-- curves: generated by doc/plots/datasheet.py from build/signoff/eldstack, do not edit -->
![Vx and supply current](plots/supply.png)

*Model lines at the four corners, with the chain and ratio testbenches as points (extracted core), CI run of commit dd430d3.*

![Chain at tt](plots/chain_tt.png)

*Outputs and Vx at tt, 3.3 V, with the carrier started at once, chain testbench (extracted core), CI run of commit dd430d3.*

![APR loop gain](plots/loop.png)

*APR loop gain and phase at the four corners, loop testbench (extracted core), CI run of commit dd430d3.*

![Supply step](plots/step.png)

*Vx through the 3.0 to 3.6 V supply step and back at the four corners, step testbench (extracted core), CI run of commit dd430d3.*

![Duty cycle](plots/duty.png)

*Duty cycle of each output at the four corners and the mismatch samples at tt, from values.csv of the CI run of commit dd430d3.*

![Output phase](plots/phase.png)

*Output phase against supply at the four corners, model, CI run of commit dd430d3.*
<!-- end curves -->

![Layout of core](plots/core_layout.png)

*The drawn core (283.9 × 147.9 µm), from build/gds/core.gds by doc/plots/core_layout.py (`make plots`). The
stack is on the left, the header, clamp, pass device and MIM arrays on the right.*

## Regenerating this datasheet

The tables and curves come from two runs. First `make mismatch` (about 300 chain runs, outside CI, with
`JOBS=N` to limit the cores), then

```
make datasheet RUN=build/signoff/eldstack LABEL="CI run of commit abc1234"
```

where RUN is the folder of a `signoff run` or a `signoff sim` that holds every bench at the four corners, with
the model bench and the 10 mismatch samples, and LABEL names that run in the captions and the table. The
target stops with a message and changes nothing when a file it needs is missing.
