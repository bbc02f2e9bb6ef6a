* iq: quiescent current with no load

.include circuits/ldo.spice

.param vdd_dig=1.2

* Supplies and reference, ramped together from 0
vsupply VSUPPLY 0 pwl(0 0 10u {vdd})
rsupply VSUPPLY VIN 0.5
vref REFSRC 0 pwl(0 0 10u 1.2)
rref REFSRC VREF 1k
vdig VDD_DIG 0 pwl(0 0 10u {vdd_dig})
vcode4 CODE4 0 pwl(0 0 10u {vdd_dig})
rtrim4 CODE4 TRIM4 1k
vcode0 LOW 0 0
vtrim TRIMSRC 0 pwl(0 0 10u 1.8)
rvtrim TRIMSRC VTRIM 1k

* Regulator with no load
xdut VIN 0 VOUT VREF VDD_DIG LOW LOW LOW LOW TRIM4 LOW LOW VTRIM CMP LOW ldo

* Start from 0 V and settle, since a failed operating point leaves latches undecided
.tran 50n 100u
.control
save i(vsupply) v(vout)
run
meas tran iq_a avg i(vsupply) from=80u to=100u
meas tran vout_v avg v(vout) from=80u to=100u
let iq_ua = -1e6 * iq_a
print iq_ua
.endc
.end
