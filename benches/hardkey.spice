* Eldstack hardkey: carrier keyed on at once and, once Vx has settled, off at once, peak device voltage over the whole run
.include benches/harness.spice

* Vx recovers within about 1 us of the hard start, so the carrier runs 2 us before it stops.
* The peaks come within a few ns of each edge, and Vx is back within about 0.5 us of the stop.
venv env 0 pwl(0 0 20n 0 20.01n 1 2.02u 1 2.02001u 0)

.control
tran 2p 2.5u 0 10p
.endc
.include benches/peaks.spice
.end
