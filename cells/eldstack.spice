* eldstack: regulated driver stack, APR and setpoint
* core, apr and setpoint are separate cells, so a deck brings them in alongside this one.
.subckt eldstack in_p in_n out_p out_n vdd vdd_pass vss vx ibias en
xcore in_p in_n out_p out_n vdd vdd_pass vss vx gate hdr core
xapr vdd vss vx vref ibias en gate hdr vx apr
xsetpoint vdd vss en vref setpoint
.ends eldstack
