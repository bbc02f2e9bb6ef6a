* core_loopgain: loop gain of ldo_core alone, at VFB by voltage and current injection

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
xbias VIN 0 NBIAS NCASC PCASC LOW VDD_DIG VREF HOLD ldo_bias
xcore VIN 0 VREF VFB_EA VOUT NBIAS NCASC PCASC HOLD ldo_core
xdivider VOUT 0 VFB VDD_DIG LOW LOW LOW LOW TRIM4 LOW ldo_divider
* Output capacitor, four 50 pF plates, since this configuration holds the core alone
xcout0 VOUT 0 cap_cmim w=183u l=183u
xcout1 VOUT 0 cap_cmim w=183u l=183u
xcout2 VOUT 0 cap_cmim w=183u l=183u
xcout3 VOUT 0 cap_cmim w=183u l=183u

* Wiring between the blocks, estimated
cvfb VFB 0 15f
cnbias NBIAS 0 30f
cncasc NCASC 0 30f
cpcasc PCASC 0 30f
chold HOLD 0 30f
cvout VOUT 0 300f

* Probe: a series source between the divider and the amplifier's input, and a shunt source at VFB
* The voltage loop gain alone is wrong above about 1 MHz, where the gate's capacitance loads the
* divider's tap tree, so the bench injects a current too and combines the two.
vprobe VFB_EA VFB dc 0 ac 1
iprobe 0 VFB dc 0 ac 0

iload VOUT 0 {iload}

.control
* Take the operating point from a supply ramp
* Newton often fails on the divider's tree here, and ngspice's default fallback, 10 us from 0 V
* at full supply, left VOUT at 1.759 V at slow and 10 uA.
optran 0 0 0 200n 150u 50u

op
let vout_op_v = v(vout)
let vin_op_ua = -1e6 * i(vin)
print vout_op_v vin_op_ua

* Inject a voltage, then a current
ac dec 40 100 1g
set voltage_plot = $curplot
let voltage_loop = -v(vfb) / v(vfb_ea)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g

* Fail a current run that injected nothing, since the combination would then read Tv alone
let injected = vecmax(mag(v(vfb)))
if injected = 0
  echo Error: the current probe injected nothing at VFB
  quit 1
end

* Combine both injections (Tian)
* 1/(1+T) = 1/(1+Tv) + forward, where forward is the share of the injected current that enters
* the amplifier's input. Written without dividing by forward, which is zero for an ideal gate.
let forward = -i(vprobe)
let tv = {$voltage_plot}.voltage_loop
let loop = (tv - forward * (1 + tv)) / (1 + forward * (1 + tv))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* Read the phase margin at unity gain
meas ac fu_hz when loop_db=0 fall=1
meas ac phase_at_fu find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=100
let pm_deg = 180 + phase_at_fu
let fu_khz = fu_hz / 1000
print pm_deg fu_khz dc_gain_db

* Read the gain margin where the phase first falls through -180 deg
meas ac f180_hz when loop_deg=-180 fall=1
meas ac gain_at_f180 find loop_db when loop_deg=-180 fall=1
let gm_db = -gain_at_f180
let f180_mhz = f180_hz / 1e6
print gm_db f180_mhz
.endc
.end
