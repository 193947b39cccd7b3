* Eldstack forced step: carrier stopped, a bench current into vx, supply 3.0 to 3.6 V with a 1 us edge, and back
* The bench current is the APR's own output at 3.0 V plus {excess}, so the APR starts the run sinking
* {excess} and crosses to sourcing as the higher supply raises the idle imbalance of the stages.
.include benches/load.spice
.include benches/carrier.spice
.csparam excess = {excess}

* stepped supply and bias
vsup vbat 0 pwl(0 3.0 1u 3.0 2u 3.6 15u 3.6 16u 3.0)
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ibias vdd ibias 10u
ven en vdd 0

* stopped carrier, blocks and switch load
* vsink takes the current of apr's own sink on vx.
venv env 0 0
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd_pass 0 vx gate hdr core
xapr vdd 0 vx vref ibias en gate hdr vx_sink apr
vsink vx vx_sink 0
xsetpoint vdd 0 en vref setpoint
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load
iforce 0 vx dc 0

.control
op
let delivered = i(vpass) - i(vsink)
let forced = delivered + excess
echo "APR output at 3.0 V $&delivered A, forced into vx $&forced A"
alter @iforce[dc] = forced

save v(vx) i(vpass) i(vsink)
tran 1n 28.5u 0 10n
let ipass = i(vpass)
let isink = i(vsink)
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vx) ipass isink
.endc
.end
