* Eldstack carrier level: the chain's run at a carrier EMF of {emf}, with the device peaks of the whole run
* The carrier starts at once from the idle operating point, so the peaks include a hard start at that level.
.include benches/harness.spice
venv env 0 1

.control
save v(out_p) v(out_n) v(vx) v(vdd) i(vsup)
tran 2p 0.8u 0 10p
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(out_p) v(out_n) v(vx) v(vdd) i(vsup)
.endc
.include benches/peaks.spice
.end
