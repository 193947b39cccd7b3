* drv2, second driver stage between vx and vss
.subckt drv2 mid_p mid_n gate_p gate_n out_p out_n vx vss

* input coupling
* 28x28 um (1.58 pF), about 5 times the 0.33 pF input, keeps 83 % of the mid swing on the gates.
* Top plate on the gate, bottom plate on the mid node that drv1 drives.
xcc2_p gate_p mid_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc2_n gate_n mid_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* self-bias
* 2.33 kohm at the kit's 0.69 um width, about 4.5 ns against Cc2 and the gate.
* The bias must follow fast as the carrier fades. With 9.3 kohm (18 ns) the stack toggled between
* switching and idle every 20 ns at ss_cold 3.6 V, and vx rose up to 2.1 V when the outputs stopped.
xrf2_p out_p gate_p vss sky130_fd_pr__res_high_po w=0.69 l=3.84
xrf2_n out_n gate_n vss sky130_fd_pr__res_high_po w=0.69 l=3.84

* inverter driven from mid_p
* 56 fingers in all drive the 0.5 pF switch gate with full swing at ss_hot 3.0 V
xmn2_p out_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 2.5 brings the out rise (20 to 80 %) within 1.4 times the fall at tt and 2 times at ss_cold.
* A larger ratio pushed the duty cycle toward 53 % at ss_hot.
xmp2_p out_p gate_p vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from mid_n
xmn2_n out_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_n out_n gate_n vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends drv2
