* divider_ratio: tap ratio of ldo_divider alone at codes 0, 16 and 31

.include circuits/ldo_divider.spice

.param vdd_dig=1.2
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 half=0

* Output rail, logic supply and the code bits through 1 kOhm
vout VOUT 0 1.8
vdig VDD_DIG 0 {vdd_dig}
vtrim0 CODE0 0 {vdd_dig * bit0}
vtrim1 CODE1 0 {vdd_dig * bit1}
vtrim2 CODE2 0 {vdd_dig * bit2}
vtrim3 CODE3 0 {vdd_dig * bit3}
vtrim4 CODE4 0 {vdd_dig * bit4}
vhalf CODEHALF 0 {vdd_dig * half}
rtrim0 CODE0 TRIM0 1k
rtrim1 CODE1 TRIM1 1k
rtrim2 CODE2 TRIM2 1k
rtrim3 CODE3 TRIM3 1k
rtrim4 CODE4 TRIM4 1k
rhalf CODEHALF TRIM_HALF 1k

* Divider with the amplifier's input gate and its wiring on VFB
xdut VOUT 0 VFB VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF ldo_divider
cvfb VFB 0 15f

.control
* Take each operating point from a supply ramp, since the level shifters are latches
optran 0 0 0 100n 40u 20u

* Default code 10000
op
let ratio_code16 = v(vfb) / v(vout)
print ratio_code16

* Code 00000
alterparam bit4 = 0
reset
op
let ratio_code0 = v(vfb) / v(vout)
print ratio_code0

* Code 11111
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
alterparam bit4 = 1
reset
op
let ratio_code31 = v(vfb) / v(vout)
print ratio_code31
.endc
.end
