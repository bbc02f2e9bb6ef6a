* loopgain_idle: loop gain with the supply current of its operating point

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

.control
* Print the supply current of the operating point first
* The comparator's latch can land midway in it and draw about 22 uA from VOUT, a load
* that the bench does not set. The AC analysis solves its own operating point, which lands on
* the printed state in most runs but not in every one.
op
let iq_ua = -1e6*i(vin)
let latch_v = v(xcomparator.held)
print iq_ua latch_v
ac dec 40 100 100meg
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
