* Eldstack hardkey: carrier keyed on at once and, once Vx has settled, off at once, peak device voltage over the whole run
.include benches/harness.spice

* Vx recovers with a time constant of about 180 ns after the hard start, so the carrier runs 1.2 us
* before it stops. The peaks come within a few ns of each edge, and Vx is back within about 0.5 us of the stop.
venv env 0 pwl(0 0 20n 0 20.01n 1 1.22u 1 1.22001u 0)

.control
tran 2p 1.7u 0 10p
.endc
.include benches/peaks.spice
.end
