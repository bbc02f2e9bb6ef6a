* dropout: input swept down at 2 mA

.include circuits/ldo.spice

.param vdd_dig=1.2

* Supplies and reference
vin VIN 0 3.3
vref REFSRC 0 1.2
rref REFSRC VREF 1k
vdig VDD_DIG 0 {vdd_dig}
vcode4 TRIM4 0 {vdd_dig}
vcode0 LOW 0 0
vtrim TRIMSRC 0 1.8
rvtrim TRIMSRC VTRIM 1k

* Regulator at 2 mA
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo
iload VOUT 0 2m

* Shunt every node with 100 GOhm in the sweep
* LMC, between the current limit's XLM and XLMC, has no DC path while both are off, and on the
* extracted core at slow and 85 C the sweep fell back to transient operating points for over
* 15 minutes. 10 pA/V moves no node that the loop sets.
.option rshunt=1e11
* Keep the sparse solver, since with KLU points of the sweep fell back to transient operating
* points, and the run at slow went past four minutes against two.
.option sparse
.dc vin 3.3 1.8 -5m
.control
* Take the operating point from a supply ramp
* Newton can land on the comparator latch's metastable point, a DC solution that draws about
* 20 uA from VOUT, or fail on the trim tree. A start-up from 0 V, a 50 us ramp settled for 100 us,
* gives the state that the part powers up into.
optran 0 0 0 200n 150u 50u
run
let vout_ref = v(vout)[0]
let latch_split_v = abs(v(xdut.xcomparator.held)[0] - v(xdut.xcomparator.held_n)[0])
let vout_limit = vout_ref - 0.018
meas dc vin_drop find v(vin) when v(vout)=$&vout_limit fall=1
let dropout_mv = 1000 * (vin_drop - vout_limit)
print vout_ref latch_split_v dropout_mv
.endc
.end
