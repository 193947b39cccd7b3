* drv2, second driver stage between vx and vss
.subckt drv2 mid_p mid_n gate_p gate_n out_p out_n vx vss

* input coupling
* 18.5x18.5 um (0.70 pF), about 5 times the 0.14 pF input, keeps most of the mid swing on the gates.
* Top plate on the gate, bottom plate on the mid node that drv1 drives.
xcc2_p gate_p mid_p sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcc2_n gate_n mid_n sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* self-bias
* 11 kohm, about 9 ns against Cc2 and the gate. The bias must follow a fading carrier. The first sizing
* toggled between switching and idle at ss_cold 3.6 V with an 18 ns constant, so we stay at half of that.
xrf2_p out_p gate_p vss sky130_fd_pr__res_high_po w=0.35 l=9.33
xrf2_n out_n gate_n vss sky130_fd_pr__res_high_po w=0.35 l=9.33

* inverter driven from mid_p
* 24 fingers in all, and each one costs about 30 uA of supply current at tt (drain, overlap and wiring).
* 24 still leave 86 % swing at ss_cold, where the pfet is weakest, and 20 gave no whole rising edge there.
xmn2_p out_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 2.4 brings the out rise (20 to 80 %) within 1.4 times the fall at tt and 1.7 times at ss_cold.
* A larger ratio pushed the duty cycle above 53 % at ss_hot.
xmp2_p out_p gate_p vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from mid_n
xmn2_n out_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_n out_n gate_n vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends drv2
