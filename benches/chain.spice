* Eldstack chain: whole circuit, carrier started at once from the idle operating point
.include benches/harness.spice
venv env 0 1

.control
save v(out_p) v(out_n) v(vx) v(vdd) i(vsup) i(vpass)
tran 2p 0.8u 0 10p
let ipass = i(vpass)
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(out_p) v(out_n) v(vx) v(vdd) i(vsup) ipass
.endc
.end
