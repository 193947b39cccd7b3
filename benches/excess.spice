* Eldstack excess: drv1's current over drv2's against the carrier level, vx held at vdd/2, pass device off
* Sizes the APR's sink. Each level runs 120 ns and is averaged over its last 40 ns (76 periods).
.include benches/load.spice
.include benches/carrier.spice
.param level = 0

* supply, held vx and a steady partial carrier
vsup vdd 0 {vdd}
vvx vx 0 {vdd/2}
venv env 0 {level}
xcarrier in_p in_n env carrier
xcore in_p in_n out_p out_n vdd vdd 0 vx vdd 0 core
vhalf vhalf 0 {vdd/2}
xload out_p out_n vhalf 0 load
.save i(vsup) i(vvx)

* i(vvx) is what the held vx must take, I1 - I2
.control
let worst = -1
let worst_level = 0
foreach step 0 0.1 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.8 1.0
  alterparam level = $step
  reset
  tran 2p 120n 0 5p
  meas tran excess avg i(vvx) from=80n to=120n
  echo "level $step excess $&excess A"
  if excess > worst
    let worst = excess
    let worst_level = $step
  end
end
let excess_ma = 1e3 * worst
let excess_level = worst_level
print excess_ma excess_level
.endc
.end
