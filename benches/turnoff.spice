* Eldstack turnoff: carrier stopped, en and ibias fall together, peak device voltage over the whole run
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice
.param t_off=1u

* supply, enable and bias
* The chip's bias generator turns ibias off with en, so both fall at t_off.
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ven en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+10n} 0)
ibias vdd ibias pwl(0 10u {t_off} 10u {t_off+10n} 0)

* stopped carrier, circuit and switch load
venv env 0 0
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

* The weak gate pull-up lets the pass device go over about 5 us, so the run ends 11 us after en falls,
* with vx and vdd1 joined by the clamp and running down on the stack's leakage.
.control
tran 1n 12u 0 1n
.endc
.include benches/peaks.spice
.end
