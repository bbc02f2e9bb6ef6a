* release: load release from 2 mA with a set edge and low load

.include circuits/ldo.spice

.param vdd_dig=1.2
.param tedge=1u
.param ilow=10u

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

* Regulator, stepped up from 10 uA and released to ilow
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 pwl(0 10u 60u 10u {60u + tedge} 2m 100u 2m {100u + tedge} {ilow})

.tran 20n 140u
.control
save v(vout)
run

* Fail a run that ends before the release window, since meas then reads zero without an error
if time[length(time) - 1] < 139.9e-6
  echo Error: the run ended before the release window
  quit 1
end

meas tran vout_before avg v(vout) from=95u to=100u
meas tran vout_low min v(vout) from=60u to=100u
meas tran vout_high max v(vout) from=100u to=140u
meas tran vout_after avg v(vout) from=135u to=140u
let undershoot_mv = 1000 * (vout_before - vout_low)
let overshoot_mv = 1000 * (vout_high - vout_before)

* Settle to 1% of the level at the end
* A run still outside the band over its last 5 us has not settled, so it fails.
let band = 0.01 * vout_after
let error_v = abs(v(vout) - vout_after) - band
meas tran error_end max error_v from=135u to=140u
if error_end > 0
  echo Error: the output has not settled within 1% by the end of the run
  quit 1
end
meas tran error_max max error_v from=100u to=140u
let settle_us = 0
if error_max > 0
  meas tran settled_at when error_v=0 cross=last from=100u to=140u
  let settle_us = 1e6 * (settled_at - 100e-6)
end
print undershoot_mv overshoot_mv settle_us
.endc
.end
