* Eldstack model bench: APR pass current and quiescent currents against a held vx, carrier stopped
.include @header@
.include @netlist@
.include @root@/benches/load.spice
.include @root@/benches/carrier.spice
.csparam low = {vdd/2 - 30m}
.csparam high = {vdd/2 + 30m}

* supply, bias and ammeters
vsup vdd 0 {vdd}
vpass vdd vdd_pass 0
vapr vdd vdd_apr 0
vsetpoint vdd vdd_setpoint 0
vbias vdd vdd_bias 0
ibias vdd_bias ibias 10u
ven en 0 {vdd}

* held vx, swept, and ammeters into apr's sense and vx pins
vvx vx 0 {vdd/2}
vsense vx vx_sense 0
vsink vx vx_sink 0

* stopped carrier, the blocks wired as in the eldstack cell, switch load
venv env 0 0
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd_pass 0 vx gate hdr core
xapr vdd_apr 0 vx_sense vref ibias en gate hdr vx_sink apr
xsetpoint vdd_setpoint 0 en vref setpoint
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vpass) i(vapr) i(vsetpoint) i(vbias) i(vsense) i(vsink)
dc vvx $&low $&high 20u
let ipass = i(vpass)
let iapr = i(vapr)
let isetpoint = i(vsetpoint)
let bias = i(vbias)
let isense = i(vsense)
let isink = i(vsink)
wrdata apr.dat ipass iapr isetpoint bias isense isink
.endc
.end
