Crossings of the corner ranges
==============================

The four sign-off corners pair slow silicon with the low battery and fast silicon with the high one, and
move the resistors and capacitors with the transistors. The specification's ranges allow other pairings,
so we run the shortest testbench of each block once at those crossings, outside CI. ``make crossings``
runs them with ``signoff sim`` on ``crossings/eldstack.toml``, which includes ``signoff/eldstack.toml`` and
adds the corners below. The runs under Results used the schematic, with junction areas and the estimated wire
loads, before core was drawn. The last section gives the cases run again on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors and capacitors
     - Temperature
     - Battery
     - Testbenches
   * - ss_cold_3v6
     - ss
     - high
     - -40 C
     - 3.6 V
     - stress, hardkey, enable, surge
   * - ff_hot_3v0
     - ff
     - low
     - 85 C
     - 3.0 V
     - chain, loop, step, startup
   * - ss_cold_rc_low, ss_hot_rc_low
     - ss
     - low
     - -40 and 85 C
     - 3.0 V
     - chain, loop
   * - ff_cold_rc_high, ff_hot_rc_high
     - ff
     - high
     - -40 and 85 C
     - 3.6 V
     - chain, loop; stress and hardkey at ff_hot_rc_high
   * - sf, fs
     - sf, fs
     - typical
     - 27 C
     - 3.3 V
     - chain

The passives are set against the transistors at the battery end where each pairing is hardest: slow
transistors with small coupling capacitors at 3.0 V, where the swing is smallest, and fast transistors with
large ones at 3.6 V, where the stress is largest. stress and hardkey were added at ff_hot_rc_high because
the chain showed a large Vx overshoot there (below).

Note that the vx_error row carries its own supplies (``at = {vdd = [3.0, 3.6]}``), and ``signoff sim``
runs a row's ``at`` values at each corner whatever the corner's own vdd. Without more, every chain run at a
crossing would come in three, at the corner's supply, at 3.0 V and at 3.6 V. ``make crossings`` therefore
passes ``--at vdd=`` with the corner's supply to the chain, so each chain row runs once, at the crossing's
own battery. The 3.0 and 3.6 V runs of vx_error stay with the four sign-off corners in CI.

Results
-------

The figures below are from ``make crossings JOBS=2``, run once after the fix described under the first
run. Limits are those of the rows in ``signoff/eldstack.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Corner
     - Testbench
     - Figures
   * - ss_cold_3v6
     - stress
     - vpeak 1.895 V
   * -
     - enable
     - vpeak 1.857 V, vwell 0.003 V, ioff_ua 1.18 (see the open items)
   * -
     - surge
     - vpeak 1.850 V, vx_drift_up_mv 3.1, vx_drift_down_mv 0.9
   * -
     - hardkey
     - vpeak 1.980 V (stretch row, over its 1.95 V)
   * - ff_hot_3v0
     - chain
     - vx_err_pct 0.073, swing_pct 102.1, duty_pct 51.59, cycles 20, rise_ps 51.6, fall_ps 44.8,
       ipass_ma 2.72
   * -
     - loop
     - pm_deg 116.7, ugf_mhz 0.54, gain_db 36.6
   * -
     - step
     - settle_err_pct 0.016
   * -
     - startup
     - vx_err_pct 0.106, vpeak 0.778 V, vwell 0.120 V
   * - ss_cold_rc_low
     - chain
     - vx_err_pct 0.040, swing_pct 102.5, duty_pct 50.40, cycles 20, rise_ps 84.5, fall_ps 42.1,
       ipass_ma 2.77
   * -
     - loop
     - pm_deg 120.0, ugf_mhz 1.90, gain_db 50.3
   * - ss_hot_rc_low
     - chain
     - vx_err_pct 0.004, swing_pct 103.2, duty_pct 51.80, cycles 20, rise_ps 63.2, fall_ps 48.2,
       ipass_ma 2.72
   * -
     - loop
     - pm_deg 123.4, ugf_mhz 0.73, gain_db 41.1
   * - ff_cold_rc_high
     - chain
     - vx_err_pct 0.037, swing_pct 102.9, duty_pct 50.72, cycles 20, rise_ps 42.8, fall_ps 29.8,
       ipass_ma 3.39
   * -
     - loop
     - pm_deg 118.3, ugf_mhz 0.58, gain_db 34.7
   * - ff_hot_rc_high
     - chain
     - vx_err_pct 0.323, swing_pct 101.8, duty_pct 50.95, cycles 20, rise_ps 43.4, fall_ps 38.5,
       ipass_ma 3.25, vx_overshoot_mv 142
   * -
     - loop
     - pm_deg 115.2, ugf_mhz 0.37, gain_db 33.8
   * -
     - stress
     - vpeak 1.870 V
   * -
     - hardkey
     - vpeak 1.949 V (stretch row)
   * - sf
     - chain
     - vx_err_pct 0.007, swing_pct 103.3, duty_pct 50.87, cycles 20, rise_ps 59.1, fall_ps 35.9,
       ipass_ma 3.12
   * - fs
     - chain
     - vx_err_pct 0.028, swing_pct 103.4, duty_pct 51.84, cycles 20, rise_ps 45.2, fall_ps 38.5,
       ipass_ma 2.97

Every row that these testbenches feed holds at every crossing, except the stretch row of hard keying at
ss_cold_3v6. The worst duty cycle is 51.84 % at fs, and the worst phase margin 115.2 degrees at
ff_hot_rc_high.

First run
---------

The first ``make crossings`` ran with drv2's feedback resistor at 9.3 kohm. At ss_cold_3v6 the stress
testbench gave 2.104 V across drv2's pfet, the enable testbench 1.957 V and hardkey 1.997 V. stress and
hardkey at ff_hot_rc_high, which ``signoff sim crossings/eldstack.toml stress hardkey --corner
ff_hot_rc_high`` ran once beside it, gave 1.883 V and 1.966 V. Every other row held. As the keyed carrier faded through about a quarter
of its amplitude, the stack toggled between switching and idle every 20 ns, and Vx rose by up to 0.3 V
when the outputs stopped. The design failure notes give the cause and the fix, which is drv2's feedback resistor at
2.33 kohm. Both cases at ss_cold_3v6 are now rows of ``signoff/eldstack.toml`` (stress_slow_cold_3v6 and
enable_slow_cold_3v6, at ss_cold with vdd at 3.6 V), which ``signoff sim signoff/eldstack.toml stress
enable --corner ss_cold`` gave as 1.895 V and 1.857 V on the schematic (1.882 V and 1.855 V on the extracted
core in CI). They cost about 5 CPU minutes in CI.

Open items
----------

Hard keying at ss_cold_3v6 gives 1.980 V on the schematic, over the 1.95 V of the stretch row. The stated
condition of use is an envelope ramp of 1 us or longer while en is high, and with such ramps the same corner
gives 1.895 V. ff_hot_rc_high gives 1.949 V when keyed at once, and there the chain showed Vx 142 mV above
its final value after the hard start, against 12 to 23 mV at the four sign-off corners.

The power-down operating point of the enable testbench did not converge at ss_cold_3v6 on the schematic.
ngspice fell back to a transient operating point with the stack floating, so its 1.18 uA was not a leakage
figure. The same fallback happened at ff_cold (0.62 uA) in the four-corner runs on the schematic.

On the extracted core
---------------------

Once core was drawn, two of these cases were run again on its extraction. ``signoff sim
crossings/eldstack.toml hardkey --corner ss_cold_3v6`` gives 1.954 V, still 4 mV over the stretch row, and
``signoff/pending`` lists it (see the attempts below). The power-down operating point converges on the extracted core, both at ff_cold
(0.44 nA) and at ss_cold with a 3.6 V battery (0.41 nA, from the enable run of the row enable_slow_cold_3v6),
in the ``.ci/run`` of the commit that keyed in the layout. The other crossing runs were not repeated on the
extracted core.

Hard keying at ss_cold_3v6
--------------------------

When the carrier starts at once, the stages ask for about 2.5 mA more from the APR within a few
nanoseconds. At ss, -40 C the idle stages draw so little that the pass device is nearly off before the
carrier starts, and its gate has to travel the whole overdrive of 2.5 mA before the pass current catches up.
Vx sags by that much while the compensation capacitor pulls the gate down with it, and drv1's NMOS sees the
battery less the sagging vx. The OTA's slew rate sets only the tail of the sag. The first keyed edge after
an idle spell is therefore the worst case, and it is worst at the high battery. Each attempt below was run
with ``signoff sim crossings/eldstack.toml hardkey --corner ss_cold_3v6`` on the extracted core, and the
start-up case with ``signoff sim signoff/eldstack.toml startup --corner ss_cold``, with the change in a copy
of the project.

.. list-table::
   :header-rows: 1

   * - Change
     - hardkey at ss_cold_3v6
     - Other rows
   * - As built (tail 20 uA, Ccomp 12.6 pF)
     - 1.954 V
     - well_startup 0.209 V or less at the four corners
   * - drv2's feedback from 9.3 to 2.33 kohm (taken, for the stress case of the first run)
     - 1.997 to 1.980 V on the schematic
     - stress at ss_cold_3v6 from 2.104 to 1.895 V
   * - OTA tail 40 uA (four units of 10 uA)
     - 1.948 V
     - well_startup 0.310 V at ss_cold, over its 0.3 V; phase margin 114 to 131 degrees
   * - OTA tail 30 uA (three units of 10 uA)
     - 1.951 V
     - well_startup 0.276 V at ss_cold
   * - Ccomp 9.0 pF (five units)
     - 1.955 V
     - well_startup 0.241 V at ss_cold
   * - OTA tail 40 uA and the clamp doubled (8 units, in the schematic and the extracted netlist of the copy)
     - 1.948 V
     - well_startup 0.294 V at ss_cold

A faster OTA lifts vx faster at power-up too, and drv1's p-well then runs ahead of vdd1 by more than the
0.3 V of the well rows. The two cases pull the OTA's speed in opposite directions. A clamp twice as wide
lets vdd1 follow a little better, but the pair still leaves 2 mV on hard keying and 6 mV on the well bias,
which is no margin worth the name. What would cure the sag is a larger pass device, or a standing current
through it while the carrier is stopped, and both change the drawn core and its supply current. The case
stays open in ``signoff/pending`` with its best figure on the design as built (1.954 V). The condition of
use is unchanged: with the 1 us envelope ramps that the datasheet asks for, the same corner gives 1.882 V
(row stress_slow_cold_3v6 in CI).

Hard keying after the margins work
----------------------------------

The pass device of 128 fingers with Ccomp straight to its gate (the design failure notes give the runs that
chose it), the smaller stages and the APR's pass-current floor cure both hard-keying crossings. Each case was
run with ``signoff sim crossings/eldstack.toml hardkey --corner ss_cold_3v6,ff_hot_rc_high`` at commit
948e85d, on the extracted core, with the 10 ps step limit of the testbenches. The leakers that the APR gained
in the next commit carry at most 0.3 uA and were not in that run. With them, the row hardkey_slow_cold_3v6
of the ``.ci/run`` of commit 8fd44e6 gives 1.918 V for the first case.

.. list-table::
   :header-rows: 1

   * - Crossing
     - hardkey
     - Limit
   * - ss, -40 C, 3.6 V (ss_cold_3v6), Vx sags as the carrier starts
     - 1.914 V across drv1
     - 1.95 V
   * - ff, 85 C, 3.6 V, rc high (ff_hot_rc_high), Vx rises as the carrier starts and stops
     - 1.813 V across drv2
     - 1.95 V

Both now hold with 32 mV or more to spare, so the case has left ``signoff/pending``. The first crossing is
also the row hardkey_slow_cold_3v6, and fast silicon at 85 C and 3.6 V with typical passives is the row
hardkey_fast_hot, so CI repeats both on every landing.

Hard keying on the resized stages
---------------------------------

The stages were resized for the duty cycle and the slow-corner edges in commit 6add1ac. The first crossing
is the row hardkey_slow_cold_3v6, which CI gives as 1.918 V again. The second was run with ``signoff sim
crossings/eldstack.toml hardkey --corner ff_hot_rc_high`` on the resized stages, with the hardkey testbench
already shortened to 1.7 us as it is in the commit after 6add1ac, and gives 1.820 V across drv1 (1.813 V
before). The other crossings have not been run again on the resized stages.

Crossings on the stages of the ranges work
------------------------------------------

drv1 grew to 4 and 14 fingers with a gate clamp, and drv2's pfet fingers went to 5.0 um, in commit 79f7b47.
``make crossings`` was run on that commit, on the extracted core, and every crossing holds.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Testbench
     - Figure
     - Limit
   * - ss_cold_3v6
     - stress, hardkey, enable, surge
     - 1.833, 1.939, 1.873 and 1.839 V; Vx range 4.40 %
     - 1.95 V; 10 %
   * - ff_hot_rc_high
     - hardkey, stress
     - 1.819 and 1.811 V
     - 1.95 V
   * - ff_hot_3v0, ss_cold_rc_low, ss_hot_rc_low
     - chain
     - swing 89.5 % at least (ss_cold_rc_low), duty 48.55 to 51.78 %, 20 cycles
     - 85 %; 47 to 53 %
   * - ff_cold_rc_high, ff_hot_rc_high
     - chain
     - swing 101.1 % at least, duty 50.17 to 50.92 %
     - 85 %; 47 to 53 %
   * - sf, fs
     - chain
     - duty 49.97 % (sf) and 52.34 % (fs), swing 99.1 % at least
     - 47 to 53 %
   * - all five loop crossings
     - loop
     - phase margin 59.1 degrees at least (ss_cold_rc_low, 39 MHz), 111 to 132 degrees elsewhere
     - 50 degrees
   * - ff_hot_3v0
     - step, startup
     - 0.0011 %; 0.057 % and 0.79 V
     - 1 %; 5 % and 1.95 V

The duty cycle at fs is 0.34 points over the 48 to 52 % that the mismatch runs aim at, as it was before
(52.23 %), and within the 47 to 53 % row.
