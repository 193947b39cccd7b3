* drv1, first driver stage between vdd1 and vx
.subckt drv1 in_p in_n mid_p mid_n vdd1 vx

* input coupling
* 22x22 um (0.98 pF) leaves about 85 % of the carrier EMF on the gates
xcc1_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc1_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* self-bias
* 19.9 kohm against Cc1 plus the gate gives about 23 ns
xrf1_p mid_p gate_p vx sky130_fd_pr__res_high_po w=0.35 l=19
xrf1_n mid_n gate_n vx sky130_fd_pr__res_high_po w=0.35 l=19

* inverter driven from in_p
* The nfet sits in the deep n-well, so its body goes to vx.
* 10 fingers, half of drv2 (drv2's larger input keeps I1 near 0.47 of I2)
xmn1_p mid_p gate_p vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 1.7 shared with drv2. The skews of the two stages then cancel at the
* output, because drv2 inverts, and out stays within 50 +/- 1.5 % duty.
xmp1_p mid_p gate_p vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from in_n
xmn1_n mid_n gate_n vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_n mid_n gate_n vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire-load estimates, mid nets to drv2
* Returned to vx since the cell has no vss pin. The charge through drv1 is
* the same as with a return to vss.
cwire_mid_p mid_p vx 10f
cwire_mid_n mid_n vx 10f

.ends drv1
