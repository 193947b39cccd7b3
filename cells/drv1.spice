* drv1, first driver stage between vdd1 and vx
.subckt drv1 in_p in_n gate_p gate_n mid_p mid_n vdd1 vx

* input coupling
* 22x22 um (0.98 pF) leaves about 85 % of the carrier EMF on the gates.
* Top plate on the gate, so the bottom plate's substrate capacitance hangs on the 50 ohm side.
xcc1_p gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc1_n gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* self-bias
* 19.9 kohm against Cc1 plus the gate gives about 23 ns
xrf1_p mid_p gate_p vx sky130_fd_pr__res_high_po w=0.35 l=19
xrf1_n mid_n gate_n vx sky130_fd_pr__res_high_po w=0.35 l=19

* inverter driven from in_p
* The nfet sits in the deep n-well, so its body goes to vx.
* 28 fingers in all, half of drv2 (drv2's larger input keeps I1 near 0.45 of I2)
xmn1_p mid_p gate_p vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 3, above drv2's 2.5. The mid node's skew then cancels most of drv2's
* at the output, because drv2 inverts, and out stays within 50 +/- 2 % duty.
xmp1_p mid_p gate_p vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from in_n
xmn1_n mid_n gate_n vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_n mid_n gate_n vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends drv1
