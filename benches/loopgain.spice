* loopgain: loop gain opened at VFB

.include circuits/ldo.spice

.param iload=200u
.param vdd_dig=1.2

* Supplies and reference
vin VIN 0 {vdd}
vref REFSRC 0 1.2
rref REFSRC VREF 1k
vdig VDD_DIG 0 {vdd_dig}
vcode4 TRIM4 0 {vdd_dig}
vcode0 LOW 0 0
vtrim TRIMSRC 0 1.8
rvtrim TRIMSRC VTRIM 1k

* Regulator blocks, wired as in ldo with the loop opened at VFB
xbias VIN 0 NBIAS NCASC PCASC ldo_bias
xcore VIN 0 VREF VFB_EA VOUT NBIAS NCASC PCASC ldo_core
xdivider VOUT 0 VFB VDD_DIG LOW LOW LOW LOW TRIM4 LOW ldo_divider
xcomparator VOUT 0 VDD_DIG LOW VTRIM CMP ldo_comparator
xcout0 VOUT 0 cap_cmim w=183u l=183u
xcout1 VOUT 0 cap_cmim w=183u l=183u
xcout2 VOUT 0 cap_cmim w=183u l=183u
xcout3 VOUT 0 cap_cmim w=183u l=183u
cvfb VFB 0 15f
cnbias NBIAS 0 30f
cncasc NCASC 0 30f
cpcasc PCASC 0 30f
cvout VOUT 0 300f

* Probe: a series source between the divider and the amplifier's gate
* The gate draws no current, so voltage injection alone gives the loop gain.
vprobe VFB_EA VFB dc 0 ac 1

iload VOUT 0 {iload}

.ac dec 40 100 100meg
.control
* Take the operating point from a supply ramp
* Newton can land on the comparator latch's metastable point, a DC solution that draws about
* 20 uA from VOUT, or fail on the trim tree. A start-up from 0 V, a 50 us ramp settled for 100 us,
* gives the state that the part powers up into.
optran 0 0 0 200n 150u 50u

* Print the operating point first, since a false state gives a dead loop
op
let vout_op_v = v(vout)
let latch_split_v = abs(v(xcomparator.held) - v(xcomparator.held_n))
print vout_op_v latch_split_v
run
let loop = -v(vfb) / v(vfb_ea)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fu_hz when loop_db=0 fall=1
meas ac phase_at_fu find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=100
let pm_deg = 180 + phase_at_fu
let fu_khz = fu_hz / 1000
print pm_deg fu_khz dc_gain_db
.endc
.end
