* Eldstack forced loop: APR loop gain by Tian's method with a bench current into vx, carrier stopped
* The bench current is the idle imbalance I2 - I1 that the APR delivers at the operating point, plus
* {excess}, so the APR must sink {excess}. With excess at 0 it sits at the hand-over, where the pass
* device and the sink carry about the same current.
.include benches/load.spice
.include benches/carrier.spice
.csparam excess = {excess}

* supply and bias
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ibias vdd ibias 10u
ven en 0 {vdd}

* stopped carrier, blocks and switch load
* vsink takes the current of apr's own sink on vx.
venv env 0 0
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd_pass 0 vx gate hdr core
xapr vdd 0 sense vref ibias en gate hdr vx_sink apr
vsink vx vx_sink 0
xsetpoint vdd 0 en vref setpoint
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

* forced current and loop probe
iforce 0 vx dc 0
vprobe sense vx dc 0 ac 1
iprobe 0 vx dc 0 ac 0

.control
* the APR's own output at the operating point, then the forced one
op
let delivered = i(vpass) - i(vsink)
let forced = delivered + excess
echo "idle APR output $&delivered A, forced into vx $&forced A"
alter @iforce[dc] = forced
op
let passing = i(vpass)
let sinking = i(vsink)
echo "forced APR: pass $&passing A, sink $&sinking A"

* voltage injection, then current injection
* The operating points above took plot names of their own, so each ratio is formed in its plot.
ac dec 40 100 1g
let tv = -v(vx) / v(sense)
set voltage_plot = $curplot
echo "voltage injection in plot $voltage_plot"
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 100 1g
let ti = (1 + i(vprobe)) / (-i(vprobe))

* Middlebrook's combination of the two return ratios
let tv = {$voltage_plot}.tv
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tre = real(tloop)
let tim = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tre tim
.endc
.end
