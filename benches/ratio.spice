* Eldstack ratio: the stack against a reference of identical stages on an ideal vdd/2 rail, carrier running
.include benches/harness.spice
venv env 0 1

* reference core
* A second core with its own supply, carrier and load, so vsup carries only the circuit under test.
* Its vx is held at vdd/2 by an ideal source, the pass gate sits at its vdd (off) and hdr at vss
* (header on, vdd1 clamp off), so each stage runs on its own half of the supply as on a parallel rail.
vsup_ref ref_vdd 0 {vdd}
vvx_ref ref_vx 0 {vdd/2}
xcarrier_ref ref_in_p ref_in_n env carrier
xref ref_in_p ref_in_n ref_out_p ref_out_n ref_vdd ref_vdd 0 ref_vx ref_vdd 0 core
vhalf_ref ref_half 0 {vdd/2}
xload_ref ref_out_p ref_out_n ref_half 0 load

.control
save i(vsup) i(vsup_ref) i(vvx_ref)
tran 2p 1u 0 10p
set wr_singlescale
set wr_vecnames
wrdata ratio.dat i(vsup) i(vsup_ref) i(vvx_ref)
.endc
.end
