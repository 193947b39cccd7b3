* Harness for the running benches: supply behind 1 ohm, bias, carrier, eldstack and switch load
* The deck drives env, the carrier's envelope.
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice

* supply and bias
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p
ibias vdd ibias 10u
ven en 0 {vdd}

* pass-device ammeter
vpass vdd vdd_pass 0

* carrier, circuit and switch load
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load
