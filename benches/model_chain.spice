* Eldstack model bench: whole circuit, carrier started at once, 1 us as in the chain bench
.include @header@
.include @netlist@
.include @root@/benches/harness.spice
venv env 0 1

.control
set num_threads=1
save v(vx) v(vdd) i(vsup) i(vpass)
tran 2p 1u 0 5p
let ipass = i(vpass)
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(vx) v(vdd) i(vsup) ipass
.endc
.end
