* Eldstack idle: en high, bias flowing, carrier stopped, supply current from a transient
.include benches/harness.spice
venv env 0 0

* A failed operating point quietly turns into a transient one, so the current is taken from the
* last microsecond of the run, and the microsecond before it shows whether the run had settled.
.control
save i(vsup)
tran 10n 6u 0 10n
set wr_singlescale
set wr_vecnames
wrdata idle.dat i(vsup)
.endc
.end
