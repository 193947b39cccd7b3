Design review
=============

The plan was reviewed before design work, by hand calculation against the specification, and a second
review of the plan added DR-13 to DR-15. A review of the first release, by reading and by short runs of its
testbenches, added DR-16 to DR-21, and the model added DR-22 and DR-23. Each finding changed the plan or the
circuit, or is covered by a testbench. The table keeps the failing case, how bad it was, what was done, and
the testbench or run that now covers it. Figures and corners name the configuration
``signoff/eldstack.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Keying the carrier at ff_cold 3.6 V moves the stage imbalance by 1 to 2 mA in a few ns while the
       APR slews for 20 to 90 ns. Vx jumps by that current times the 150 to 240 ohm node resistance and a
       stage sees 2.0 to 2.4 V. A stress figure taken in a steady window would not see it.
     - Stress
     - stress.vpeak is the peak over the whole run, with the carrier keyed by 1 us envelope ramps. The
       datasheet states the ramp as a condition of use. Hard keying is printed as a stretch figure.
     - stress (row stress, ff_cold); hardkey (stretch row)
   * - DR-2
     - With en low and only the pass device off, Vx falls to about Vdd/3 and drv1 sees 2.0 to 2.4 V, while
       the stack still draws its idle crowbar current.
     - Broken circuit
     - A pfet_g5v0d10v5 header between vdd and vdd1 opens with en low, and the APR and setpoint turn off,
       so the stack falls toward vss. drv1's n-well is on the switched rail vdd1. On a rising en the APR
       starts first and the header follows.
     - enable (rows enable_stress at ff_cold, power_down at tt)
   * - DR-3
     - A 0.5 V carrier leaves drv1 conducting both ways for most of the cycle, I1/I2 reaches 0.8 to 1.0 at
       ff_cold (the APR drops out) and the swing at ss_hot 3.0 V falls to about 65 %.
     - Swing, stress
     - Carrier of 0.9 V peak EMF per side behind 50 ohm. The chain prints the mean pass current, and a
       row holds it above 0.2 mA at every corner, so an APR that has dropped out fails.
     - chain (rows swing, vx_error, pass_current)
   * - DR-4
     - A pass device sized for ff_cold idle gives about 0.8 mA at ss_hot 3.0 V, and Vx sags by 18 %.
     - vx_error
     - The pass device is sized for 2.5 mA of running imbalance at ss_hot and ss_cold 3.0 V with its gate
       0.2 V inside the OTA's low output limit.
     - chain at ss_hot and ss_cold (vx_error, pass_current)
   * - DR-5
     - At ss_cold idle the stage current drops 20 to 100 times, the Vx node resistance rises to 0.3 to
       2 kohm, and the Vx pole falls inside a 10 MHz crossover.
     - apr_phase_margin
     - Idle crossover kept below the ss_cold idle Vx pole, with a zero from a resistor in series with the
       compensation capacitor. The loop bench gives 0.60 to 1.74 MHz and 115 to 127 degrees at the four
       corners on the extracted core.
     - loop at every corner (apr_phase_margin), step at every corner (apr_step)
   * - DR-6
     - The CI time budget left out the planted faults, the drawn core, the model loads and the slower
       extracted core, about 24 to 46 minutes on 8 cores against the 30 aimed at.
     - CI time
     - Each testbench is budgeted in CPU minutes and faults aim at short benches. The first extracted run
       reset the budget. The model bench takes 53 to 85 CPU seconds a corner, its four block and chain runs
       included, against the 4 minutes allowed (``/usr/bin/time`` around ``signoff sim`` of the model bench
       at each corner).
     - .ci/run prints the wall and CPU minutes of each configuration
   * - DR-7
     - The csc testbench ran the free stack at 3.0 to 3.6 V, where drv1 sees 2.0 to 2.4 V.
     - Minor
     - csc sets its own 2.7 V supply.
     - csc in ``signoff/core.toml`` (row csc, 28 to 45 %)
   * - DR-8
     - With drv1's skew counted the duty budget came to 2.95 % of the 3 % allowed.
     - Margin
     - Design target of 2.5 %: each stage's skew within 7 ps, mismatch within 0.8 %.
     - chain at every corner and 10 mismatch samples (duty, duty_mismatch)
   * - DR-9
     - The current headroom was written as 15 % of I2. It is 15 % of the reference, about 23 % of I2.
     - Minor
     - Wording corrected.
     - ratio (current_ratio)
   * - DR-10
     - The running crossover is about 4 times the idle one, against a running Vx pole that a larger Cbyp
       lowers.
     - Margin
     - Cbyp of 23.4 pF, within the 20 to 40 pF range. The chain prints the Vx overshoot and sag after the
       carrier starts, and its last two windows, where a running oscillation would show.
     - chain (vx_overshoot_mv printed at every corner), loop
   * - DR-11
     - Once core is drawn its wiring capacitance appears only on the stack side of the ratio testbench.
     - Minor
     - The drawn drv1 and drv2 lost their estimated wire loads, and the ratio testbench puts the same
       estimates on its reference stages. The README says which side is extracted.
     - ratio (current_ratio)
   * - DR-12
     - The step and startup testbenches run 15 to 26 us; with a 5 ps step limit they would take about 90
       CPU minutes.
     - CI time
     - Each deck sets its own step limit. With the carrier stopped the limit is 10 ns.
     - step, startup
   * - DR-13
     - The header closed on an RC delay from en, while the OTA's bias current comes from a bias generator
       with no bounded start-up time. With ibias 5 us late and a 2 us RC, the stack sits at its free point
       for 3 us at every enable, and drv1 sees 2.1 to 2.4 V. The enable bench switched ibias with en, so no
       row saw it.
     - Stress
     - The header delay is timed by a mirrored copy of ibias discharging a capacitor, so the header cannot
       close before the OTA has bias. The enable bench brings ibias 1 us after en, and startup_late brings it
       5 us after the supply ramp.
     - enable (enable_stress), startup_late (startup_late, startup_late_stress)
   * - DR-14
     - Raising Vx while the header is open leaves vdd1 near vss, so drv1's p-well (at vx) forward-biases
       its deep n-well (at vdd1) at every turn-on, with substrate injection from the parasitic PNP. No
       MOS model contains that junction.
     - Latch-up hazard
     - An nfet_g5v0d10v5 clamp from vdd1 to vx with its gate on hdr holds vdd1 at vx while the header is
       open and lets go as hdr falls. It sits in drv1's p-well with its body at vx, so body effect does not
       starve it at low supply. The benches print the largest vx - vdd1 as vwell.
     - startup, startup_late, enable (rows well_startup, well_startup_late, well_enable at 0.3 V)
   * - DR-15
     - The error figures had only an upper limit and no stated sign, so a Vx 8 % low printed as -8 % and
       passed the 5 % row. The same held for the settling and model errors.
     - Broken check
     - vx_err_pct and settle_err_pct are sizes of errors, and the step bench prints the larger of its two
       edges. The model's idd_err_pct and vx_err_model_pct are sizes too. The tests feed a known low
       value (a model 30 % low prints 30).
     - tests/test_measure.py, tests/test_model.py; chain, step, startup, model
   * - DR-16
     - No testbench stepped the supply with the carrier running. A 3.0 to 3.6 V step in 1 us with the
       carrier running gave 1.87 V across a drv2 device at ss_cold and 1.85 V at ff_cold.
     - Stress, not covered
     - The surge testbench starts the carrier at once, lets Vx recover for 1 us, steps the supply from 3.0
       to 3.6 V in 1 us and back after 0.5 us, and takes the peaks over the whole run. It gives 1.836 V
       (ff_cold) to 1.850 V (ss_cold) on the schematic, and 1.834 to 1.849 V on the extracted core, across
       drv2 at the end of the rising edge.
     - surge at every corner (row surge)
   * - DR-17
     - Magic's extraction has one device per finger, about 300 transistors in core against 16 instances
       with m in the schematic. With every m expanded the chain at tt ran 15 times as long, so the extracted
       sign-off would have taken hours.
     - CI time, blocks the extracted runs
     - The project extracts core itself (layout/extract.tcl, capacitance only), with Magic's ext2spice
       merging parallel fingers back into m, and hands that netlist to signoff as core's ``extracted``.
       signoff accepts it only if it matches the schematic and holds at least half of the capacitance
       that Magic's own extraction finds. The chain at tt took 38 CPU seconds a run on that netlist
       (13 runs in 8.3 CPU minutes), against about 42 on the schematic.
     - .ci/run prints the wall and CPU minutes of each configuration
   * - DR-18
     - chain read the pass current from a device parameter, the peak probes read the gates inside drv1
       and drv2, and ratio took drv1 and drv2 from core's includes. A flat, renumbered extraction of core
       has none of them, so chain, ratio and every peak bench would fail on the drawn core.
     - Blocks the extracted runs
     - The pass device's source has its own port, vdd_pass, which every testbench ties to vdd through the
       zero-volt source vpass, and chain reads that current. The stage gates are nets of core (gate1_p,
       gate1_n, gate2_p, gate2_n). ratio includes drv1 and drv2 itself. While core is a schematic, ngspice
       keeps the first of the two equal definitions and warns of the second. A flat copy of core with
       renumbered devices (m kept), simulated in place of the schematic at tt, gave the schematic's
       figures in chain, ratio, stress, loop, step and startup (pass current 3.046 mA, ratio 68.82 %,
       stress 1.685 V).
     - chain, ratio and the peak benches once core is drawn
   * - DR-19
     - The coupling capacitors listed the driving side first, so their top plate was on in and mid and the
       met3 bottom plate, with its substrate capacitance, on the self-biased gates. A layout with the top
       plate on the gate would fail LVS.
     - Blocks LVS, degrades coupling
     - The gate side comes first in Cc1 and Cc2 (xcc1_p gate_p in_p). The kit's MIM model has no
       capacitance to the substrate, so no simulated figure moved (duty 51.43 % at tt before and after).
       The drawn capacitors have their capm top plate on the gate.
     - lvs in ``signoff/core.toml``
   * - DR-20
     - drv2's feedback resistors were 0.7 um and the setpoint's units 1 um wide, while the kit
       characterises and extracts res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um only.
     - Blocks LVS, model accuracy
     - drv2's resistors are 0.69 um wide (later shortened to 2.33 kohm for the slow and cold crossing).
       The setpoint's units are 1.41 by 206.36 um, which keeps 47.8 kohm at tt and doubles each unit's
       area. The 3 sigma error of vref went from 0.139 % to 0.098 % (60 samples of the setpoint alone at
       tt). The APR's zero resistor is 1.41 by 14.55 um (3.63 kohm at tt, as before).
     - lvs in ``signoff/core.toml``; chain
   * - DR-21
     - The outputs rose in 59 ps (20 to 80 %) against a 32 ps fall at tt, and 98 against 36 ps at ss_cold,
       from P/N 1.7 in both stages, so the switch of the power stage turned on late.
     - Margin, not a row
     - chain prints rise_ps and fall_ps, the slowest edge of each output in its window. drv2 is now at
       P/N 2.5 (16 and 40 fingers) and drv1 at P/N 3 (7 and 21), which gives 51 against 37 ps at tt and 81
       against 41 ps at ss_cold on the schematic (54 against 39 and 86 against 44 ps on the extracted
       core), with every row met at the four corners. P/N 2.5 and 3 in both stages gave
       a duty cycle of 52.4 and 52.9 % at ss_hot and were not taken.
     - chain at every corner; tests/test_measure.py

   * - DR-22
     - A slip in the top cell, such as the APR's sense and vref pins crossed in its instance line, leaves
       every block run as it was. The loop, step and model block runs wire the APR themselves, so only the
       whole circuit shows it.
     - Broken circuit, not seen by the block runs
     - The model bench builds its figures from block runs (stages on a held vx, the APR on a swept vx,
       .noise at the trip points) and compares its supply current with one chain run through the top cell.
       The planted fault tests/faults/apr_inputs_swapped.patch crosses those two pins. The APR then latches
       off or fully on, and idd_err_pct moves from 0.04 to 0.57 % to 30 to 73 % (29.9 % at ff_cold, 38.6 %
       at tt, 69.3 % at ss_hot and 73.4 % at ss_cold), against the 10 % of the row. Those faulted figures
       are from ``signoff sim signoff/eldstack.toml model`` at each corner on a patched copy (extracted core).
       The faults check of the CI run of dd430d3 caught it.
     - model at every corner (row model_current); the fault in ``signoff/eldstack.toml``
   * - DR-23
     - ngspice has no periodic noise analysis and its devices are silent in a transient, so no run gives
       the additive jitter of the switching stages directly.
     - Estimate only
     - The model bench takes each stage's output noise from .noise with the stage idling at its trip point
       (the 50 ohm source resistors and the kit's poly resistors included, every device contribution checked
       to be positive and finite), and divides it by the slope of the running waveform at its crossing. The
       two stages are added in power, so stage 1's noise counts twice (once at mid and again amplified at
       out) and the figure errs high. At ss_cold the idle stages draw so little current that their noise at
       the trip point is small, so the estimate there is likely low. The figure is printed as
       jitter_fs_estimate and labelled as an estimate.
     - model at every corner (printed, no row)

The review also suspected that the slow corners keep less stress margin at 3.6 V than the keying line of
the budget. The crossings confirmed it: the stress bench gave 2.10 V at ss, -40 C and 3.6 V. The fix and
the rows that now hold that case are in the design failure notes and the crossings record.

Margins
-------

The first part of the margins work (smaller stages, a wider pass device with Ccomp straight to its gate, a
larger bypass, the idle and turn-off testbenches and a reference of identical stages) and the second (the
pass-current floor, the defined state without bias, and the rows of both) were reviewed again by the runs
and tests below, and so was the resizing of the stages for the duty cycle and the edges (DR-34, DR-35).
Every figure is from the ``.ci/run`` of commit 6add1ac on the extracted core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-24
     - Hard keying gave 1.954 V across drv1 at ss, -40 C, 3.6 V and 1.953 V across drv2 at ff, 85 C,
       3.6 V, rc high, and the deck keyed the carrier off before Vx had recovered.
     - Stress
     - The pass device at 128 fingers with Ccomp straight to its gate and Cbyp at 30.6 pF (design failure
       notes). The deck keys on at 20 ns and off 1.2 us later, once Vx has settled. hardkey is a row: 1.832 V
       at the four corners (ff_cold), 1.918 V at ss_cold with 3.6 V and 1.815 V at ff_cold moved to 85 C.
       The rc-high crossing gives 1.820 V (crossings record). A larger drv1 took this margin (1.968 V) and
       was not kept (design failure notes).
     - hardkey rows hardkey, hardkey_slow_cold_3v6, hardkey_fast_hot; ``make crossings``
   * - DR-25
     - No testbench gave the supply current with en high and the carrier stopped.
     - Missing figure
     - The idle testbench averages the supply current over the last microsecond of a 6 us transient:
       0.18 (ss_cold), 0.55 (ss_hot), 1.17 (tt) and 2.83 mA (ff_cold). At ss_cold the floor's sink takes
       the difference between the stack's small idle imbalance and 0.13 mA, which lifts the figure from
       0.05 mA.
     - idle at every corner (row idle_current, printed with no limit)
   * - DR-26
     - current_ratio's reference hung the stage schematics with estimated wire loads on the ideal rail.
     - Figure not as specified
     - The ratio testbench holds a second extracted core on its own supply, vx held at Vdd/2, pass device
       off and header on, and takes I1 + I2 of that copy: 72.16 % (ss_cold) to 72.92 % (ff_cold).
     - ratio at every corner (current_ratio)
   * - DR-29
     - A sink on vx would draw from the model's held vx, and the model would read low by its share.
     - Model biased
     - The model's APR run reads apr's sense pin and its own vx pin through ammeters of their own. The
       operating point is where the pass current less both equals the running I2 - I1, G_APR is the slope
       of the pass current less the sink, and both count in the quiescent current (37 to 40 uA). The sink
       takes 0.00 uA with the carrier running at every corner. model_current is 0.11 to 0.47 %.
     - model at every corner (model_current); tests/test_model_bench.py
   * - DR-31
     - The plan put drv2's own capacitance at 0.7 mA of I2 and described drv2's fan-out the wrong way round.
     - Budget error
     - The plan's table was corrected: about 2.5 mA of I2 was not load charge on the third release's
       stages. The README's share table now gives the present stages at tt: of I2 = 4.55 mA, 3.13 mA is the
       switch-pair load, 0.26 mA the output wiring inside core, and 1.16 mA drv2's own capacitance, its
       feedback and the crossover current together, which no run splits.
     - README share table (model bench, extraction)
   * - DR-33
     - A carrier ramped in over 1 us at ss_cold, 3.0 V let drv1 outrun drv2, parked the pass gate past
       threshold, and Vx rose to 1.65 V and then fell to 1.08 V (28 %), with 1.865 V across drv1.
     - Brown-out, stress
     - A floor on the pass current: a 1/32 replica of the pass device against a 4 uA copy of ibias, whose
       shortfall is mirrored into a sink on vx (README, Pass-current floor). ``make excess`` gives the
       largest excess of I1 over I2 as 0.16 mA (ss_cold, 35 % carrier), and the sink takes up to 0.38 mA.
       stress at ss_cold now gives 7.28 % above and 6.15 % below Vdd/2 on the resized stages, and a smallest
       pass current of 0.083 mA. The 5 % aimed at is not reached at ss_cold, where the OTA's slew rate sets the
       excursion.
     - stress at every corner and at ss_cold with 3.6 V (vx_range, vx_range_slow_cold_3v6); enable prints
       the same Vx range
   * - DR-34
     - The smaller stages spread the duty cycle from 48.76 % (ss_cold) to 52.29 % (ss_hot), and a mismatch
       sample at tt reached 52.51 %.
     - Duty margin
     - Cc2 at 26 um, drv1 at 3 and 12 fingers and drv2 at 8 nfet fingers narrowed the spread to 2.6 points,
       and drv2's pfet fingers at 5.3 um (a finer step than a whole finger) centred it. The chain gives
       48.80 to 51.38 % over the corners, 50.97 to 51.15 % at tt and 48.80 to 50.50 % at ss_cold across
       3.0 to 3.6 V. ``make mismatch`` now runs ss_cold beside tt and counts the samples outside 48 to 52 %.
       On commit 6add1ac its 600 samples span 48.31 % (ss_cold, 3.0 V, σ 0.18 %) to 51.42 % (tt, 3.3 V,
       σ 0.11 %), none outside 48 to 52 %. A larger drv1 narrowed the spread further but failed hard keying
       (design failure notes).
     - chain at every corner (duty, duty_mismatch); ``make mismatch`` at tt and ss_cold
   * - DR-35
     - The smaller stages slowed the out edges to 104 and 74 ps at tt and 163 and 99 ps at ss_cold, left
       86 % swing at ss_cold, and stopped the chain at ss_cold with the carrier 3 dB down.
     - Margin at the slow corner
     - swing_corners holds 85 % at every corner. The edges are now 89 and 64 ps at tt and 132 and 78 ps at
       ss_cold, with 92.8 % swing at ss_cold, for 0.16 mA more supply current at tt (4.57 mA). The README
       states the trade with a table of the sizings tried. At -3 dB the chain at ss_cold still reaches only
       80 % of Vx, recorded in the design failure notes for the ranges work, which took it up (DR-27 under
       Ranges).
     - chain at every corner (swing_corners); ``make ranges``
   * - DR-36
     - pending, README, datasheet and the layout picture described the circuit before the margins work.
     - Records not true
     - crossing_hardkey has left ``signoff/pending``, and phase_shift_stretch quotes 21.0 to 24.0 degrees
       from this run. The README's results and the datasheet are from this run, the datasheet's mismatch
       table from ``make mismatch`` on the same commit, and doc/plots/core_layout.png shows the resized
       core.
     - ``.ci/run`` prints pending; README; datasheet
   * - DR-37
     - current_ratio's 80 % leaves about 0.3 mA at tt and ff_cold, less than the supply-current row.
     - Budget
     - The floor costs 4 uA while the carrier runs. ratio prints margin_ma, the supply current that 80 %
       still allows: 0.37 mA at ss_cold, 0.39 mA at ss_hot, 0.44 mA at tt and 0.52 mA at ff_cold. The
       supply current at tt is 4.57 mA against the 5.0 mA row. The resizing for the duty cycle and the
       edges took 0.16 mA of it, and drv2's extra nfet finger raises the reference with I2, so the margin
       grew.
     - ratio at every corner (current_ratio, supply_current)
   * - DR-38
     - A sink in core would run in csc, the ratio reference and the model's stage runs.
     - Miscounted figures
     - The sink lives in apr on a pin of its own (vx). csc, the reference core and the model's stage runs
       simulate core alone, so they carry none. csc gives 30.3 to 31.4 % in core.toml.
     - csc, ratio, model
   * - DR-39
     - A stopped carrier never makes the sink regulate, so no AC run showed its loop.
     - Stability not covered
     - loop_forced adds a bench current into vx of the APR's own output plus 0.25 mA (1.5 times the largest
       excess), or plus nothing at the hand-over. A gain of six in the sink's mirrors left 28 degrees at
       ss_cold idle, so it is three (design failure notes). Phase margin sinking 0.25 mA is 83.4 degrees at
       worst (ss_cold), at the hand-over 63.1 degrees (ss_cold), and 144 and 102 degrees at ss_cold with
       3.6 V. step_forced settles to 0.0070 % (ss_hot). The resized stages leave the largest excess at
       0.16 mA (``make excess`` of commit 6add1ac).
     - loop_forced (loop_sinking, loop_handover and their ss_cold 3.6 V rows); step_forced (step_sinking)
   * - DR-40
     - With en high and no bias current, hdr and the pass gate settled where leakage put them, and drv1
       saw 1.957 V at ss_cold with 3.6 V.
     - Undefined state, stress
     - A 0.42/20 leaker from vdd on hdr and on the pass gate, gated by vref, which the timer and the OTA
       override once ibias flows. The nobias testbench gives 0.77 to 0.81 V at every corner and at ss_cold
       with 3.6 V.
     - nobias (rows nobias, nobias_slow_cold_3v6)

The step limit of the carrier-running testbenches went from 5 to 10 ps, and the chain, enable and hardkey
runs were shortened. signoff's CPU time went from 234.3 minutes (a clean-clone ``make signoff`` of commit
11b4b0d, 5 ps, with other runs beside it) to 127.7 in the ``.ci/run`` of 8fd44e6, and 130.4 in that of
6add1ac (131.2 for the whole ``.ci/run``, with a ``make mismatch`` run beside it). hardkey then went from
2.5 to 1.7 us with the same peaks, and the ``.ci/run`` of af4b960, with nothing beside it, took 116.6 CPU
minutes in signoff and 117.3 in all, inside the 120 aimed at (DR-6). The rows set the run count: enable
(5 runs of 5.6 us, bound by the header timer), the chain (22 runs, three of them repeats of a corner at its
own supply that the vx_error row's two supplies ask for) and surge (4 runs of 4 us) take the most.

Ranges
------

The carrier-level window, the carrier frequency, a load step with the carrier running and the battery
above its range were run by ``make ranges`` on commit 79f7b47 (extracted core, APR and setpoint as
schematics), and the findings of the plan on them are closed below. The window is judged on the level
testbench, which starts the carrier at once from idle, so its peaks include a hard start at that level.
Full function is 20 cycles, at least 85 % swing and a duty cycle of 47 to 53 % on both outputs. The grid
is 1 dB, so each end of a window is the last step that still holds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-27
     - At half the carrier EMF (-6 dB) the chain at ss_cold made no output edge, and the datasheet gave no
       input range.
     - Margin unknown
     - drv1 at 4 and 14 fingers (from 3 and 12), with drv2's pfet fingers at 5.0 um to centre the duty
       cycle again. Full function now reaches -6 dB (0.451 V) at tt, ss_hot and ff_cold, where ss_hot failed
       before (79.8 % swing), and -2 dB (0.715 V) at ss_cold. The goal of -6 dB is not met at ss_cold:
       -3 dB gives 82.9 % swing there. At -40 C on 3.0 V each stage has 1.5 V against a Vtn + \|Vtp\| of
       about 1.85 V, so drv1 switches only on the carrier's own swing, and a drv1 large enough for -6 dB
       (9 and 36 fingers with a 24 um Cc1, 85.4 %) failed hard keying at 1.992 V (design failure notes).
       ``signoff/pending`` holds the case with its best figure.
     - ``make ranges`` (level); datasheet operating range
   * - DR-28
     - measure.py fixed the carrier at 1.9 GHz, so at 1.5 and 2.4 GHz its 20-period windows held part
       periods.
     - Figure would lie
     - The carrier's frequency is the freq parameter of benches/carrier.spice, and measure.py takes the
       period from the run's own freq (SIGNOFF_FREQ), with the carrier deck's default otherwise. Tests at
       1.5 and 2.4 GHz count 20 cycles where the nominal period would count 15 or 16 and 25 or 26. Full
       function holds from 1.5 to 2.4 GHz at tt, ss_hot and ff_cold, and to 2.1 GHz at ss_cold, where
       2.4 GHz leaves 84.6 % swing and a 47.50 % duty cycle. The supply current at tt rises from 3.69 mA at
       1.5 GHz to 5.43 mA at 2.4 GHz.
     - tests/test_measure.py; ``make ranges`` (level at 1.5 to 2.4 GHz)
   * - DR-32
     - 3 dB above the nominal carrier put 1.96 to 2.01 V across drv1 at tt and ff_cold.
     - Stress
     - Most of the excess came in the first 50 ns after a hard start, before the self-bias centred the
       gates (1.904 V in the steady run at ff_cold). A clamp of two diode-connected nfets each way between
       drv1's gates takes those peaks off, and the larger drv1 damps the gates of a strong carrier. At
       +3 dB the level testbench gives 1.846 V (tt), 1.824 V (ss_hot), 1.900 V (ff_cold) and 1.819 V
       (ss_cold). The highest EMF with every device at 1.95 V or less is +3 dB (1.271 V) at tt and ff_cold
       and +4 dB (1.426 V) at ss_hot and ss_cold, so the goal of +3 dB holds at every corner. A smaller Cc1
       and a capacitor from each gate to vx cost a weak carrier as much as they took from a strong one, and
       three diodes in series clamped nothing (design failure notes).
     - ``make ranges`` (level); datasheet absolute maximum ratings
   * - DR-41
     - A supply rising within tens of nanoseconds, en tied to vdd, finds the pass device fully on; drv2 sees
       over 1.95 V.
     - Stress
     - The datasheet asks for a supply ramp of 10 us or longer.
     - startup (10 us ramp)

With the carrier running, 300 uA drawn out of vx with 1 ns edges dips the 20-period mean of Vx by 8.3 mV
(ff_cold) to 12.6 mV (ss_hot), and the mean is back within 1 mV of its settled value 222 to 488 ns after
each edge, with no overshoot at any corner. Release gives the same rise. Under the load Vx settles 0.2 mV
low, and at ss_hot it was still recovering from the carrier's start when the step came. Above its range
the battery is limited by the enable testbench: at 3.7 V it gives 1.943 V at ss_cold and 1.916 V at ff_cold,
and at 3.8 V 2.006 and 1.970 V. stress and surge hold up to 3.8 V at both corners (1.928 and 1.938 V at
ss_cold), so the absolute maximum battery is 3.7 V, with 0.1 V steps. The datasheet gives both as curves
and tables, each naming its run.

The larger drv1 raises the largest excess of I1 over I2 at a partial carrier from 0.16 to 0.17 mA (ss_cold,
35 % carrier, ``make excess`` of commit 79f7b47), so the 0.25 mA of loop_sinking is 1.47 times it, and the
sink's 0.38 mA still covers it. ``make crossings`` on the same commit holds at every crossing (crossings
record), and ``make mismatch`` keeps every one of its 600 samples within 48 to 52 % (48.41 % at ss_cold,
3.0 V, to 51.55 % at tt, 3.3 V).
