* supply_order: VIN up before VDD_DIG

.include circuits/ldo.spice

.param vdd_dig=1.2
.param pd=0

* VIN ramps in 10 us, VDD_DIG follows at 60 us
vsupply VSUPPLY 0 pwl(0 0 10u {vdd})
rsupply VSUPPLY VIN 0.5
vref REFSRC 0 pwl(0 0 10u 1.2)
rref REFSRC VREF 1k
vdig DIGSRC 0 pwl(0 0 60u 0 70u {vdd_dig})
rdig DIGSRC VDD_DIG 10

* Code 01000 arrives with VDD_DIG
vcode3 CODE3 0 pwl(0 0 60u 0 70u {vdd_dig})
vcode0 CODE0 0 0
rtrim4 CODE0 TRIM4 1k
rtrim3 CODE3 TRIM3 1k
rtrim2 CODE0 TRIM2 1k
rtrim1 CODE0 TRIM1 1k
rtrim0 CODE0 TRIM0 1k
rhalf CODE0 TRIM_HALF 1k
rclk CODE0 CLK 1k
vtrim TRIMSRC 0 pwl(0 0 10u 1.8)
rvtrim TRIMSRC VTRIM 1k

* PD held at its level from the start, before VDD_DIG exists
vpd PDSRC 0 {pd * vdd_dig}
rpd PDSRC PD 1k

* Regulator and 200 uA load
* With PD high the load is a resistor, which stops drawing once the output has fallen, where a
* current source would pull it below VSS.
xdut VIN 0 VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP PD ldo
iload VOUT 0 {200u * (1 - pd)}
rload VOUT 0 {1e12 - pd * (1e12 - 9k)}
ccmp CMP 0 10f

* Tighten the truncation error and hold steps to 20 ns
* The level shifters flip slowly while VDD_DIG rises, and the run has stopped there with
* "timestep too small" at one step or another as the circuit changed: at the default trtol with
* an earlier core, at 10 ns with the planted divider fault, at 20 ns once the release shunt was
* built, and at 10 ns at tt with PD high and with the planted model fault once HOLD had its
* capacitor to VIN. 20 ns ran all nine of those runs then.
* The deck keeps the sparse solver, since with KLU it stopped the same way at tt, 65.6 us.
.option trtol=1
.option sparse
.tran 20n 120u 0 20n
.control
save v(vout)
run
meas tran vout_max_v max v(vout) from=10u to=120u
meas tran vout_nodig_v avg v(vout) from=50u to=60u
meas tran vout_code8_v avg v(vout) from=110u to=120u
let code_step_mv = 1000 * (vout_nodig_v - vout_code8_v)
let vout_late_v = vout_code8_v
print code_step_mv vout_late_v
.endc
.end
