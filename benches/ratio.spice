* Eldstack ratio: the stack against the parallel-rail reference, carrier running
* The reference hangs the same drv1, drv2 and load cells on an ideal vdd/2 rail.
.include benches/harness.spice

* reference stages
* Included here because an extracted core brings no drv1 or drv2. While core is a schematic, ngspice
* keeps the first of the two equal definitions and warns of the second.
.include cells/drv1.spice
.include cells/drv2.spice
venv env 0 1

* parallel-rail reference
vrail rail 0 {vdd/2}
xcarrier_ref ref_in_p ref_in_n env carrier
xref1 ref_in_p ref_in_n ref_gate1_p ref_gate1_n ref_mid_p ref_mid_n rail 0 drv1
xref2 ref_mid_p ref_mid_n ref_gate2_p ref_gate2_n ref_out_p ref_out_n rail 0 drv2
xload_ref ref_out_p ref_out_n vhalf 0 load

* wire-load estimates of the stages as designed
cwire_ref_mid_p ref_mid_p 0 10f
cwire_ref_mid_n ref_mid_n 0 10f
cwire_ref_out_p ref_out_p 0 20f
cwire_ref_out_n ref_out_n 0 20f

.control
save i(vsup) i(vrail) v(vx)
tran 2p 1u 0 5p
set wr_singlescale
set wr_vecnames
wrdata ratio.dat i(vsup) i(vrail) v(vx)
.endc
.end
