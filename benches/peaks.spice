* Peak device voltages of drv1 and drv2 over the whole run, and the drv1 well bias
* Included after a deck's own control block, whose run it reads.
.save v(out_n) v(out_p) v(vx) v(xdut.xcore.mid_n) v(xdut.xcore.mid_p) v(xdut.xcore.vdd1) v(xdut.xcore.gate1_n) v(xdut.xcore.gate1_p) v(xdut.xcore.gate2_n) v(xdut.xcore.gate2_p)
.control
* drv1.p
let peak = vecmax(abs(v(xdut.xcore.gate1_p) - v(vx)))
echo "peak drv1.p.gs $&peak"
let peak = vecmax(abs(v(xdut.xcore.mid_p) - v(vx)))
echo "peak drv1.p.ds $&peak"
let peak = vecmax(abs(v(xdut.xcore.gate1_p) - v(xdut.xcore.mid_p)))
echo "peak drv1.p.gd $&peak"
let peak = vecmax(abs(v(xdut.xcore.vdd1) - v(xdut.xcore.gate1_p)))
echo "peak drv1.p.sg $&peak"
let peak = vecmax(abs(v(xdut.xcore.vdd1) - v(xdut.xcore.mid_p)))
echo "peak drv1.p.sd $&peak"
* drv1.n
let peak = vecmax(abs(v(xdut.xcore.gate1_n) - v(vx)))
echo "peak drv1.n.gs $&peak"
let peak = vecmax(abs(v(xdut.xcore.mid_n) - v(vx)))
echo "peak drv1.n.ds $&peak"
let peak = vecmax(abs(v(xdut.xcore.gate1_n) - v(xdut.xcore.mid_n)))
echo "peak drv1.n.gd $&peak"
let peak = vecmax(abs(v(xdut.xcore.vdd1) - v(xdut.xcore.gate1_n)))
echo "peak drv1.n.sg $&peak"
let peak = vecmax(abs(v(xdut.xcore.vdd1) - v(xdut.xcore.mid_n)))
echo "peak drv1.n.sd $&peak"
* drv2.p
let peak = vecmax(abs(v(xdut.xcore.gate2_p) - 0))
echo "peak drv2.p.gs $&peak"
let peak = vecmax(abs(v(out_p) - 0))
echo "peak drv2.p.ds $&peak"
let peak = vecmax(abs(v(xdut.xcore.gate2_p) - v(out_p)))
echo "peak drv2.p.gd $&peak"
let peak = vecmax(abs(v(vx) - v(xdut.xcore.gate2_p)))
echo "peak drv2.p.sg $&peak"
let peak = vecmax(abs(v(vx) - v(out_p)))
echo "peak drv2.p.sd $&peak"
* drv2.n
let peak = vecmax(abs(v(xdut.xcore.gate2_n) - 0))
echo "peak drv2.n.gs $&peak"
let peak = vecmax(abs(v(out_n) - 0))
echo "peak drv2.n.ds $&peak"
let peak = vecmax(abs(v(xdut.xcore.gate2_n) - v(out_n)))
echo "peak drv2.n.gd $&peak"
let peak = vecmax(abs(v(vx) - v(xdut.xcore.gate2_n)))
echo "peak drv2.n.sg $&peak"
let peak = vecmax(abs(v(vx) - v(out_n)))
echo "peak drv2.n.sd $&peak"
* p-well (vx) against deep n-well (vdd1)
let well = vecmax(v(vx) - v(xdut.xcore.vdd1))
echo "well drv1.pwell $&well"
.endc
