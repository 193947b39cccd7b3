* drv1, first driver stage between vdd1 and vx
.subckt drv1 in_p in_n gate_p gate_n mid_p mid_n vdd1 vx

* input coupling
* 14x14 um (0.40 pF), about 5 times the 85 fF gate, so the carrier keeps most of its EMF on the gates.
* Top plate on the gate, so the bottom plate's substrate capacitance hangs on the 50 ohm side.
xcc1_p gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcc1_n gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* self-bias
* 3.0 kohm, short on purpose. Its current runs through drv1 only, so it costs no supply current,
* and it keeps the free stack point of the csc row above 28 %.
xrf1_p mid_p gate_p vx sky130_fd_pr__res_high_po w=0.69 l=5.31
xrf1_n mid_n gate_n vx sky130_fd_pr__res_high_po w=0.69 l=5.31

* inverter driven from in_p
* The nfet sits in the deep n-well, so its body goes to vx.
* Kept small for hard keying. Idling at its trip point, a drv1 of 6 and 28 fingers drew more than drv2,
* so the pass device idled at its floor and Vx sagged 167 mV on a hard start (1.955 V at ff_cold).
xmn1_p mid_p gate_p vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 4. A higher drv1 ratio narrowed the duty cycle's spread over the corners in the sizing runs,
* at no cost in supply current.
xmp1_p mid_p gate_p vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from in_n
xmn1_n mid_n gate_n vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_n mid_n gate_n vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends drv1
