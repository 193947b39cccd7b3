* core: the stacked driver stages with header, vdd1 clamp, pass device and bypass
.include cells/drv1.spice
.include cells/drv2.spice

.subckt core in_p in_n out_p out_n vdd vdd_pass vss vx gate hdr

* driver stack
* The stage gates are nets of core, so the testbenches can probe them in a flat extraction.
xdrv1 in_p in_n gate1_p gate1_n mid_p mid_n vdd1 vx drv1
xdrv2 mid_p mid_n gate2_p gate2_n out_p out_n vx vss drv2

* header
* 1000 um drops about 20 mV at 3 mA of I1, ss_cold 3.0 V
xheader vdd1 hdr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=100 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vdd1 decoupling, 12.6 pF
xcdec1 vdd1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

* vdd1 clamp
* Holds vdd1 at vx while the header is open, so drv1's p-well (vx) never forward-biases
* its deep n-well (vdd1) when the APR raises vx first. It lets go as hdr falls.
* Its body is a p-well tub of its own at vx, in a deep n-well tied to vdd, because with its body at vss
* the threshold rose past 1 V while the OTA starts at about 2.3 V of supply, and vdd1 fell 0.4 V behind vx.
xclamp vdd1 hdr vx vx sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pass device
* 1280 um, four times what the current alone needs. The compensation capacitor ties the gate to vx, so
* for the first few hundred ns of a hard key the pass device acts as a diode on vx, and Vx moves by the
* change of its source-gate voltage. The width keeps that move small at both ends of the current range.
* Its source has a port of its own, so a testbench can take its current through an ammeter. Body on vdd.
xpass vx gate vdd_pass vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=128 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bypass
* 30.6 pF fills the capacitor array under the wider pass row. With 23.4 pF the wider pass device lifted vx
* 0.25 V ahead of vdd1 at power-up (ss_cold), and 0.19 V now. The running Vx pole (about 25 MHz or more)
* stays far above the OTA loop's 0.8 to 1.4 MHz crossover.
xcbyp vx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17

.ends core
