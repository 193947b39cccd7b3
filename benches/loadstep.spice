* Eldstack load step: carrier running, {iload} drawn out of vx with 1 ns edges, on at t_on and off at t_off
* The carrier starts at once from the idle point and Vx has settled by about 1 us, which sets t_on.
.include benches/harness.spice
.param iload=300u t_on=1u t_off=2u
venv env 0 1
iload vx 0 pwl(0 0 {t_on} 0 {t_on+1n} {iload} {t_off} {iload} {t_off+1n} 0)

.control
save v(vx) v(vdd)
tran 2p 3u 0 10p
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vx) v(vdd)
.endc
.end
