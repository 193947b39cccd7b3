* load, switch pair of the power stage
.subckt load out_p out_n vhalf vss

* 88 x 5 um gives 0.50 pF of gate charge per volt: gate ramped 0 to 1.65 V
* with the drain held at 1.65 V, gate current integrated (tt 27 C, 0.497 pF at
* ss_hot, 0.506 pF at ff_cold).
xsw_p drain_p out_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=88 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsw_n drain_n out_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=88 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain network
rdrain_p vhalf drain_p 10
rdrain_n vhalf drain_n 10

.ends load
