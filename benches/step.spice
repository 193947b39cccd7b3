* Eldstack step: carrier stopped, supply 3.0 to 3.6 V with a 1 us edge, and back
* The supply steps itself, so the corner's vdd sets only the switch load's rail.
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice

* stepped supply and bias
vsup vbat 0 pwl(0 3.0 1u 3.0 2u 3.6 15u 3.6 16u 3.0)
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ibias vdd ibias 10u
ven en vdd 0

* stopped carrier, circuit and switch load
venv env 0 0
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

.control
save v(vx)
tran 1n 28.5u 0 10n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vx)
.endc
.end
