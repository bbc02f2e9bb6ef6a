* powerdown: regulate, power down, wake up

.include circuits/ldo.spice

.param iload=10u
.param vdd_dig=1.2

* Supplies and reference, ramped together from 0
vsupply VSUPPLY 0 pwl(0 0 10u {vdd})
rsupply VSUPPLY VIN 0.5
vref REFSRC 0 pwl(0 0 10u 1.2)
rref REFSRC VREF 1k
vdig VDD_DIG 0 pwl(0 0 10u {vdd_dig})
vcode4 CODE4 0 pwl(0 0 10u {vdd_dig})
rtrim4 CODE4 TRIM4 1k
vcode0 LOW 0 0
vtrim TRIMSRC 0 pwl(0 0 10u 1.8)
rvtrim TRIMSRC VTRIM 1k

* PD high from 30 to 110 us, 10 ns edges
vpd PDSRC 0 pwl(0 0 30u 0 30.01u {vdd_dig} 110u {vdd_dig} 110.01u 0)
rpd PDSRC PD 1k

* Regulator and a resistive load, which draws nothing once VOUT has fallen
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP PD ldo
rload VOUT 0 {1.8 / iload}

* Tighten the truncation error, since at the default trtol the run stopped with "timestep too
* small" a few hundred picoseconds after PD rose (ff, 10 uA and tt, 2 mA)
* Steps of at most 100 ns read the wake-up overshoot within 0.3 mV of a run at 5 ns, where
* 200 ns read 0.8 mV high.
.option trtol=1
.tran 20n 140u 0 100n
.control
save v(vin) v(vout) i(vsupply) v(vref) v(xdut.xcore.gate) v(xdut.hold) v(xdut.nbias)
+ v(xdut.xbias.holdb) v(xdut.xbias.latch) v(xdut.xbias.latchb) v(xdut.xbias.latchu)
+ v(xdut.xbias.latchbu) v(xdut.xbias.pgate) v(xdut.xbias.kick) v(xdut.xbias.kickmid)
+ v(xdut.xbias.nrsource) v(xdut.xbias.sleep) v(xdut.xbias.run)
run

* Fail a run that ends before the wake-up window, since meas then reads zero without an error
if time[length(time) - 1] < 139.9e-6
  echo Error: the run ended before the wake-up window
  quit 1
end

* Regulating, then powered down
meas tran vout_op_v avg v(vout) from=25u to=30u
meas tran pd_vout_v avg v(vout) from=105u to=110u
meas tran pd_gate_v avg v(xdut.xcore.gate) from=105u to=110u
meas tran pd_early_a avg i(vsupply) from=100u to=105u
meas tran pd_current_a avg i(vsupply) from=105u to=110u
let pd_current_ua = -1e6 * pd_current_a
let pd_drift_ua = 1e6 * abs(pd_current_a - pd_early_a)

* Fail a power-down current that still moves by more than a tenth of its 1 uA limit
if pd_drift_ua > 0.1
  echo Error: the power-down current still moves by $&pd_drift_ua uA between 100 and 110 us
  quit 1
end
print vout_op_v pd_current_ua pd_vout_v pd_gate_v

* Wake-up: last entry into the 1% band after PD falls, interpolated between points
let excess_v = abs(v(vout) - vout_op_v) - 0.018
let wake = time ge 110u
let outside = wake * (excess_v gt 0)
if outside[length(outside) - 1] > 0
  echo Error: the output is still outside the 1% band at the end of the run
  quit 1
end
let wake_us = 0
if vecmax(outside) > 0
  meas tran woke_at when excess_v=0 cross=last from=110u to=140u
  let wake_us = 1e6 * (woke_at - 110e-6)
end

* Peak above the set point after PD falls
let peak_mv = 1000 * (vecmax(wake * v(vout)) - vout_op_v)
let wake_overshoot_mv = (peak_mv gt 0) * abs(peak_mv)
print wake_us wake_overshoot_mv

* Largest gate oxide voltage of the pass array and of every device that PD drives
* pass array; holds XHOLD and XPGH; NBIAS clamp XNBH; shifter XLATCHUP, XLATCHCASC,
* XLATCHBUP, XLATCHBCASC, XHOLDUP, XHOLDDOWN, XHOLDBUP, XHOLDBDOWN, XSETC and XRESETC; restart
* XKICKC and XKICK
let vin_v = v(vin)
let vout_v = v(vout)
let ref = v(vref)
let gate = v(xdut.xcore.gate)
let hold = v(xdut.hold)
let nbias = v(xdut.nbias)
let holdb = v(xdut.xbias.holdb)
let latch = v(xdut.xbias.latch)
let latchb = v(xdut.xbias.latchb)
let latchu = v(xdut.xbias.latchu)
let latchbu = v(xdut.xbias.latchbu)
let pgate = v(xdut.xbias.pgate)
let kick = v(xdut.xbias.kick)
let kickmid = v(xdut.xbias.kickmid)
let nrsource = v(xdut.xbias.nrsource)
let sleep = v(xdut.xbias.sleep)
let run_v = v(xdut.xbias.run)

* Fail a deck that lacks any of these nodes. A let on a missing node fails, and the if below
* then reads a missing vector as false.
let nodes_found = length(gate) * length(hold) * length(nbias) * length(holdb) * length(latch)
+ * length(latchb) * length(latchu) * length(latchbu) * length(pgate) * length(kick)
+ * length(kickmid) * length(nrsource) * length(sleep) * length(run_v)
if nodes_found > 0
else
  echo Error: a node of the oxide check is missing
  quit 1
end
let oxide = vector(27)
let oxide[0] = vecmax(abs(gate - vin_v))
let oxide[1] = vecmax(abs(gate - vout_v))
let oxide[2] = vecmax(abs(hold - vin_v))
let oxide[3] = vecmax(abs(hold - gate))
let oxide[4] = vecmax(abs(hold - pgate))
let oxide[5] = vecmax(abs(run_v - nrsource))
let oxide[6] = vecmax(abs(run_v))
let oxide[7] = vecmax(abs(sleep - nbias))
let oxide[8] = vecmax(abs(sleep))
let oxide[9] = vecmax(abs(holdb - vin_v))
let oxide[10] = vecmax(abs(holdb - latchu))
let oxide[11] = vecmax(abs(ref - latchu))
let oxide[12] = vecmax(abs(ref - latch))
let oxide[13] = vecmax(abs(hold - latchbu))
let oxide[14] = vecmax(abs(ref - latchbu))
let oxide[15] = vecmax(abs(ref - latchb))
let oxide[16] = vecmax(abs(holdb - hold))
let oxide[17] = vecmax(abs(latch - hold))
let oxide[18] = vecmax(abs(latch - ref))
let oxide[19] = vecmax(abs(latchb - holdb))
let oxide[20] = vecmax(abs(latchb - ref))
let oxide[21] = vecmax(abs(ref - run_v))
let oxide[22] = vecmax(abs(ref - sleep))
let oxide[23] = vecmax(abs(ref - pgate))
let oxide[24] = vecmax(abs(ref - kickmid))
let oxide[25] = vecmax(abs(kick - kickmid))
let oxide[26] = vecmax(abs(kick))
let oxide_max_v = vecmax(oxide)
let pass_oxide_v = oxide[1]
print oxide_max_v pass_oxide_v
.endc
.end
