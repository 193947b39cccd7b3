* Eldstack loop: APR loop gain by Tian's method, carrier stopped
* A zero-volt source between vx and sense and a zero-ampere source into vx leave the operating point as it is.
.include benches/load.spice
.include benches/carrier.spice

* supply and bias
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ibias vdd ibias 10u
ven en 0 {vdd}

* stopped carrier, blocks and switch load
venv env 0 0
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd_pass 0 vx gate hdr core
xapr vdd 0 sense vref ibias en gate hdr vx apr
xsetpoint vdd 0 en vref setpoint
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

* loop probe
vprobe sense vx dc 0 ac 1
iprobe 0 vx dc 0 ac 0

.control
* voltage injection, then current injection
ac dec 40 100 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100 1g

* Middlebrook's combination of the two return ratios
let tv = -ac1.v(vx) / ac1.v(sense)
let ti = (1 + ac2.i(vprobe)) / (-ac2.i(vprobe))
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tre = real(tloop)
let tim = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tre tim
.endc
.end
