* loadstep: 10 uA to 2 mA and back with 1 us edges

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

* Regulator and stepped load
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 pwl(0 10u 60u 10u 61u 2m 100u 2m 101u 10u)

* Tighten the truncation error and let quiet spans take 200 ns steps
* At 1 the steps shrink where VOUT moves, so the peaks read within 2 mV of a run at 5 ns steps,
* as close as the default with 20 ns steps was, in a sixth of the time.
.option trtol=1
.tran 20n 140u 0 200n
.control
save v(vout)
run

* Fail a run that ends before the release window, since meas then reads zero without an error
if time[length(time) - 1] < 139.9e-6
  echo Error: the run ended before the release window
  quit 1
end

meas tran vout_before avg v(vout) from=55u to=60u
meas tran vout_low min v(vout) from=60u to=100u
meas tran vout_high max v(vout) from=100u to=140u
let undershoot_mv = 1000 * (vout_before - vout_low)
let overshoot_mv = 1000 * (vout_high - vout_before)
print undershoot_mv overshoot_mv
.endc
.end
