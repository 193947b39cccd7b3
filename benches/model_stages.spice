* Eldstack model bench: both stages on a held vx = vdd/2, carrier running, at 3.0, 3.3 and 3.6 V
.include @header@
.include @netlist@
.include @root@/benches/load.spice
.include @root@/benches/carrier.spice

* supply and held vx
* gate at vdd keeps the pass device off, and hdr at vss turns the header on and the clamp off.
vsup vdd 0 {vdd}
vvx vx 0 {vdd/2}

* running carrier, core and switch load
venv env 0 1
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd 0 vx vdd 0 core
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

.save v(in_p) v(in_n) v(xcore.mid_p) v(xcore.mid_n) v(out_p) v(out_n) i(vsup) i(vvx)

* The stage currents settle within about 20 ns of the carrier's start, so 100 ns leaves
* the last two 20-period windows well clear of it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam vdd = 3.0
reset
tran 2p 100n 0 5p
wrdata stages_3v0.dat v(in_p) v(in_n) v(xcore.mid_p) v(xcore.mid_n) v(out_p) v(out_n) i(vsup) i(vvx)

alterparam vdd = 3.3
reset
tran 2p 100n 0 5p
wrdata stages_3v3.dat v(in_p) v(in_n) v(xcore.mid_p) v(xcore.mid_n) v(out_p) v(out_n) i(vsup) i(vvx)

alterparam vdd = 3.6
reset
tran 2p 100n 0 5p
wrdata stages_3v6.dat v(in_p) v(in_n) v(xcore.mid_p) v(xcore.mid_n) v(out_p) v(out_n) i(vsup) i(vvx)
.endc
.end
