Design review
=============

The plan was reviewed before design work, by hand calculation against the specification, and a second
review of the plan added DR-13 to DR-15. Each finding changed the plan or the circuit. The table keeps the
failing case, how bad it was, what was done, and the testbench or run that now covers it. Figures and
corners name the configuration ``signoff/eldstack.toml``.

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
       compensation capacitor. The loop bench gives 0.6 to 1.6 MHz and 115 to 126 degrees at the four
       corners.
     - loop at every corner (apr_phase_margin), step at every corner (apr_step)
   * - DR-6
     - The CI time budget left out the planted faults, the drawn core, the model loads and the slower
       extracted core, about 24 to 46 minutes on 8 cores against the 30 aimed at.
     - CI time
     - Each testbench is budgeted in CPU minutes and faults aim at short benches. The first extracted run
       resets the budget.
     - .ci/run prints the wall minutes of each configuration
   * - DR-7
     - The csc testbench ran the free stack at 3.0 to 3.6 V, where drv1 sees 2.0 to 2.4 V.
     - Minor
     - csc sets its own 2.7 V supply.
     - csc in the drawn core's configuration (not built yet, listed in signoff/pending)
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
     - The reference keeps the drv1 and drv2 schematics with their estimated wire loads, and the datasheet
       says which side is extracted.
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
       edges. The measurement tests feed a known low value. The model's idd_err_pct will follow the same
       rule (the model is not built yet).
     - tests/test_measure.py; chain, step, startup
