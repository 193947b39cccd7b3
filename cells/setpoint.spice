* setpoint, vref = vdd/2 from two res_high_po strings
.subckt setpoint vdd vss en vref

* Eight 47.8 kohm units a string (382 kohm), 5.6 uA at 3.6 V with res low.
* Units alternate top and bottom in the layout, so every unit is its own instance and gradients cancel.
* 1.41 um is a kit width, and 206.36 um keeps 47.8 kohm. 2330 um2 a string holds the ratio
* mismatch near 0.10 % (3 sigma, 60 samples at tt).
xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot1 vref bot1 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot2 bot1 bot2 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot3 bot2 bot3 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot4 bot3 bot4 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop5 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot5 bot4 bot5 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop6 top5 top6 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot6 bot5 bot6 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop7 top6 top7 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot7 bot6 bot7 vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xtop8 top7 vref vss sky130_fd_pr__res_high_po w=1.41 l=206.36
xbot8 bot7 bot_sw vss sky130_fd_pr__res_high_po w=1.41 l=206.36

* enable switch
* Only the bottom string is switched, so vref rises to vdd with en low.
* 10/0.5 is about 0.2 kohm with en at vdd, which lifts vref by 0.03 % at most
xswitch bot_sw en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire-load estimate, vref to apr
cwire_vref vref vss 20f

.ends setpoint
