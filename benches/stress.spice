* Eldstack stress: carrier keyed on and off with 1 us envelope ramps, peak device voltage and Vx over the whole run
.include benches/harness.spice
venv env 0 pwl(0 0 100n 0 1.1u 1 1.6u 1 2.6u 0)

.control
save v(vx) v(vdd) i(vpass)
tran 2p 2.9u 0 10p
let ipass = i(vpass)
set wr_singlescale
set wr_vecnames
wrdata stress.dat v(vx) v(vdd) ipass
.endc
.include benches/peaks.spice
.end
