* function: start-up and output of the whole regulator

.include circuits/ldo.spice

.param tramp=10u
.param vdd_dig=1.2
.param tstop={tramp + 100u}

* Supplies and reference, ramped together from 0
vsupply VSUPPLY 0 pwl(0 0 {tramp} {vdd})
rsupply VSUPPLY VIN 0.5
vref REFSRC 0 pwl(0 0 {tramp} 1.2)
rref REFSRC VREF 1k
vdig DIGSRC 0 pwl(0 0 {tramp} {vdd_dig})
rdig DIGSRC VDD_DIG 10

* Default code 10000, comparator idle
vcode4 CODE4 0 pwl(0 0 {tramp} {vdd_dig})
vcode0 CODE0 0 0
rtrim4 CODE4 TRIM4 1k
rtrim3 CODE0 TRIM3 1k
rtrim2 CODE0 TRIM2 1k
rtrim1 CODE0 TRIM1 1k
rtrim0 CODE0 TRIM0 1k
rhalf CODE0 TRIM_HALF 1k
rclk CODE0 CLK 1k
vtrim TRIMSRC 0 pwl(0 0 {tramp} 1.8)
rvtrim TRIMSRC VTRIM 1k

* Regulator and 200 uA load
xdut VIN 0 VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP 0 ldo
iload VOUT 0 200u
ccmp CMP 0 10f

* Tighten the truncation error and let quiet spans take 200 ns steps
* At the default truncation error the 1 ms ramp stopped with "timestep too small" at 220 ns
* steps, and the 10 us ramp at slow took 583 s at 55 ns against 126 s at 50 ns.
.option trtol=1
.tran 20n {tstop} 0 200n

.control
save v(vin) v(vout) v(xdut.xcore.gate)
run

* Settled output over the last 5 us
let t_end = time[length(time) - 1]
let ramp_end = t_end - 100e-6
let t_settled = t_end - 5e-6
meas tran vout_v avg v(vout) from=$&t_settled to=$&t_end

* Start-up time: the last entry into the 1% band, interpolated between points
* The output starts at 0 V, outside the band, so the crossing always exists.
let excess_v = abs(v(vout) - vout_v) - 0.01 * vout_v
meas tran entered_at when excess_v=0 cross=last
let late = entered_at - ramp_end
let startup_us = 1e6 * (late gt 0) * abs(late)

* Overshoot and the pass array's largest source-gate voltage
let peak_mv = 1000 * (vecmax(v(vout)) - vout_v)
let overshoot_mv = (peak_mv gt 0) * abs(peak_mv)
let pass_vsg_max_v = vecmax(v(vin) - v(xdut.xcore.gate))
print startup_us overshoot_mv pass_vsg_max_v
.endc
.end
