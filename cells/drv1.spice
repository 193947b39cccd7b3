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
* 4 fingers for a weak carrier at ss_cold, where both devices idle below threshold and only the carrier
* turns them on. A larger drv1 takes more of the pass device's idle current and deepens the Vx sag of a
* hard start (ss_cold 3.6 V: 1.918 V with 3/12, 1.939 V with 4/14; 6/28 failed at 1.968 V).
xmn1_p mid_p gate_p vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 3.5. A high drv1 ratio narrows the duty cycle's spread over the corners at no cost in supply current.
xmp1_p mid_p gate_p vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58

* inverter driven from in_n
xmn1_n mid_n gate_n vx vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp1_n mid_n gate_n vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=14 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate clamp
* Two diode-connected nfets in series each way between the gates. On a hard start a strong carrier swings
* the gates past their running range for a few ns, until the self-bias centres them, and the clamp takes
* those peaks off: 1.90 V instead of 1.97 V at ff_cold with the carrier 3 dB over nominal. It costs a weak
* carrier about 2.5 % of its gate swing.
xclamp_p1 gate_p gate_p clamp_p vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.75 as=0.875 pd=10.7 ps=5.35
xclamp_p2 clamp_p clamp_p gate_n vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.875 as=1.75 pd=5.35 ps=10.7
xclamp_n1 gate_n gate_n clamp_n vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.75 as=0.875 pd=10.7 ps=5.35
xclamp_n2 clamp_n clamp_n gate_p vx sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.875 as=1.75 pd=5.35 ps=10.7
.ends drv1
