* Eldstack enable: carrier running, en low, high, low; bias current arrives late after en rises
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice
.param t_on=100n t_late=100n t_off=5u

* supply, enable and a late bias current
* The chip's bias generator starts from en, so ibias lags en by t_late here. A bias that never arrives is
* the nobias testbench's case.
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ven en 0 pwl(0 0 {t_on} 0 {t_on+10n} {vdd} {t_off} {vdd} {t_off+10n} 0)
ibias vdd ibias pwl(0 0 {t_on+t_late} 0 {t_on+t_late+100n} 10u {t_off} 10u {t_off+10n} 0)

* carrier, circuit and switch load
venv env 0 1
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load
.save i(vsup) v(vdd) v(en) v(xdut.hdr)

.control
* power-down current at the operating point, en low and ibias off
op
let ioff = -i(vsup)
echo "off supply $&ioff"

tran 2p 5.6u 0 10p

* hdr goes into the table because Vx is judged only between the header closing and en falling.
let hdr = v(xdut.hdr)
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(vx) v(vdd) v(en) hdr
.endc
.include benches/peaks.spice
.end
