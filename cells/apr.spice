* apr, auxiliary power regulator: OTA, enable, compensation and header driver
.subckt apr vdd vss sense vref ibias en gate hdr vx

* bias
* 20/2 diode takes the 10 uA from ibias, every nfet mirror below is a copy of it
xbias ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two units give the 20 uA tail, saturated with 0.33 V across it at ss_cold (Vdsat 0.1 V)
xtail tail_sw ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* en low opens the tail, a few mV drop when on
xtail_en tail en tail_sw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* sense goes to the diode side, so gate rises with vx and the loop through the pass pfet is negative.
* 30/5 each: 150 um2 holds the offset near 0.25 % (3 sigma) of vdd/2, and gm/ID of about 10 leaves the tail node at 0.33 V at ss_cold
xin_sense mirror sense tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xin_ref gate vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* mirror load
* 8/5 in strong inversion: small share of the offset, and its pole stays far above the crossover
xmirror_d mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_o gate mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate pull-up
* Weak on purpose. At en low the header must open before the pass device lets go, or vx falls
* under drv1 while vdd1 still holds the supply (2.2 V across drv1 at ff_cold with a 2/0.5 pull-up).
* The gate then reaches vdd a few us after en falls, while the stack runs down.
xgate_off gate en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate leaker
* Holds the pass device off with en high and no bias current, when the OTA carries none and leakage alone
* would set the gate. Its gate is on vref (vdd/2 with en high), so 0.42/20 passes 0.08 to 0.3 uA in saturation,
* over a thousand times the OTA's leakage at 85 C, and costs no loop gain. At en low vref is at vdd and the
* leaker is off, so it never hastens the gate.
xgate_leak gate vref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* compensation
* Dominant pole at the gate, with the capacitor returned to sense (vx) around the pass device.
* A keyed carrier moves the stack current by 2 to 3 mA within a few ns, far faster than the OTA slews,
* so the gate follows vx through this capacitor alone. It has no series resistor for a zero, because
* 3.6 kohm left the gate 2 to 3 ns behind vx on a hard key, and the margin stays above 100 degrees without it.
xccomp gate sense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

* header driver
* hdr starts at vdd and ramps down at 3 uA into 3.6 pF plus the header gate.
* The ramp needs ibias and vx above about 1 V, so the header waits for the APR on power-up and for a late ibias.
* 6/2 copy of the bias diode gives 3 uA, so hdr crosses vdd/2 about 3.8 us after en at tt
xtimer timer ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* series switch on sense, wide so that it passes 3 uA with vx at vdd/2 (ss_cold)
xtimer_vx timer_vx sense timer vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtimer_en hdr en timer_vx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Returned to vdd, so hdr rides up with a supply ramp and the header stays open while en is tied to vdd.
xctimer hdr vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* en low opens the header at once (hdr at 90 % of vdd within 50 ns)
xhdr_off hdr en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hdr leaker
* Holds the header open with en high and no bias current, when the timer carries none. The same 0.42/20 on
* vref gives 0.08 to 0.3 uA, a tenth of the timer current at most, so the ramp slows by 0.3 us at most.
xhdr_leak hdr vref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass-current floor
* While the carrier ramps in at ss_cold, drv1 draws up to 0.16 mA more than drv2. With nothing to sink
* it the pass gate parked past threshold, Vx rose, and it fell 28 % when drv2 started. A 4-finger replica
* of the pass device (1/32) is compared here with a 4 uA copy of ibias, so the pass device keeps a floor
* of about 0.13 mA. Only the replica's shortfall below the copy is mirrored, 96 times, into a sink on vx,
* so the sink is off while the pass current is above the floor, and a running stack pays only the 4 uA.
xrep rep gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfloor floor ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* en low cuts the copy, so the sink cannot pull vx down under drv1 while the header opens
xfloor_en rep en floor vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shortfall mirrors
* Small, short devices keep the poles of this path far above the 20 to 35 MHz where the pass device and
* Cbyp cross over at ss_cold idle. A gain of three over the pass device leaves 65 degrees there, where
* six (0.6 mA) left 28.
xshort rep rep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_copy sink_gate rep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.38 mA at most, 2.4 times the largest excess
xsink vx sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire-load estimates, nets to core and to vx
cwire_gate gate vss 30f
cwire_hdr hdr vss 30f
cwire_sense sense vss 20f
cwire_vx vx vss 20f

.ends apr
