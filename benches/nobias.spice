* Eldstack nobias: en high with no bias current, carrier running from the operating point
.include cells/eldstack.spice
.include benches/load.spice
.include benches/carrier.spice

* supply and enable, bias source at zero
* With no ibias the timer, the OTA and its mirror carry no current, so the leakers alone must
* hold the header open and the pass device off.
vsup vbat 0 {vdd}
rsup vbat vdd 1
cdec vdd 0 200p
vpass vdd vdd_pass 0
ven en 0 {vdd}
ibias vdd ibias 0

* carrier, circuit and switch load
venv env 0 1
xcarrier in_p in_n env carrier
xdut in_p in_n out_p out_n vdd vdd_pass 0 vx ibias en eldstack
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load
.save v(xdut.hdr) v(xdut.gate)

.control
* state without bias at the operating point
op
let hdr = v(xdut.hdr)
let gate = v(xdut.gate)
let vx = v(vx)
echo "state hdr $&hdr"
echo "state gate $&gate"
echo "state vx $&vx"

* about 100 carrier periods
tran 2p 53n 0 5p
.endc
.include benches/peaks.spice
.end
