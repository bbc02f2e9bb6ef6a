* offset: trim comparator input offset by binary search
.include circuits/ldo.spice

.param vsupply=1.8 vdd_dig=1.2
.option method=gear reltol=1e-4

* feed VOUT as the regulator holds it
Vsupply supply 0 {vsupply}
Rsupply supply vout 1k
Cout vout 0 200p

* feed VTRIM from the tester, offset by Vdiff
Vtrim trim_ref 0 {vsupply}
Vdiff trim_ref trim_source 0
Rtrim trim_source vtrim 1k
Ctrim vtrim 0 10p

* clock one decision at 1 MHz
Vdig vdd_dig 0 {vdd_dig}
Vclock clock_source 0 pulse(0 {vdd_dig} 100n 2n 2n 496n 1u)
Rclock clock_source clk 1k

Xcomparator vout 0 vdd_dig clk vtrim cmp ldo_comparator
Ccmp cmp 0 10f

* start the holding latch from a defined state
* The operating point can land a bistable latch midway, drawing current that pulls VOUT down.
.ic v(xcomparator.held)=0

.control
* Vdiff sets VOUT minus VTRIM. Each decision starts from the reset state and is read
* 450 ns after the clock edge, inside the half period.
let bound = 25e-3
let steps = 14
let lower = -bound
let upper = bound
let failures = 0
let count = 0

* decide at both bounds, then bisect
while count < steps + 2
  if count = 0
    let difference = -bound
  else
    if count = 1
      let difference = bound
    else
      let difference = (lower + upper) / 2
    end
  end
  alter vdiff dc = $&difference
  tran 0.5n 552n

  * read the decision and the reset current
  let last = length(time) - 1
  let level = v(cmp)[last] / v(vdd_dig)[last]
  let idle_ua = 1e3 * vecmax(abs(v(supply) - v(vout)) * (time lt 99e-9))
  echo decision $&count at $&difference V gives CMP at $&level of VDD_DIG with $&idle_ua uA before the edge

  * count undecided, drawing or wrong decisions
  if (level > 0.2) & (level < 0.8)
    let failures = failures + 1
  end
  if idle_ua > 0.1
    let failures = failures + 1
  end
  if count = 0
    if level > 0.5
      let failures = failures + 1
    end
  end
  if count = 1
    if level < 0.5
      let failures = failures + 1
    end
  end
  * narrow the bracket
  if count > 1
    if level > 0.5
      let upper = difference
    else
      let lower = difference
    end
  end
  destroy all
  let count = count + 1
end

* report only a clean search
if failures = 0
  let offset_mv = 1e3 * (lower + upper) / 2
  print offset_mv
else
  echo Error: the search saw $&failures decisions undecided or beyond the bound or drawing current in reset
end
.endc

.end
