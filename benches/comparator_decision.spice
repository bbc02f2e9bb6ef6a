* comparator_decision: CMP after one clock with VTRIM 1 mV below VOUT, then 1 mV above it

.param vdd_dig=1.2

* VOUT as the regulator holds it, at 1.8 V
Vsupply supply 0 1.8
Rsupply supply vout 1k
Cout vout 0 200p

* VTRIM from the tester: 1 mV below VOUT for the first clock, 1 mV above it for the second.
* It steps while the clock is low, 1.2 us before the second edge, some ten times the input
* filters' time constant.
Vtrim trim_source 0 pwl(0 1.799 1.7u 1.799 1.8u 1.801)
Rtrim trim_source vtrim 1k
Ctrim vtrim 0 10p

* clock one decision at 1 us and one at 3 us, each high for 500 ns
Vdig vdd_dig 0 {vdd_dig}
Vclock clock_source 0 pulse(0 {vdd_dig} 1u 2n 2n 500n 2u)
Rclock clock_source clk 1k

Xcomparator vout 0 vdd_dig clk vtrim cmp ldo_comparator
Ccmp cmp 0 10f

.control
* Take the operating point from a supply ramp, since Newton can land on the latch's
* metastable point. The clock is low through the ramp, so the comparator powers up in reset.
optran 0 0 0 10n 20u 5u
tran 1n 3.5u

* Read CMP 450 ns after each edge, inside the high phase
meas tran cmp_below_v find v(cmp) at=1.45u
meas tran cmp_above_v find v(cmp) at=3.45u
meas tran dig_v find v(vdd_dig) at=3.45u

* A decision is right only where CMP stands within 20% of its rail: high for VTRIM below VOUT,
* low for VTRIM above it. An undecided CMP, or one that the measures could not read, is wrong.
let wrong_decisions = 2
if cmp_below_v >= 0.8 * dig_v
  let wrong_decisions = wrong_decisions - 1
end
if cmp_above_v <= 0.2 * dig_v
  let wrong_decisions = wrong_decisions - 1
end
print wrong_decisions
.endc

.end
