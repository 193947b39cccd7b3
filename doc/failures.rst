Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner
that showed them. Every figure here was taken on the schematic, except in the note on the drawn stack.

Stage 2 too small for the current saving
   With the plan's first estimate (drv2 NMOS 40/0.15, PMOS 100/0.15 a side) I1/I2 came out at 0.30 and the
   supply current at 79 % of the parallel-rail reference at tt, 1 % from the limit. Cause: Vtn + \|Vtp\| is
   close to the 1.5 to 1.8 V stage voltage, so drv1 draws little crossover current even under the sine, and
   most of I1 is the charge into drv2's input. Fix: drv2 grown to 100/170 um a side (drv1 half of it), which
   puts I1/I2 near 0.47 and the supply current near 68 % of the reference.

Stage skew over the 7 ps target
   Each stage alone is skewed by -6 to -26 ps across the corners (ss_cold worst), against 7 ps designed.
   Cause: drv1's trip point moves from 0.50 to 0.44 of its stage voltage from hot to cold, which spreads its
   skew by about 15 ps under a sine input at any P/N ratio. Fix: both stages use P/N 1.7, so their skews
   have the same sign and cancel through drv2's inversion. The output duty stays within 49.8 to 51.5 %
   (chain, all corners), which is the figure the specification holds. The per-stage target is not met.
   The ratios were changed later for the output edges (next entry).

Output rise twice as long as the fall
   With P/N 1.7 in both stages the outputs rose in 59 ps and fell in 32 ps (20 to 80 %) at tt, and took 98
   against 36 ps at ss_cold, so the switch of the power stage turned on late. Raising the ratio of both
   stages together moved the duty cycle toward its limit: 52.40 % at ss_hot with P/N 2.5, and 52.90 % with
   P/N 3 (chain at the four corners, on copies of core with only the finger counts changed). Cause: drv2's
   slow rise used to offset the skew of drv1's mid nodes, which lengthens the high time of out. A larger
   ratio in drv2 takes that offset away faster than the same ratio in drv1 shortens drv1's skew. Fix:
   drv1's ratio above drv2's, with drv1 at 7 and 21 fingers (P/N 3) and drv2 at 16 and 40 (P/N 2.5). The
   edges are now 51 against 37 ps at tt and 81 against 41 ps at ss_cold, and the duty cycle stays within
   50.5 to 51.8 % at the four corners.

Stack toggled as the carrier faded at ss_cold 3.6 V
   The stress bench at the slow and cold crossing (ss, -40 C, 3.6 V) gave 2.10 V across drv2's pfet, and
   the enable bench 1.96 V. The first sizes (P/N 1.7) gave 2.10 V too. Cause: about 2.3 us into the run,
   with the keyed carrier at a quarter of its amplitude, the outputs stopped switching. drv2's current
   fell, and the 3.7 mA of the pass device charged vx by up to 0.3 V before the pass gate could follow. At
   the higher vx the outputs switched again and pulled vx back down. The stack repeated this every 20 ns,
   close to the 18 ns time constant of drv2's self-bias, until the carrier was gone. In runs of that deck
   with one change each, a larger Cbyp (39.6 pF) gave 2.02 V, a pass device of twice the width 2.09 V, and
   drv2's feedback resistor at half its value 2.05 V. Fix: drv2's feedback resistor at a quarter of its
   value (2.33 kohm, about 4.5 ns), so its gate bias follows the fading carrier. The stress bench then
   gives 1.90 V and the enable bench 1.86 V at that crossing. The supply current at tt rose from 5.39 to
   5.64 mA, most of it the power spent in the shorter resistor. Both cases are now rows at ss_cold with vdd
   at 3.6 V.

Header closed before the APR had started
   A timer built only from a copy of ibias closed the header at vdd of about 2.0 V during the power-up
   ramp, with vx still at 0, so drv1 would have seen the whole supply. Cause: the OTA regulates only once
   vdd is above about 2.6 to 2.9 V, while the timer current flows as soon as ibias does. Fix: an
   nfet_g5v0d10v5 gated by sense in series with the timer, so hdr starts to fall only once vx is above
   about 1 V.

vdd1 clamp too weak while vx rises
   With a 10/0.5 clamp, vx ran 0.245 V ahead of vdd1 during power-up at tt (startup, vwell). Cause: the
   clamp's source is at vx, so body effect leaves it little overdrive while the APR lifts vx and Cdec1 must
   follow. Fix: 40/0.5 (four units), which brings the figure to 0.17 V.

Pass device let go before the header opened
   With the carrier running and en falling, drv1 saw 2.19 V at ff_cold (2.06 V at tt) in the enable
   bench. Cause: a 2/0.5 gate pull-up turned the pass device off within about 10 ns, while the header took
   20 to 30 ns to open. In that gap drv2 pulled vx down by 0.4 to 0.6 V while Cdec1 still held vdd1 at the
   supply. Making the header open faster moved the fault to drv2, because the clamp then dumped Cdec1 into
   vx (2.0 V across drv2). Fix: a weak 1/20 gate pull-up, so the pass device keeps sourcing while the header
   opens and vdd1 runs down into vx through drv1, and lets go over a few microseconds. The enable bench now
   gives 1.86 V at ff_cold.

Vx collapsed when the carrier was keyed at ss_cold
   Running stress, hardkey and enable at every corner (outside CI) gave 1.97 V across drv1 at ss_cold with
   1 us envelope ramps, and 2.01 V when keyed at once. Cause: at ss_cold the idle stages sit near threshold
   and draw about 45 uA, so the pass device is nearly off. Partway up the envelope the stages start to
   switch within about 100 ns and ask for 2.5 mA, and vx falls toward the free point of the stack (a third of
   the supply) while the OTA slews the gate at 1.6 V/us. A larger tail current (40 and 80 uA) helped little
   (1.94 and 1.90 V) and cost loop gain, and a smaller compensation capacitor made it worse. Fix: the
   compensation capacitor is returned to sense (vx) instead of vdd, so a sag of vx pulls the pass gate
   down at once. The stress bench gives 1.76 V at ss_cold, and stress now has a project row at every
   corner.

Clamp body effect at power-up
   Returning the compensation capacitor to vx made vx rise faster at power-up, and vdd1 fell up to 0.41 V
   behind it (ss_cold, startup). Cause: the clamp's body was at vss, so with its source at vx its threshold
   rose past 1 V, while the OTA starts at about 2.3 V of supply. Fix: the clamp sits in drv1's p-well with
   its body at vx, which gives 0.21 V at most.

Short feedback resistor shorted drv2's gate to its output
   The first drawing of the stack placed each feedback resistor with its gate end level with the top of its
   row. With drv2's resistor shortened to 3.84 um, its lower head came down onto the met1 strap that joins
   drv2's gates, and LVS found gate2_p merged with out_p (and gate2_n with out_n). Cause: the resistor's
   position was set for a 19 um body, whose lower head lay well below the strap. Fix: layout/stack.py lowers
   a short resistor until its lower head clears the row's gate strap by the met1 spacing, and DRC and LVS of
   core are clean again.

A faster OTA traded hard keying for the well bias
   Hard keying at ss, -40 C and a 3.6 V battery gives 1.954 V across drv1, over the 1.95 V of the stretch
   row. A tail of 40 uA brought it to 1.948 V, but vx then rose faster at power-up and drv1's p-well ran
   0.310 V ahead of vdd1 at ss_cold, over the 0.3 V of well_startup. Cause: the sag on a hard start is the
   pass device's overdrive from nearly zero idle current to 2.5 mA, which the OTA's speed hardly shortens,
   while the same speed lifts vx ahead of vdd1 at power-up. No fix was taken. The APR stays as it was, the
   datasheet asks for 1 us envelope ramps, and the crossings record lists the attempts.

Hard keying was set by the pass device, not by the OTA
   After the attempts in the crossings record, hard keying still gave 1.954 V across drv1 at ss, -40 C,
   3.6 V and 1.953 V across drv2 at ff, 85 C, 3.6 V, rc high. Cause: the peak comes within 3 to 10 ns of
   each carrier edge, long before the OTA moves. Ccomp holds the pass gate to vx, so in those nanoseconds
   the pass device acts as a diode on vx, and Vx moves by the change of its source-gate voltage between the
   idle and the running current. The 3.6 kohm resistor in series with Ccomp also left the gate 2 to 3 ns
   behind vx. At ff, 85 C the pass current falls from 6.0 to about 4 mA when the carrier stops, and never
   reaches zero, so the APR sourcing only was not the cause there either. Short hardkey runs on the previous
   stage sizes (carrier on for 380 ns), each change made in a copy's schematic and extracted netlist, gave at
   ss_cold_3v6 and ff_hot_rc_high: a 0.3 mA standing sink on vx 1.944 and 1.951 V, Cbyp at 39.6 pF 1.936 and
   1.942 V, a 1.18 kohm zero resistor 1.941 and 1.939 V, the pass device at 96 fingers with that resistor
   1.916 and 1.921 V, at 128 fingers with no resistor 1.892 and 1.896 V, and at 160 fingers nothing more.
   Fix: the pass device at 128 fingers (1280 um), Ccomp straight to the gate with no resistor, and Cbyp at 17
   units (30.6 pF), which fills the array under the longer pass row. The sink helped by about 10 mV at
   ss_cold only, and it would have cost 0.3 mA of supply current, so it was not taken.

The sink's own poles took the loop margin at ss_cold
   The first pass-current floor mirrored the replica's shortfall 200 times (a 3 uA copy of ibias, mirrors
   1:8 and 1:25 of 2/1 and 4/1 devices, 0.6 mA at most). The loop bench at ss_cold then gave 28 degrees
   at 23 MHz, where every other corner stayed above 125 degrees. Cause: at ss_cold the idle stack barely
   conducts, so vx is a high-impedance node, and the pass device closes a loop of its own through Ccomp
   and Cbyp that crosses over at 20 to 35 MHz. The sink adds six times the pass device's gain to that loop,
   through mirror nodes that carry only 0.4 and 3 uA and put their poles at 20 to 30 MHz. A 3.6 pF MIM
   capacitor on the replica node brought the margin to 80 degrees, but the node then took about a
   microsecond to slew before the sink came in. Vx rose 10 % as the carrier faded in the stress bench at
   ss_cold, and the forced-current step bench settled only to 3.0 % at ss_hot. Fix: a gain of three (a 4 uA
   copy, mirrors 1:4 and 1:24, 0.38 mA at most) with short 1/0.5 and 2/0.5 mirror devices, and no
   capacitor. The loop bench gives 61.5 degrees at ss_cold, the forced loop 62.9 degrees at the hand-over
   and 83 degrees sinking 0.25 mA, and the stress bench's Vx range is 7.0 %. These runs were made with
   ``signoff sim`` on copies of the project, each with one change to cells/apr.spice.

Output phase moves with the battery
   The model bench gives an output phase shift of 18.2 to 22.2 degrees across 3.0 to 3.6 V, over the
   15 degrees of the stretch row phase_shift at every corner (CI run of dd430d3). Cause: Vx follows Vdd/2,
   so both stages' supplies move by 20 % across the battery, and the carrier-to-output delay moves with
   them (134 to 107 ps at tt, 158 to 125 ps at ss_cold). Larger stages do not shorten it, because each
   stage then loads the one before it. Three sizings were run with the model bench at ss_cold in a copy
   of the project, with the finger counts changed in the schematics and in the extracted netlist (the
   wiring capacitance left as drawn): drv2 1.5 times wider gave 22.0 degrees for 10 % more supply current,
   drv1 1.5 times wider 23.1 degrees, and both 22.9 degrees. No fix was taken. Meeting 15 degrees would
   take a stage supply that does not follow the battery, which the specification's Vdd/2 rules out. The
   row gates nothing, and ``signoff/pending`` lists it with its best figure.

The model bench stopped under its own planted fault
   With the model bench's chain run measured by the chain bench's full measurement, the faulted copy at
   ss_cold (APR latched on, vx at 2.44 V) found no whole output edge, so the bench exited with an error
   and the fault counted as not caught. Cause: rise and fall times were measured though the model needs
   only the supply current and vx. Fix: the model bench reads only those two from the chain bench's deck,
   and the faulted run at ss_cold gives idd_err_pct 73.4 % again.

Header and pass gate undefined without a bias current
   With en high and ibias at zero, the operating point of the nobias bench put hdr at 0.02 to 0.60 V and the
   pass gate at 2.06 to 2.62 V over the corners (extracted core), so the header was on and the pass device
   partly on. With the carrier running, drv1 saw 1.957 V (drv1.n.sd) at ss, -40 C, 3.6 V. Cause: without ibias
   the timer, the OTA and its mirror carry no current, and only leakage of tens of pA at most set both nodes.
   Fix: a 0.42/20 pfet_g5v0d10v5 leaker from vdd on each node, with its gate on vref. With en high it passes
   0.08 to 0.3 uA in saturation and holds both nodes within 0.2 mV of vdd, and the bench gives 0.80 to 0.84 V
   at every corner. At en low vref is at vdd, so the leakers are off and leave the turn-off order alone. A
   first form with eight 0.42/20 in series on vss for each node held the nodes as well, but it worked in
   triode and cost 1.5 to 2.6 dB of loop gain (tt, ss_cold), and its 16 devices made the enable bench run
   about 40 % longer.

Duty cycle spread by the smaller stages
   The first smaller sizing (drv1 3 and 9 fingers a side, drv2 7 and 17, Cc1 14 um, Cc2 18.5 um) gave a
   duty cycle of 48.73 % at ss_cold and 52.26 % at ss_hot (chain, extracted core), 52.48 % in one mismatch
   sample at tt, and 48.73 to 51.39 % at ss_cold across 3.0 to 3.6 V alone. Its out edges took 164 and
   100 ps at ss_cold. Cause: at ss_cold on 3.0 V each stage has 1.5 V, so drv2's pfet has little gate
   overdrive and its rising edge lags the fall far more than at the other corners. A P/N step could only
   move every corner together. Fix: Cc2 at 26 um, drv1 at 3 and 12 fingers, drv2 at 8 nfet fingers, which
   narrowed the spread from 3.5 to 2.6 points, and drv2's pfet fingers at 5.3 um to centre it. The sizings
   tried are in the README.

A large drv1 took the hard-keying margin
   drv1 at 6 and 28 fingers with an 18 um Cc1 narrowed the duty cycle's spread to 2.3 points for no supply
   current, but the hardkey bench gave 1.955 V across drv1 at ff_cold and 1.968 V at ss_cold with 3.6 V,
   where the smaller drv1 gave 1.840 and 1.918 V. Cause: idling at its trip point, the large drv1 drew more
   current than drv2. At ff_cold 3.6 V the sink took 0.35 mA and the pass device idled at 0.12 mA, so on a
   hard start its source-gate voltage had to move 150 mV to carry 1.8 mA, and Vx sagged 167 mV within 5 ns,
   long before the OTA moved. Fix: drv1 back to 3 nfet fingers. 4 and 16 fingers still gave 1.949 V, and 3
   and 12 fingers 1.922 V. These runs were made with ``signoff sim`` on copies of the project with the sizes
   changed, and one ``signoff run`` of the large drv1 in the project.

The chain counted 19 cycles where 20 swings ran
   A chain run with the carrier 3 dB down at ss_cold printed cycles = 19 on one side, with 90 % swing.
   Cause: the count skipped the window's last point, so a swing whose rise crossed 0.7 Vx less than a time
   step before the end of the run was dropped. Fix: the count includes the last point, with a test of a
   wave that ends just after such a crossing.

The chain at ss_cold with the carrier 3 dB down
   The first smaller sizing gave no whole rising edge at ss_cold with 0.64 V peak EMF (-3 dB), where the
   third release gave 99 % swing. out_p swung from 0 to 1.195 V on a Vx of 1.499 V (80 %), so no rise
   reached 80 % of Vx and the chain bench found no whole edge. ss_hot, tt and ff_cold gave 94.4 to 100.8 %
   swing. drv1 at 6 and 28 fingers gave 90.3 % swing at ss_cold, but it failed hard keying (above). The
   ranges work took this up (next entries). These runs were made with ``signoff sim`` at the four corners,
   with the chain deck's envelope set to 0.7071 in a scratch copy.

A weak carrier at ss_cold needs a drv1 that hard keying cannot afford
   The level testbench at ss_cold gave full function only down to 0.683 V peak EMF (-2.4 dB), against a
   goal of -6 dB. Cause: at -40 C on a 3.0 V battery each stage has 1.5 V, while Vtn + \|Vtp\| is about
   1.85 V, so drv1 idles far below threshold and only the carrier's own swing turns it on. At -6 dB that is
   about 0.39 V on the gate, which gave 0.64 V peak to peak on mid and 23 % output swing. drv1 at 9 and 36
   fingers with a 24 um Cc1 gave 85.4 % at -6 dB, but hard keying rose to 1.992 V at ss_cold with 3.6 V and
   2.156 V at ff_cold, because a larger drv1 takes more of the pass device's idle current and a hard start
   then sags Vx further. Without the larger Cc1, more drv1 did not help (8 and 32 fingers gave 54 %). An
   Rf1 of 12 kohm gave 1.955 V hard keying, and Cc2 at 30 um or Rf2 at 22 kohm gained under a point of
   swing each. Fix, in part: drv1 at 4 and 14 fingers, the best low end per mV of hard-keying peak among
   the sizings run (hard keying 1.939 V at ss_cold with 3.6 V), and drv2's pfet fingers at 5.0 um to centre
   the duty cycle again. -6 dB now works at tt, ss_hot and ff_cold, and ss_cold stays short of it (the
   operating range in the datasheet gives the figure). These runs were made with ``signoff sim`` on
   scratch copies of the project, with the sizes changed in the cells and the extraction.

A smaller Cc1 just missed 3 dB over the nominal carrier at ff_cold
   With the carrier 3 dB over nominal (1.27 V peak EMF), drv1 saw 2.014 V at ff_cold and 1.958 V at tt. Most
   of it came in the first 50 ns after the carrier started at once (1.904 V in the steady run at ff_cold):
   Rf1's current in the first half period moved the gates by about 0.11 V before the self-bias centred them.
   Cc1 at 12 um cut the gate swing by 6.4 % but still left 1.951 V at ff_cold, and ss_cold at -3 dB fell from
   80.5 to 76.1 % swing. A capacitor from each gate to vx did the same, because a linear divider costs a
   weak carrier the same share as a strong one. Fix: a clamp that conducts only on a large swing (next
   entry).

Three diodes in series clamped nothing
   A clamp of three diode-connected nfets in series each way between drv1's gates cut the gate swing by 9 %
   at +3 dB and -3 dB alike, and lvt devices changed the peak by only 9 mV (schematic runs). Cause: at
   +3 dB the gates are only about 2.0 V apart, 0.67 V a diode, which is too little for nfets whose body
   sits at vx, so only their capacitance acted. Fix: two diodes each way, 5/0.15 each, which bring ff_cold
   at +3 dB to 1.90 V on the final stages for about 2.5 % of a weak carrier's gate swing. Each diode sees
   at most about 1.0 V, half the voltage between the gates.

The first clamp drawing loaded one gate more than the other
   Drawn as one shared row, the clamp gave gate_p two end strips and the longer bus. Its swing came out
   0.7 % smaller, and at ss_cold with -3 dB out_p reached 77.6 % of Vx against 78.2 % on out_n. Fix: one
   island per diode string, each tied in met1 to the gate straps, so that both gates carry 6.02 fF to vx.

The chain's cycle count lost a swing that began before the window
   Near the low end at ss_cold the level testbench printed 19 cycles on a side whose 20 periods all
   swung fully. Cause: the count armed only if the output was below 0.3 Vx at the window's start, so a
   rising edge that straddled the start was not counted. Fix: the count looks back to the last time the
   output was below 0.3 Vx or above 0.7 Vx before the window, with a test of windows that open on every
   part of a slow wave.

Longer drv1 gates bought a weak carrier only with supply current
   drv1 on 0.18 um gates at 5 and 24 fingers, with a 22 um Cc1 and a 2.0 kohm Rf1, gave full function at
   ss_cold down to about 0.63 V peak EMF (-3.1 dB), but the supply current at tt rose by 59 uA to 4.63 mA,
   and 3 dB over the nominal carrier gave 2.001 V at ff_cold. drv1 at 6 and 24 fingers of 0.15 um gave
   1.958 V hard keying at ss_cold with 3.6 V, because it idled on about as much current as drv2. At 5 and
   30 fingers of 0.18 um the gate's rise (about 8 V/ns) pushed mid 22 mV above vdd1 through 175 um of
   gate-drain overlap, for 1.959 V, and a shorter Rf1 pulled mid back only at a loss of gain. drv2 at 7
   and 18 fingers left the swing at -3 dB unchanged and raised the duty cycle by 1.2 points, because Rf2
   biases gate2 at the mean of out. 18 drv1 pfet fingers lowered drv1's trip point and raised the +3 dB
   peak to 2.040 V at ff_cold. No fix was taken from these, because the rise of the supply current rules
   them out. The runs were made with ``signoff sim`` on scratch copies of the project, on the extracted
   core, at the stages before the gate clamp.
