* Eldstack model bench: output noise of each stage at its trip point, carrier stopped, vx held at vdd/2
.include @header@
.include @netlist@
.include @root@/benches/load.spice

* KLU breaks .noise, so the solver is named here.
.option sparse

* supply and held vx
* hdr at vss keeps the clamp off. The kit gives a fully-on nfet_g5v0d10v5 negative noise.
vsup vdd 0 {vdd}
vvx vx 0 {vdd/2}

* carrier EMF as an AC source behind the same 50 ohm
vemf_p emf_p 0 dc 0 ac 1
vemf_n emf_n 0 dc 0
rsrc_p emf_p in_p 50
rsrc_n emf_n in_n 50

* core and switch load
xcore in_p in_n out_p out_n vdd vdd 0 vx vdd 0 core
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load

* A summary point count of 1 adds each device's integrated noise to the totals.
.control
set num_threads=1
noise v(xcore.mid_p, xcore.mid_n) vemf_p dec 20 1meg 20g 1
print all > noise_mid.txt
noise v(out_p, out_n) vemf_p dec 20 1meg 20g 1
print all > noise_out.txt
.endc
.end
