* Eldstack surge: carrier running, supply 3.0 V to {v_high} with a 1 us edge and back, peak device voltage over the whole run
* The supply steps itself, so the corner's vdd sets only the switch load's rail. v_high is the top of the
* specified battery range, and a range run raises it to find the absolute maximum.
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice
.param t_up=1u t_down=2.5u v_high=3.6

* stepped supply and bias
* The carrier starts at once from the idle point, and vx needs about 1 us to recover before the first edge.
* After each edge it settles within about 0.5 us, which sets the hold at 3.6 V and the end of the run.
vsup vbat 0 pwl(0 3.0 {t_up} 3.0 {t_up+1u} {v_high} {t_down} {v_high} {t_down+1u} 3.0)
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ibias vdd ibias 10u
ven en vdd 0

* running carrier, circuit and switch load
venv env 0 1
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

.control
tran 2p 4u 0 10p
set wr_singlescale
set wr_vecnames
wrdata surge.dat v(vx)
.endc
.include benches/peaks.spice
.end
