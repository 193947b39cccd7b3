* drv2, second driver stage between vx and vss
.subckt drv2 mid_p mid_n gate_p gate_n out_p out_n vx vss

* input coupling
* 26x26 um (1.38 pF), about 9 times the 0.15 pF input. The larger share of the mid swing on the gates
* speeds the out edges at ss_cold, where the gate overdrive is smallest.
* Top plate on the gate, bottom plate on the mid node that drv1 drives.
xcc2_p gate_p mid_p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcc2_n gate_n mid_n sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* self-bias
* 11 kohm, about 9 ns against Cc2 and the gate. The bias must follow a fading carrier. The first sizing
* toggled between switching and idle at ss_cold 3.6 V with an 18 ns constant, so we stay at half of that.
xrf2_p out_p gate_p vss sky130_fd_pr__res_high_po w=0.35 l=9.33
xrf2_n out_n gate_n vss sky130_fd_pr__res_high_po w=0.35 l=9.33

* inverter driven from mid_p
* Each finger costs about 20 uA of supply current at tt (drain, overlap and wiring). 7 and 17 left 86 %
* swing and 164 ps rise at ss_cold.
xmn2_p out_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 2.1 centres the duty cycle behind the 4/14 drv1. A whole finger moves it by about 0.3 points,
* and 0.1 um on all 17 by about 0.1.
xmp2_p out_p gate_p vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from mid_n
xmn2_n out_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2_n out_n gate_n vx vx sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends drv2
