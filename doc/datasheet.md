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
so each stage sees 1.5 to 1.8 V. A 30.6 pF bypass capacitor on vx carries the switching current. While a
carrier ramps in, drv1 can briefly draw more than drv2, so the APR also holds a floor of about 0.13 mA on the
pass current with a small sink on vx, which takes nothing while the carrier runs. With en high and no bias
current, leakers hold the header open and the pass device off, so the stack stays unpowered.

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
| Carrier frequency (2.1 GHz at most at ss_cold) | 1.5 | 1.9 | 2.4 | GHz |
| Carrier EMF per side, differential, behind 50 Ω (0.715 V at least at ss_cold) | 0.451 | 0.9 | 1.271 | V peak |
| Bias current into ibias | | 10 | | µA |
| Load per output (gate charge of the switch pair over 0 to Vx) | | 0.5 | | pF |
| Carrier envelope ramp while en is high | 1 | | | µs |
| Supply ramp from 0 V at power-up, en tied to vdd | 10 | | | µs |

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
arrive after en, because the timer waits for it. Power-up with en tied to vdd also works for a supply that
ramps from 0 V in 10 µs or longer (startup testbench), because the APR starts before the header closes while
the supply ramps. A supply that rises within tens of nanoseconds fails (runs outside the testbenches, at
ff_cold and at ss, 3.6 V, -40 °C): the compensation capacitor holds the pass gate near 0 V until ibias and the
OTA arrive, so the pass device is fully on while vdd rises, vx overshoots Vdd/2 while the outputs are still
near 0 V, and drv2 sees more than 1.95 V.

**Keying the carrier.** While en is high, key the carrier with envelope ramps of 1 µs or longer. A carrier
that starts or stops at once moves vx by the pass device's change of source-gate voltage before the APR
can follow. It stays within 1.95 V at the four corners, at ss_cold with a 3.6 V battery and at ff_cold moved
to 85 °C (hardkey testbench), with less margin than the ramped carrier. The crossings record holds the runs
of the corner ranges on the present stages.

**Turning off.** Lower en. The header opens at once and drv1's rail runs down into vx, while the pass device
keeps sourcing for a few microseconds before it lets go. The carrier may keep running, as it does in the
enable testbench.

**Bias current.** Feed ibias with 10 µA from the chip's bias generator, and turn it off with en. The
power-down current in the table is taken with en low and ibias off, so it does not include ibias.

**Carrier level and frequency.** The carrier may run from -6 to +3 dB around its nominal 0.9 V peak EMF and
from 1.5 to 2.4 GHz with full function, except at ss_cold, where a weak carrier needs -2 dB and the swing
falls under 85 % above 2.1 GHz. The operating ranges below give each corner. A carrier above the absolute
maximum rating puts more than 1.95 V across drv1's gate oxide, mostly in the first periods after it starts
at once.

**Supply steps.** The battery may step between 3.0 and 3.6 V with the carrier running, with edges of 1 µs or
longer (surge testbench).

## Operating ranges and absolute maximum ratings

The carrier level and frequency may move away from their nominal values within the operating range below, with
every output figure of the table of characteristics still close to its limits. The absolute maximum ratings are
the limits past which a drv1 or drv2 device sees more than 1.95 V. They come from `make ranges`, which runs the
level, loadstep, stress, enable and surge testbenches on the extracted core outside CI. The carrier level runs
with the carrier started at once from idle, so its peak device voltage includes a hard start at that level.

<!-- ranges: generated by doc/plots/ranges.py from build/ranges, do not edit -->
From make ranges of commit 79f7b47 (level figures measured again from the same waveforms by measure.py of commit 659ba2b), on the extracted core with the APR and the setpoint as schematics. Full function means 20 cycles, at least 85 % swing and a duty cycle of 47 to 53 % on both outputs. The carrier level was run in 1 dB steps, and a window holds every step between its ends and the nominal 0.9 V. Each figure names its run.

**Operating range**

| Parameter | Corner | Min | Max | Run |
|---|---|---|---|---|
| Carrier EMF, peak per side, full function, devices at 1.95 V or less | tt | 0.451 V (-6 dB) | 1.271 V (+3 dB) | tt_emf_0.4511, tt_emf_1.271 |
| Carrier EMF, peak per side, full function, devices at 1.95 V or less | ss_hot | 0.451 V (-6 dB) | 1.426 V (+4 dB) | ss_hot_emf_0.4511, ss_hot_emf_1.426 |
| Carrier EMF, peak per side, full function, devices at 1.95 V or less | ff_cold | 0.451 V (-6 dB) | 1.271 V (+3 dB) | ff_cold_emf_0.4511, ff_cold_emf_1.271 |
| Carrier EMF, peak per side, full function, devices at 1.95 V or less | ss_cold | 0.715 V (-2 dB) | 1.426 V (+4 dB) | ss_cold_emf_0.7149, ss_cold_emf_1.426 |
| Carrier frequency, full function | tt | 1.50 GHz | 2.40 GHz | tt_freq_1500000000.0, tt_freq_2400000000.0 |
| Carrier frequency, full function | ss_hot | 1.50 GHz | 2.40 GHz | ss_hot_freq_1500000000.0, ss_hot_freq_2400000000.0 |
| Carrier frequency, full function | ff_cold | 1.50 GHz | 2.40 GHz | ff_cold_freq_1500000000.0, ff_cold_freq_2400000000.0 |
| Carrier frequency, full function | ss_cold | 1.50 GHz | 2.10 GHz | ss_cold_freq_1500000000.0, ss_cold_freq_2100000000.0 |

**Absolute maximum ratings**

| Parameter | Corner | Max | Run |
|---|---|---|---|
| Carrier EMF, peak per side, every device at 1.95 V or less | tt | 1.271 V (+3 dB) | tt_emf_1.271 |
| Carrier EMF, peak per side, every device at 1.95 V or less | ss_hot | 1.426 V (+4 dB) | ss_hot_emf_1.426 |
| Carrier EMF, peak per side, every device at 1.95 V or less | ff_cold | 1.271 V (+3 dB) | ff_cold_emf_1.271 |
| Carrier EMF, peak per side, every device at 1.95 V or less | ss_cold | 1.426 V (+4 dB) | ss_cold_emf_1.426 |
| Battery, stress, enable and surge at 1.95 V or less | ss_cold | 3.70 V | stress ss_cold_vdd_3.7, enable ss_cold_vdd_3.7, surge ss_cold_v_high_3.7 |
| Battery, stress, enable and surge at 1.95 V or less | ff_cold | 3.70 V | stress ff_cold_vdd_3.7, enable ff_cold_vdd_3.7, surge ff_cold_v_high_3.7 |
<!-- end ranges -->

<!-- range curves: generated by doc/plots/ranges.py from build/ranges, do not edit -->
![Carrier level](plots/level.png)

*Smallest swing of the two outputs, duty cycle of each and the peak device voltage against the carrier EMF at the four corners, level testbench, make ranges of commit 79f7b47 (level figures measured again from the same waveforms by measure.py of commit 659ba2b).*

![Carrier frequency](plots/frequency.png)

*Smallest swing, duty cycle of each output and supply current against the carrier frequency at the four corners, level testbench at 0.9 V EMF, make ranges of commit 79f7b47 (level figures measured again from the same waveforms by measure.py of commit 659ba2b).*

![Load step](plots/loadstep.png)

*20-period mean of Vx through a 300 uA load step out of vx with the carrier running, at the four corners, loadstep testbench, make ranges of commit 79f7b47 (level figures measured again from the same waveforms by measure.py of commit 659ba2b).*
<!-- end range curves -->

## Electrical characteristics

Every figure in the table comes from a testbench of the IP or from the model. The testbenches are described in
the Testbenches section of the README. In short, the carrier is a 1.9 GHz differential sine of 0.9 V peak EMF
per side behind 50 Ω, the supply sits behind 1 Ω with 200 pF of decoupling, and each output drives one
nfet_01v8 of the switch pair. Averages and the duty cycle are taken over the last 20 carrier periods. The
table below is written by `make datasheet` (doc/plots/datasheet.py) from the folder of a signoff run, and its
limits are read from the sign-off configuration. Change the script, not the table.

<!-- characteristics: generated by doc/plots/datasheet.py from /tmp/tmp.ivggx4HkP5/main/build/signoff/eldstack, do not edit -->
From the CI run of commit 79f7b47. Typical is tt at 3.3 V, and minimum and maximum are taken over the four corners and the supplies that each testbench runs, with the run that gave them in parentheses. The source names the testbench and whether core was extracted or the schematic (the APR and the setpoint are always schematics).

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| **Regulated stack, carrier running** | | | | | | |
| Vx | 1.497 (ss_hot, 3.0 V) | 1.647 | 1.797 (ss_cold, 3.6 V) | V |  | chain, extracted core |
| Vx error against Vdd/2 | 0.016 (tt, 3.0 V) | 0.019 | 0.100 (ss_hot, 3.0 V) | % | ≤ 5 at 3.0 and 3.6 V | chain, extracted core |
| Vx sag when the carrier starts at once | 92 (ff_cold, 3.6 V) | 138 | 171 (ss_hot, 3.0 V) | mV |  | chain, extracted core |
| Pass-device current | 1.97 (ss_cold, 3.0 V) | 2.71 | 3.18 (ff_cold, 3.6 V) | mA | ≥ 0.2 | chain, extracted core |
| **Outputs, 1.9 GHz carrier, switch-pair load** | | | | | | |
| Swing, share of Vx | 92.7 (ss_cold, 3.0 V) | 100.6 | 101.5 (ff_cold, 3.6 V) | % | ≥ 85 at ss_hot | chain, extracted core |
| Duty cycle, each side | 48.85 (ss_cold, 3.0 V) | 51.31 | 51.44 (ss_hot, 3.6 V) | % | 47 to 53 | chain, extracted core |
| Rise time, 20 to 80 %, slowest edge | 80 (ff_cold, 3.6 V) | 92 | 137 (ss_cold, 3.0 V) | ps |  | chain, extracted core |
| Fall time, 80 to 20 %, slowest edge | 48 (ff_cold, 3.6 V) | 62 | 81 (ss_hot, 3.0 V) | ps |  | chain, extracted core |
| **Supply current** | | | | | | |
| Supply current, carrier running | 3.42 (ss_cold, 3.0 V) | 4.54 | 5.31 (ff_cold, 3.6 V) | mA | ≤ 5 at tt; ≤ 10 at tt | ratio, extracted core |
| Parallel-rail reference, an identical core with Vx held at Vdd/2 | 4.81 (ss_cold, 3.0 V) | 6.31 | 7.37 (ff_cold, 3.6 V) | mA |  | ratio, extracted core |
| Supply current, share of the reference | 71.1 (ss_cold, 3.0 V) | 72.0 | 72.0 (ff_cold, 3.6 V) | % | ≤ 80 | ratio, extracted core |
| Supply current, en high, carrier stopped | 0.18 (ss_cold, 3.0 V) | 1.12 | 2.72 (ff_cold, 3.6 V) | mA |  | idle, extracted core |
| Supply current, en low and ibias off | 0.57 (ss_cold, 3.0 V) | 0.83 | 1.13 (ss_hot, 3.0 V) | nA | ≤ 1 at tt | enable, extracted core |
| **APR, carrier stopped** | | | | | | |
| Loop gain at low frequency | 41.1 (ff_cold, 3.6 V) | 42.9 | 89.1 (ss_cold, 3.0 V) | dB |  | loop, extracted core |
| Crossover frequency | 0.65 (ss_hot, 3.0 V) | 0.73 | 34.02 (ss_cold, 3.0 V) | MHz |  | loop, extracted core |
| Phase margin | 62.4 (ss_cold, 3.0 V) | 116.0 | 120.0 (ff_cold, 3.6 V) | deg | ≥ 50 | loop, extracted core |
| Vx error 2 us after a 3.0 to 3.6 V supply step | 3.7e-07 (ss_cold) | 0.00012 | 0.002 (ss_hot) | % | ≤ 1 | step, extracted core |
| Vx error 5 us after a 10 us power-up ramp | 0.009 (tt, 3.3 V) | 0.009 | 0.094 (ss_hot, 3.0 V) | % | ≤ 5 | startup, extracted core |
| The same with ibias 5 us late | 0.014 (tt, 3.3 V) | 0.014 | 0.098 (ss_hot, 3.0 V) | % | ≤ 5 | startup_late, extracted core |
| **Peak voltage across any drv1 or drv2 device** | | | | | | |
| Carrier keyed with 1 us envelope ramps | 1.527 (ss_hot, 3.0 V) | 1.672 | 1.833 (ss_cold, 3.6 V) | V | ≤ 1.95 | stress, extracted core |
| en low, high, low, carrier running | 1.527 (ss_hot, 3.0 V) | 1.687 | 1.873 (ss_cold, 3.6 V) | V | ≤ 1.95 | enable, extracted core |
| 3.0 to 3.6 V supply step, carrier running | 1.827 (ff_cold) | 1.833 | 1.839 (ss_cold) | V | ≤ 1.95 | surge, extracted core |
| Power-up, 10 us ramp | 0.763 (ss_hot, 3.0 V) | 0.870 | 0.998 (ff_cold, 3.6 V) | V | ≤ 1.95 | startup, extracted core |
| Power-up, ibias 5 us late | 0.954 (ss_hot, 3.0 V) | 1.076 | 1.206 (ff_cold, 3.6 V) | V | ≤ 1.95 | startup_late, extracted core |
| Carrier keyed on at once, and off at once after Vx has settled | 1.609 (ss_cold, 3.0 V) | 1.756 | 1.939 (ss_cold, 3.6 V) | V | ≤ 1.95 | hardkey, extracted core |
| en falling, carrier stopped | 0.898 (ss_hot, 3.0 V) | 1.000 | 1.099 (ff_cold, 3.6 V) | V | ≤ 1.95 | turnoff, extracted core |
| drv1 p-well forward bias on its deep n-well, power-up | 0.140 (ss_hot, 3.0 V) | 0.165 | 0.227 (ss_cold, 3.0 V) | V | ≤ 0.3 | startup, extracted core |
| The same through en low, high, low | 0.001 (ff_cold, 3.6 V) | 0.002 | 0.007 (ss_cold, 3.0 V) | V | ≤ 0.3 | enable, extracted core |
| **Model** | | | | | | |
| Supply current, model | 3.44 (ss_cold, 3.0 V) | 4.55 | 5.32 (ff_cold, 3.6 V) | mA |  | model on block runs, extracted core |
| Supply current, share of the reference, model | 71.4 (ss_cold, 3.0 V) | 72.2 | 72.2 (tt, 3.3 V) | % |  | model on block runs, extracted core |
| Model against transistors, supply current error | 0.1 (ff_cold, 3.6 V) | 0.3 | 0.5 (ss_cold, 3.0 V) | % | ≤ 10 | model on block runs, extracted core |
| Vx error against Vdd/2, model | 0.009 (ff_cold, 3.6 V) | 0.014 | 0.020 (ss_hot, 3.0 V) | % |  | model on block runs, extracted core |
| Output phase shift across 3.0 to 3.6 V, model | 21.6 (ss_hot, 3.0 V) | 22.0 | 24.7 (ss_cold, 3.0 V) | deg | ≤ 15 (stretch) | model on block runs, extracted core |
| Additive jitter, estimate from .noise | 14 (ss_cold, 3.0 V) | 81 | 97 (ss_hot, 3.0 V) | fs |  | model on block runs, extracted core |
| Duty cycle, each side, 10 mismatch samples at tt (σ 0.122 %) | 51.05 | 51.27 | 51.53 | % | 47 to 53 | chain, extracted core |
<!-- end characteristics -->

The output phase shift across the battery range misses the 15° goal of the specification's stretch row at
every corner (the model's row in the table), because the stages' delay falls as their supply rises. Wider stages do not cure it (design failure notes). A
battery that moves during a transmission therefore moves the carrier's phase at the power stage.

The additive jitter is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a
transient run, so the model takes the noise of each stage idling at its trip point from a .noise analysis and
divides it by the slope of the running waveform at its crossing.

## Mismatch

The corners above carry 10 mismatch samples at tt. `make mismatch` runs a longer set outside CI: the chain
testbench at tt and at ss_cold, each with 100 samples at 3.0, 3.3 and 3.6 V. Sample N has the same draw at
both corners. It writes the spread of the duty cycle (both sides of every sample) and of the Vx error into
build/mismatch/summary.txt, with every run that failed, and `make datasheet` writes the same figures here.
The run below was made on the cells and the extracted core of commit 79f7b47, with measure.py of commit
659ba2b.

<!-- mismatch: generated by doc/plots/datasheet.py from build/mismatch, do not edit -->
From `make mismatch` in build/mismatch (extracted core): the chain at tt and ss_cold with mismatch samples 1 to 100 at 3.0, 3.3 and 3.6 V. σ is the sample standard deviation. Outside counts the samples with a value outside the limit, and the last column those with a side outside the duty cycle goal of 48 to 52 %, which every sample must hold at tt and ss_cold from 3.0 to 3.6 V.

| Figure | Corner | Supply (V) | Samples | Mean | σ | Min | Max | Limit | Outside | Outside 48 to 52 % |
|---|---|---|---|---|---|---|---|---|---|---|
| Duty cycle, each side (%) | tt | 3.0 | 100 | 51.106 | 0.136 | 50.772 | 51.416 | 47 to 53 % | 0 | 0 |
| Vx error against Vdd/2 (%) | tt | 3.0 | 100 | 0.069 | 0.050 | 0.001 | 0.195 | ≤ 5 % | 0 | – |
| Duty cycle, each side (%) | tt | 3.3 | 100 | 51.289 | 0.115 | 50.982 | 51.546 | 47 to 53 % | 0 | 0 |
| Duty cycle, each side (%) | tt | 3.6 | 100 | 51.128 | 0.098 | 50.869 | 51.358 | 47 to 53 % | 0 | 0 |
| Vx error against Vdd/2 (%) | tt | 3.6 | 100 | 0.077 | 0.054 | 0.001 | 0.224 | ≤ 5 % | 0 | – |
| Duty cycle, each side (%) | ss_cold | 3.0 | 100 | 48.840 | 0.186 | 48.407 | 49.249 | 47 to 53 % | 0 | 0 |
| Vx error against Vdd/2 (%) | ss_cold | 3.0 | 100 | 0.076 | 0.053 | 0.002 | 0.219 | ≤ 5 % | 0 | – |
| Duty cycle, each side (%) | ss_cold | 3.3 | 100 | 50.221 | 0.135 | 49.886 | 50.531 | 47 to 53 % | 0 | 0 |
| Duty cycle, each side (%) | ss_cold | 3.6 | 100 | 50.702 | 0.114 | 50.389 | 50.971 | 47 to 53 % | 0 | 0 |
| Vx error against Vdd/2 (%) | ss_cold | 3.6 | 100 | 0.062 | 0.042 | 0.000 | 0.189 | ≤ 5 % | 0 | – |

Every sample run finished and was measured.
<!-- end mismatch -->

## Curves

Each caption names the corners, the testbench or the model, and the run that the curve comes from.

<!-- curves: generated by doc/plots/datasheet.py from /tmp/tmp.ivggx4HkP5/main/build/signoff/eldstack, do not edit -->
![Vx and supply current](plots/supply.png)

*Model lines at the four corners, with the chain and ratio testbenches as points (extracted core), CI run of commit 79f7b47.*

![Chain at tt](plots/chain_tt.png)

*Outputs and Vx at tt, 3.3 V, with the carrier started at once, chain testbench (extracted core), CI run of commit 79f7b47.*

![APR loop gain](plots/loop.png)

*APR loop gain and phase at the four corners, loop testbench (extracted core), CI run of commit 79f7b47.*

![Supply step](plots/step.png)

*Vx through the 3.0 to 3.6 V supply step and back at the four corners, step testbench (extracted core), CI run of commit 79f7b47.*

![Duty cycle](plots/duty.png)

*Duty cycle of each output at the four corners and the mismatch samples at tt, from values.csv of the CI run of commit 79f7b47, and the samples of `make mismatch` at tt and ss_cold from build/mismatch, every supply together.*

![Output phase](plots/phase.png)

*Output phase against supply at the four corners, model, CI run of commit 79f7b47.*
<!-- end curves -->

![Layout of core](plots/core_layout.png)

*The drawn core (302.9 × 145.9 µm), from build/gds/core.gds of commit 79f7b47 by doc/plots/core_layout.py (`make plots`). The
stack is on the left, the header, clamp, pass device and MIM arrays on the right.*

## Regenerating this datasheet

The tables and curves come from three runs. First `make mismatch` (about 600 chain runs, outside CI, with
`JOBS=N` to limit the cores) and `make ranges` (about 160 runs), then

```
make datasheet RUN=build/signoff/eldstack LABEL="CI run of commit abc1234" RANGES_LABEL="make ranges of commit abc1234"
```

where RUN is the folder of a `signoff run` or a `signoff sim` that holds every bench at the four corners, with
the model bench and the 10 mismatch samples, LABEL names that run in the captions and the table, and
RANGES_LABEL names the range runs in build/ranges. The
target stops with a message and changes nothing when a file it needs is missing.
