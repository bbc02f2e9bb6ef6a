* short: output shorted to VSS through 1 Ohm at 200 uA

.include circuits/ldo.spice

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

* Regulator, load and short behind one sense source
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
vsense VOUT LOADNODE 0
iload LOADNODE 0 200u

* Short of 1 Ohm from 30 to 38 us
* The short is a conductance ramped in 10 ns rather than a switch, so the solver sees smooth edges.
vshort SHORTCTL 0 pwl(0 0 30u 0 30.01u 1 38u 1 38.01u 0)
bshort LOADNODE 0 i = v(loadnode) * v(shortctl)

* Tighten the truncation error and let quiet spans take 200 ns steps
* This reads the short current and the recovery time as a run at 5 ns steps does, in a fifth of
* the time. The recovery overshoot, a fraction of a millivolt, reads up to 0.8 mV high.
.option trtol=1
.tran 20n 68u 0 200n
.control
save v(vout) i(vsense) v(vin) v(xdut.xcore.gate)
run

* Fail a run that ends before the recovery window, since meas then reads zero without an error
if time[length(time) - 1] < 67.9e-6
  echo Error: the run ended before the recovery window
  quit 1
end

meas tran vout_op_v avg v(vout) from=25u to=30u

* Settled current into the short and the load
* A current that still moves by more than 5% over the last 3 us of the short has not settled.
meas tran short_a avg i(vsense) from=35u to=38u
meas tran short_low min i(vsense) from=35u to=38u
meas tran short_high max i(vsense) from=35u to=38u
if short_a <= 0
  echo Error: no current flows into the short
  quit 1
end
if short_high - short_low > 0.05 * short_a
  echo Error: the short current has not settled by the end of the short
  quit 1
end
let short_current_ma = 1000 * short_a

* Recovery into 18 mV of the output before the short
* A run outside the band over its last 5 us has not recovered, so it fails.
let excess_v = abs(v(vout) - vout_op_v) - 0.018
meas tran excess_short min excess_v from=35u to=38u
if excess_short <= 0
  echo Error: the short did not pull the output out of the band
  quit 1
end
meas tran excess_end max excess_v from=63u to=68u
if excess_end > 0
  echo Error: the output is not back within 18 mV by the end of the run
  quit 1
end
meas tran recovered_at when excess_v=0 cross=last from=38u to=68u
let short_recovery_us = 1e6 * (recovered_at - 38e-6)

* Overshoot after the short ends, zero when the output stays below its level before the short
meas tran vout_peak max v(vout) from=38u to=68u
let peak_mv = 1000 * (vout_peak - vout_op_v)
let short_overshoot_mv = (peak_mv gt 0) * abs(peak_mv)

* Largest source-gate voltage of the pass array from the short on, against the oxide's 3.3 V
let pass_vsg = v(vin) - v(xdut.xcore.gate)
meas tran short_vsg_max_v max pass_vsg from=30u to=68u
print vout_op_v short_current_ma short_recovery_us short_overshoot_mv short_vsg_max_v
.endc
.end
