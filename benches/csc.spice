* Eldstack csc: free stack point of core alone, pass device off, header on, carrier running
.include benches/load.spice
.include benches/carrier.spice

* supply
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p

* carrier, core with pass gate at vdd and header gate at vss, switch load
venv env 0 1
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd 0 vx vdd 0 core
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

.control
save v(vx) v(vdd)
tran 2p 400n 0 5p
set wr_singlescale
set wr_vecnames
wrdata csc.dat v(vx) v(vdd)
.endc
.end
