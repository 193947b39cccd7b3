* Eldstack chain: whole circuit, carrier started at once from the idle operating point
.include benches/harness.spice
venv env 0 1

.control
save v(out_p) v(out_n) v(vx) v(vdd) i(vsup) @m.xdut.xcore.xpass.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 2p 1u 0 5p
let ipass = @m.xdut.xcore.xpass.msky130_fd_pr__pfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(out_p) v(out_n) v(vx) v(vdd) i(vsup) ipass
.endc
.end
