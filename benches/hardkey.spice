* Eldstack hardkey: carrier keyed on and off at once, peak device voltage over the whole run
.include benches/harness.spice
venv env 0 pwl(0 0 100n 0 100.01n 1 800n 1 800.01n 0)

.control
tran 2p 1.4u 0 5p
.endc
.include benches/peaks.spice
.end
