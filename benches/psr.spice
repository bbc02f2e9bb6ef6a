* psr: supply rejection at 2 mA

.include circuits/ldo.spice

.param vdd_dig=1.2

* Supplies and reference
vin VIN 0 {vdd} ac 1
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

.ac dec 20 1k 10meg
.control
* Take the operating point from a supply ramp
* Newton can land on the comparator latch's metastable point, a DC solution that draws about
* 20 uA from VOUT, or fail on the trim tree. A start-up from 0 V, a 50 us ramp settled for 100 us,
* gives the state that the part powers up into.
optran 0 0 0 200n 150u 50u

* Print the operating point first, since a false state gives a dead loop
op
let vout_op_v = v(vout)
let latch_split_v = abs(v(xdut.xcomparator.held) - v(xdut.xcomparator.held_n))
print vout_op_v latch_split_v
run
let rejection = -db(v(vout))
meas ac psr_10k_db find rejection at=10k
meas ac psr_100k_db find rejection at=100k
meas ac psr_1meg_db find rejection at=1meg
.endc
.end
