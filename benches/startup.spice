* Eldstack startup: carrier stopped, supply and bias ramped from 0 in 10 us, en tied to vdd
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice

* ramped supply and bias
vsup vbat 0 pwl(0 0 10u {vdd})
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ibias vdd ibias pwl(0 0 10u 10u)
ven en vdd 0

* stopped carrier, circuit and switch load
venv env 0 0
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load
.save v(vdd)

.control
tran 1n 16u 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vx) v(vdd)
.endc
.include benches/peaks.spice
.end
