* bias_current: NBIAS current of ldo_bias alone, copied into the error amplifier's sink unit

.include circuits/ldo_bias.spice

.param vdd_dig=1.2

* Supplies, reference and power-down
vin VIN 0 {vdd}
vref REFSRC 0 1.2
rref REFSRC VREF 1k
vdig VDD_DIG 0 {vdd_dig}
vpd PD 0 0

xdut VIN 0 NBIAS NCASC PCASC PD VDD_DIG VREF HOLD ldo_bias

* Load the cascode gates and the hold with the core's devices, their channels on the rails
xm6c 0 NCASC 0 0 sg13_hv_nmos w=8u l=1u
xhmc 0 NCASC 0 0 sg13_hv_nmos w=20u l=1u ng=4
xlmc 0 NCASC 0 0 sg13_hv_nmos w=12u l=1u ng=2
xm5c VIN PCASC VIN VIN sg13_hv_pmos w=8u l=1u
xhac VIN PCASC VIN VIN sg13_hv_pmos w=1u l=1u
xhqc VIN PCASC VIN VIN sg13_hv_pmos w=6u l=1u
xlsqc VIN PCASC VIN VIN sg13_hv_pmos w=4u l=1u
xhold VIN HOLD VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2

* Wiring of the level above
cnbias NBIAS 0 30f
cncasc NCASC 0 30f
cpcasc PCASC 0 30f
chold HOLD 0 30f

* Copy NBIAS into a sink unit whose drain follows NBIAS
* A second diode on NBIAS would take half of the block's own diode current. The copy sees the
* diode's VDS and carries the unit current without loading NBIAS.
emirror MDRAIN 0 NBIAS 0 1
vmeas MDRAIN MSINK 0
xsink MSINK NBIAS 0 0 sg13_hv_nmos w=2u l=4u

.control
* Take the operating point from a supply ramp
optran 0 0 0 200n 150u 50u

op
let nbias_ua = 1e6 * i(vmeas)
let ncasc_v = v(ncasc)
let pcasc_v = v(pcasc)
print nbias_ua ncasc_v pcasc_v
.endc
.end
