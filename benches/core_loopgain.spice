* core_loopgain: loop gain of ldo_core alone, opened at VFB

.include circuits/ldo_bias.spice
.include circuits/ldo_core.spice
.include circuits/ldo_divider.spice

.param iload=200u
.param vdd_dig=1.2

* Supplies, reference and the default trim code
vin VIN 0 {vdd}
vref REFSRC 0 1.2
rref REFSRC VREF 1k
vdig VDD_DIG 0 {vdd_dig}
vcode4 TRIM4 0 {vdd_dig}
vcode0 LOW 0 0

* Core under test, with the bias block, the divider and 200 pF of cap_cmim as its loads
* The comparator stays out: its idle state is not defined at the operating point, and a
* latch left midway draws microamps from VOUT that add to the 10 uA load.
xbias VIN 0 NBIAS NCASC PCASC ldo_bias
xcore VIN 0 VREF VFB_EA VOUT NBIAS NCASC PCASC ldo_core
xdivider VOUT 0 VFB VDD_DIG LOW LOW LOW LOW TRIM4 LOW ldo_divider
xcout0 VOUT 0 cap_cmim w=183u l=183u
xcout1 VOUT 0 cap_cmim w=183u l=183u
xcout2 VOUT 0 cap_cmim w=183u l=183u
xcout3 VOUT 0 cap_cmim w=183u l=183u

* Wiring of the level above, as in the regulator's loop-gain bench
cvfb VFB 0 15f
cnbias NBIAS 0 30f
cncasc NCASC 0 30f
cpcasc PCASC 0 30f
cvout VOUT 0 300f

* Probe: a series source between the divider and the amplifier's input
* The input draws no current, so voltage injection alone gives the loop gain.
vprobe VFB_EA VFB dc 0 ac 1

iload VOUT 0 {iload}

.ac dec 40 100 100meg
.control
* Take the operating point from a supply ramp
* Newton often fails on the divider's tree here, and ngspice's default fallback, 10 us from 0 V
* at full supply, left VOUT at 1.759 V at slow and 10 uA.
optran 0 0 0 200n 150u 50u

op
let vout_op_v = v(vout)
let vin_op_ua = -1e6 * i(vin)
print vout_op_v vin_op_ua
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
