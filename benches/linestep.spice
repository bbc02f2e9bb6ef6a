* linestep: VIN from 3.6 to 2.4 V and back with 1 us edges

.include circuits/ldo.spice

.param iload=10u
.param vdd_dig=1.2

* Supplies and reference, ramped together from 0
* Start at the corner's VIN, then move slowly to 3.6 V before the steps
vsupply VSUPPLY 0 pwl(0 0 10u {vdd} 20u {vdd} 30u 3.6 60u 3.6 61u 2.4 100u 2.4 101u 3.6)
rsupply VSUPPLY VIN 0.5
vref REFSRC 0 pwl(0 0 10u 1.2)
rref REFSRC VREF 1k
vdig VDD_DIG 0 pwl(0 0 10u {vdd_dig})
vcode4 CODE4 0 pwl(0 0 10u {vdd_dig})
rtrim4 CODE4 TRIM4 1k
vcode0 LOW 0 0
vtrim TRIMSRC 0 pwl(0 0 10u 1.8)
rvtrim TRIMSRC VTRIM 1k

* Regulator at a fixed load
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 pwl(0 0 10u {iload})

* Tighten the truncation error and let quiet spans take 200 ns steps
* At 1 the steps shrink where VOUT moves, so the peaks read within 2 mV of a run at 5 ns steps,
* as close as the default with 20 ns steps was, in a sixth of the time.
.option trtol=1
.tran 20n 140u 0 200n
.control
save v(vout)
run

* Fail a run that ends before the rising window, since meas then reads zero without an error
if time[length(time) - 1] < 139.9e-6
  echo Error: the run ended before the rising window
  quit 1
end

meas tran vout_before avg v(vout) from=55u to=60u
meas tran vout_low min v(vout) from=60u to=100u
meas tran vout_fall_high max v(vout) from=60u to=100u
meas tran vout_high max v(vout) from=100u to=140u
meas tran vout_rise_low min v(vout) from=100u to=140u
let dip_mv = 1000 * (vout_before - vout_low)
let rise_mv = 1000 * (vout_high - vout_before)

* Take the largest excursion either way after either edge
let excursions = vector(4)
let excursions[0] = dip_mv
let excursions[1] = rise_mv
let excursions[2] = 1000 * (vout_fall_high - vout_before)
let excursions[3] = 1000 * (vout_before - vout_rise_low)
let deviation_mv = vecmax(excursions)
print dip_mv rise_mv deviation_mv
.endc
.end
