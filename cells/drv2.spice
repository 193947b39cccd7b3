* drv2, second driver stage between vx and vss
.subckt drv2 mid_p mid_n out_p out_n vx vss

* input coupling
* 28x28 um (1.58 pF), about 5 times the 0.33 pF input, keeps 83 % of the mid swing on the gates
xcc2_p mid_p gate_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc2_n mid_n gate_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* self-bias
* drv1 resistor at twice the width, 9.3 kohm, about 18 ns against Cc2
xrf2_p out_p gate_p vss sky130_fd_pr__res_high_po w=0.7 l=19
xrf2_n out_n gate_n vss sky130_fd_pr__res_high_po w=0.7 l=19

* inverter driven from mid_p
* 20 fingers, 10-90 % out edges within 110 ps at ss_hot 3.0 V
xmn2_p out_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 1.7, as in drv1
xmp2_p out_p gate_p vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=34 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from mid_n
xmn2_n out_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_n out_n gate_n vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=34 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire-load estimates, out nets to the switch gates
cwire_out_p out_p vss 20f
cwire_out_n out_n vss 20f

.ends drv2
