Design notes
============

Every design failure met while building the first cut is kept here as symptom, cause and fix.
Figures come from ngspice runs of the schematic on the kit's models. The development decks lived
outside the repository, and the benches in ``benches/`` now cover the same ground.

Error amplifier and pass device
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - Phase margin of 25 degrees at 2 mA with f_u at 12 MHz, far above the 2.4 MHz predicted
       from Gm/Cm (tt, ideal bias and divider).
     - With R_Z at 40 kOhm the Miller network flattens the loop gain at beta Gm R_Z, which
       exceeds 1 once the load-tracking tail raises Gm, so f_u moves out to p2 and p3.
     - R_Z reduced to 15 kOhm; the zero now sits near 2 MHz and f_u follows Gm/Cm.
   * - Phase margin of 41 to 46 degrees at 10 uA with f_u near 500 kHz.
     - The fixed tail of 0.5 uA plus the pull-down detector's rest current set a light-load Gm
       too high for p2 at 30 uA of pass current.
     - Fixed tail cut to 0.35 uA, detector rest current to 10 nA, Cm raised to 5 pF. The sense
       ratio went from 1/20 to 1/8 to keep f_u, and so PSR, at 2 mA.
   * - PSR at 2 mA of 39.5 dB at 10 kHz and 19.6 dB at 100 kHz at ss, 2.1 V, 85 C.
     - f_u at 2 mA only 1.06 MHz at that corner.
     - Sense ratio 1/8, which gives 42.4 and 22.7 dB there with the phase margin above 95 degrees.
   * - Undershoot of 177 mV at tt in the whole regulator, against 115 mV from a bench that
       started at its operating point.
     - The rise of VOUT at start-up pushed the detector's source to about 2.4 V through the
       coupling capacitor, and the 10 nA leak needs hundreds of microseconds to bring it back, so
       the pull-down was dead during the step. A load release does the same.
     - A diode-connected NMOS clamps the detector's source. With 1u/2u the undershoot fell to
       96 mV at tt, but its rest current raised f_u at 10 uA on the fast corner to 965 kHz and the
       phase margin to 45.1 degrees. 0.5u/20u gave 49.8 degrees at fast but 172 mV at slow.
       1u/4u gives 124.5 mV at slow and 48.2 degrees at fast, and is the one kept.
   * - A transient pull-down that sinks directly from the gate node carries its rest current
       there, which the second stage must cancel as a systematic offset.
     - Any rest current on the gate node unbalances the input pair by that current over K.
     - The detector's mirror feeds the tail instead. Its rest current only adds to the tail, and
       during a fall of VOUT the extra tail current goes to the M1 side, so M6 pulls the gate down.
   * - Phase margin of 39.0 degrees at 10 uA and 33.6 degrees at no external load at ff, VIN
       2.1 V and 85 C, with f_u at 638 and 553 kHz. The slow corner at 85 C gave 49.1 and 42.1
       degrees. Whether the comparator's latch loaded those runs was not checked.
     - The detector's rest current was set by the xdet and xclamp stack on NCASC, two gate-source
       voltages in weak inversion against one. It rose from 23 nA at 27 C to 113 nA at 85 C (tt,
       2.1 V, no load) and 193 nA at ff, and ten times it went into the tail, 1.74 uA of a 2.3 uA
       tail at ff.
     - The detector's gate comes from a replica of the xdet and xclamp stack fed with 1/24 of the
       bias unit, so the rest current follows the bias current. It is 12 nA at ss, 2.1 V, -20 C,
       26 nA at tt and 35 nA at ff, 2.1 V, 85 C. The fixed tail went from 1.4u/4u to 1.2u/4u.
       Without the comparator (see the next row) the loop has 47.6 degrees at no external load
       and 53.3 degrees at 10 uA at ff, 2.1 V, 85 C, and 49.8 and 56.7 degrees at ss, 2.1 V, 85 C.
       The undershoot is at most 125.8 mV (ss, 2.1 V, 85 C) over the corners and crossings.
   * - Phase margin at light load jumped by up to 15 degrees between runs with almost the same
       circuit, and the supply current of the loop-gain bench's operating point read 52 to 63 uA
       at no load and 10 uA, where 30 and 40 uA were expected (ff, 2.1 V, 85 C).
     - The DC solver falls back to a transient operating point, which leaves the comparator's
       holding latch midway at 0.92 V. It then draws about 22 uA from VOUT, a load that the bench
       does not set, and the margin is that of a heavier load.
     - Not mended in the loop. ``.nodeset`` on the latch did not hold it. The crossings run the
       loop-gain deck twice more, once printing the supply current and the latch voltage of the
       operating point and once without the comparator, and the design figures at light load
       come from the run without it. The comparator or the bench needs a defined latch state in
       the operating point. The benches now take the operating point from a supply ramp, which
       leaves the latch resolved, and rows hold it there (section Benches).
   * - The DC loop gain at 2 mA fell from 84 to 88 dB at 3.3 and 3.6 V to 58 to 64 dB at 2.1 V (ss
       and ff, -20 and 85 C).
     - The pass array leaves saturation, not the sink cascode. With 0.30 V across it at 2 mA its
       VSD is 27 to 101 mV below its saturation voltage, and its gm/gds falls to about 3. The sink
       cascode M6C keeps 0.32 to 0.61 V of headroom and M6A 0.12 to 0.24 V (PSP saturation
       voltage, slow and fast, both temperatures).
     - Left as it is, because it is harmless to load regulation and trim. In operating points of
       the whole regulator (ss and ff, -20 and 85 C) the output falls by 1.2 to 1.4 mV from 10 uA
       to 2 mA at 2.1 V, against 1.2 mV at 3.3 V where the points are sound, about 0.08% of
       1.8 V. At 2 mA it moves by 0.3 to 0.5 mV from 2.1 to 3.3 V. The trim row covers 2.1 V and
       2 mA on its grid. More headroom would need a wider pass array. With the PCASC change
       under Bias the DC loop gain at 2.1 V and 2 mA reads 62.0 to 69.7 dB (slow and the crossings). One of those points, ss,
       3.3 V, -20 C at 10 uA, read 1.8051 V, a solver state of the kind listed under Benches.
   * - A VIN rise from 2.4 to 3.6 V in 1 us at 10 uA lifts VOUT by 673 mV at tt (linestep,
       schematic).
     - During the edge the pass gate lags VIN by 0.12 V. To follow a 1.2 V/us edge the gate needs
       about 8 uA into Cm and the pass array's gate-drain capacitance, and the light-load second
       stage gives at most 2.8 uA through M5 (probe of the linestep deck at tt, schematic). The pass
       array at 10 uA is in weak inversion, so 0.12 V multiplies its current about 35 times, and
       VOUT has risen by 0.67 V before the loop can act on it.
     - Mended by the VIN slew feedforward in the next rows. Before it, three circuits were tried on the schematic at tt (studies configuration). A
       0.1 pF capacitor from VIN to NBIAS gave 656 mV. A mirror of the detector's clamp into the
       tail gave 453 mV at 2u/4u and 259 mV at 8u/4u, but its rest current cost light-load phase
       margin (fast, 2.1 V, 85 C: 10 uA from 62.4 to 51.8 degrees at 2u/4u, no load 43.7 degrees at
       8u/4u). The same mirror with a current threshold against a PMOS copy of the replica's
       current drew no rest current, but at 2u/1u its push of up to 168 uA saturated the amplifier
       into a relaxation oscillation between 1.80 and 2.15 V, and at 0.5u/8u it gave 492 mV.
       Feedback from VOUT acts too late here.
   * - A first feedforward, a PMOS diode on a 1 pF capacitor to VSS with a fixed 21 nA sink and
       six times its current into the gate, cut the rise at 10 uA from 673 to 426 mV. It moved
       VOUT by 8 mV at rest, and with a matched sink cancelling its rest current VOUT stood up to
       93 mV high for 20 us after a VIN fall (tt, schematic linestep).
     - The diode's rest current went into the gate. After a fall the capacitor holds the diode's
       gate above its rest level, and the fixed sink brings it back at 21 nA, about 50 us a volt,
       while the cancelling sink keeps pulling the gate.
     - A push and pull pair. XFD carries the capacitor's current on a rise, and XFC, whose gate VB
       sits two gate-source voltages below VIN, carries it on a fall. At rest both carry the same
       current, so the push of XFP and the pull of XFQ cancel, and FFG returns to rest within a
       microsecond after either edge.
   * - With 1u/2u devices in that pair the gate overshot after each edge, and VOUT fell to 1.739 V
       after the VIN rise (tt, 10 uA, schematic).
     - XFD and XFC ran in strong inversion at 1.2 uA, so FFG lagged VIN by 0.36 V, and the charge
       left on the capacitor went on driving the gate after the edge. VB lagged VIN by 0.16 V too.
     - XFD, XFC and the VB stack at 8u/1u, and 0.15 pF from VB to VIN. The dip and rise at 10 uA
       fell to 28 and 38 mV (tt, schematic).
   * - With the pull fed straight into GATE, VOUT moved by 4.5 to 5.4 mV at rest.
     - The pull device's drain sat at the gate, about 2 V above its diode's drain, and its output
       conductance loaded the gate node.
     - The push goes into PSRC and the pull into NSRC, so that the cascodes M5C and M6C carry the
       feedforward. VOUT moves by 0.2 mV at rest.
   * - With Cff of 0.86 or 0.73 pF in place of 1 pF the dip at 10 uA rose to 108 to 223 mV
       (schematic, three corners).
     - The pull through M6C saturates, since M6C's gate sits on NCASC, so the dip has a cliff when
       six times Cff falls below the gate's 5 pF of Cm and its gate-drain capacitance.
     - 1 pF kept. On the extracted core the largest excursion at 10 uA is 125 mV (slow). The
       margin at fast, 2.1 V, 85 C and no load is 46.5 degrees against 47.0 without the
       feedforward, and PSR at 2 mA rises by 17 to 20 dB at 10 kHz and by 9 dB at 100 kHz (tt,
       schematic).
   * - Phase margin with no external load of 45.6 degrees at fast, 46.5 at fast, 2.1 V, 85 C and
       46.6 at ss, 2.1 V, 85 C with bcs passives, and 51.2 degrees at fast with 10 uA (schematic,
       loopgain). The extracted core read 44.6 degrees at fast.
     - With no external load the pass array carries only the divider's and the comparator's
       current, so p2 sits close to f_u. Lowering Gm or raising Cm would mend it, but costs the
       light-load slew that a wake-up needs.
     - xrmin, an rppd resistor of 0.5u/233u from VOUT to VSS, adds 15.6 uA at tt, within 2% from
       -20 to 85 C. The least margin at 0 and 10 uA over the locked corners, the hot low-supply
       points and the crossings is now 54.6 degrees (fast, no load), for 42.2 uA of quiescent
       current at tt against 26.5 uA (section Minimum pass current of Loop design).
   * - A handover that switched xrmin off above about 100 uA gave a phase margin of 80.6 degrees
       with f_u at 537 kHz at tt and 50 uA, against 73.1 degrees and 470 kHz at 100 uA, where
       every other corner rose steadily with load (schematic, loopgain at 0, 10, 50, 100 and
       200 uA and 2 mA). xrmin went to VSS through a 4u/0.5u NMOS, whose gate a PMOS mirror on
       VOUT pulled up with 0.25 uA from NBIAS and a 4u/1u NMOS on ISNS, 1/400 of the pass
       current, pulled down. It held 54.7 degrees at fast with no load and gave back the margins
       from before xrmin at 200 uA and 2 mA, for 0.3 uA more at tt. Its dropout was not run.
     - Near its threshold the comparison has a high gain. The resistor's current then falls as
       the pass current rises, which adds to the pass device's transconductance inside the loop,
       with a slow pole on the comparison's gate.
     - Not kept, and no load step through the threshold was run. The plain resistor stays. A
       handover needs a comparison of low gain, for example one degenerated by a resistor, and a
       load step that crosses it.
   * - Load release from 2 mA to 10 uA in 1 us overshot by 184 to 232 mV (loadstep, schematic,
       tt, slow, fast and ss, 2.1 V, 85 C), with the pass gate 0.6 V short of its light-load
       level at ss, 2.1 V, 85 C.
     - The load-tracking tail falls with the pass current, so the second stage lifts the last
       part of the gate on a light-load current, and VOUT takes the pass current meanwhile.
     - Mended first by the release boost and shunt in the next rows, then by the release shunt
       driven from the input pair, in the last three rows.
   * - A boost of five times the excess of two copies of XCLAMP over three copies of XDPA, fed
       into PDRN, cut the overshoot only from 231.7 to 179.6 mV (loadstep, schematic, ss, 2.1 V,
       85 C), and the undershoot rose from 124.3 to 126.5 mV.
     - XCLAMP's current grows only once the detector's source has risen several n UT above its
       rest, so the boost woke late, at about 90 mV of overshoot, and it was weak.
     - Gain raised and a shunt added, in the next rows.
   * - With the boost at twenty times the excess the overshoot fell to 147.6 mV, but the gate
       went on to 1.75 V against its settled 1.51 V and VOUT fell to 1.736 V 2 us after the peak
       (loadstep, schematic, ss, 2.1 V, 85 C).
     - The boost lasts while the detector's source stays high, which is while VOUT stays above
       its set point, so the pair keeps lifting the gate. With the pass off, VOUT falls at the
       30 uA of load and divider into 200 pF.
     - Boost at ten times the excess, and a shunt on VOUT that drains the excess charge instead
       of moving the gate further.
   * - A shunt of 1000 times the excess (10u/1u into a 2u/0.5u diode, 200u/0.5u on VOUT) with
       the boost at ten times gave 137.2 mV. SDRN rested at 0.26 V and stood at 0.36 V 10 us
       after the release (loadstep, schematic, ss, 2.1 V, 85 C).
     - With two copies of XCLAMP the threshold was still passed late. SDRN had no path to VSS
       but the diode's own subthreshold current.
     - Eight copies of XCLAMP against twelve of XDPA, which pass the threshold earlier, and
       XSOFF on NBIAS holding SDRN at VSS. This gave 84.9 mV at ss, 2.1 V, 85 C and was kept in
       the first cut, which the next three rows fault.
   * - With the kept circuit the undershoot rose by 3.8 to 4.6 mV at every corner (loadstep,
       schematic: 124.3 to 128.9 mV at ss, 2.1 V, 85 C). XRM at 2u/1u in place of 8u/4u gave
       125.9 mV of undershoot but 147.6 mV of overshoot.
     - XRM's gate, about 32 um2, loads the detector's source beside the 2 pF coupling
       capacitor and shrinks the pull-down's swing. A shorter XRM no longer copies XCLAMP, and
       the threshold moves.
     - Boost and detector copy removed. The release shunt driven from the input pair loads no
       detector node.
   * - With the kept circuit the loop-gain bench found no operating point at ff, 3.6 V, 85 C and
       10 uA: "Transient op failed, timestep too small" (schematic). A plain transient of the
       same deck from a 50 us supply ramp settles at 1.8012 V with XRD and the shunt off.
       Removing XSH, then XRP, then XSP, XSN and XSOFF, then XRD from the deck did not help.
     - Not found. The plain transient suggests the supply-ramp operating point, not the
       circuit, but that is not shown.
     - Not mended in that circuit. The same transient showed VIN - RTHR at 75 mV, so eight
       copies of XCLAMP at rest carried about 0.9 of XRTH's current there. The circuit was
       replaced by the release shunt driven from the input pair.
   * - With the kept circuit the line transient at slow and 2 mA rose from 111.6 to 143.8 mV
       (linestep, schematic), the peak after the VIN fall, 1.942 V at 61.6 us. The same deck
       rerun with more nodes saved followed another path, with VOUT at 1.720 V at 61.5 us and a
       peak of 1.820 V at 63.4 us, where the shunt opened.
     - Not found. The peak follows the bias collapse on the VIN fall (section Bias), when DREF
       and with it XRTH's threshold fall with the bias current, and the solution at that point
       depends on the step history.
     - Not mended in that circuit, which was replaced by the release shunt driven from the
       input pair. That shunt's threshold is a ratio of the pair's currents and does not
       collapse with the bias.
   * - A release shunt driven from the input pair, with a quarter of I4 (XHA 1u/2u) against I3
       (XHB 4u/2u), ten times the excess into SY and 100 times that into XHS, gave 165.9, 163.8
       and 170.5 mV of overshoot (loadstep, schematic, tt, slow, fast, with the minimum load).
       SZ rested at 0.30 V before the release and stood at 0.39 V 8 us after it (tt).
     - With I4/I3 = 4 the comparator tripped only about 54 mV above the set point, and ten times
       the excess charged the shunt's 100 um2 gate slowly. During the VIN ramp at start-up XHQ
       charged SZ while XHY lagged VIN, and only XHN's subthreshold current discharged it.
     - XHB at 2u/2u, half of I3, so the trip falls to about 35 mV. XHOFF on NBIAS holds SZ at
       VSS. More mirror gain, in the next rows.
   * - With half of I3, XHOFF and ten times the excess into SY, VOUT still reached 1.911 V,
       at least 112 mV of overshoot in samples 0.25 us apart. With twenty times (XHM 20u/1u) the
       overshoot was 106.4 mV (runs of the loadstep deck with more nodes saved, schematic, tt).
     - SZ took about 0.25 us after the trip to reach the shunt's threshold.
     - XHQ at 1.5 times XHY, 30 times the excess into SZ and 3000 times into XHS, gave 98.1 mV
       at tt and is kept.
   * - With XHQ at four times XHY (XHY 1u/1u, XHQ 4u/1u) the overshoot was 129.9 mV and VOUT
       swung between 1.776 and 1.917 V for 2 us after the release. At eight times it was
       167.4 mV and still swinging 1.8 us after the release (same runs, schematic, tt).
     - The pair, the mirrors and XHS close a local loop on VOUT. With that gain the shunt pulls
       VOUT below the set point before SZ has discharged, the main loop opens the pass device
       again, and the comparator trips again.
     - 1.5 times kept, 2.7 times below the lowest gain that rang.
   * - The kept shunt without cascodes put up to 3.32 V between gate and drain on XHA, 3.44 V on
       XHM and 3.47 V on XHQ at ff, 3.6 V, 85 C (loadstep deck with node voltages saved,
       schematic, commit 7520dae).
     - At rest SX and SZ sit at VSS while OUT2 and SY sit less than a volt below VIN, and XHM's
       drain rests at SY.
     - Cascodes XHAC and XHQC on PCASC and XHMC on NCASC, which leave at most 2.26 V. They
       raised the overshoot from 98.1, 87.1, 103.3 and 102.4 mV to 109.9, 94.9, 114.5 and
       102.9 mV (loadstep, schematic, tt, slow, fast and ss, 2.1 V, 85 C).
   * - With the cascodes the line excursion at slow and 2 mA rose from 89.5 to 114.1 mV against
       111.6 mV before the release shunt (linestep, schematic), the peak after the VIN fall.
     - Not checked with node voltages. PCASC and NCASC follow the bias current, which collapses
       on a VIN fall (section Bias), so the cascodes probably turn the shunt off just when VOUT
       rises.
     - Open. XHMC's gate on VOUT would not follow the bias and keeps its oxide within 3.3 V. XHAC
       and XHQC would need a level of their own, since a PMOS gate on VSS puts VIN across its
       oxide. On the extracted core the line_transient row reads 114.6 mV at slow and 2 mA against
       112.4 mV before (sign-off run of commit 2093672).
   * - In the first whole sign-off run with the shunt (commit 2093672, extracted core) the trim
       bench lost 11 of 30 samples. Eight trim searches (slow samples 3, 4 and 6 to 10, tt sample
       7) stopped in their operating point with "too many analog/event-driven solution
       alternations" and a convergence problem at the CMP bridge, although every analog node
       there held a regulating state.
     - With the shunt off XHM, XHMC, XHY and XHQ carry nothing, so SY, SYM and SZQ were set by
       leakage alone and moved between the solver's iterations. The d_cosim bridges take any
       change of the analog solution as a new event, and the alternation never ended. The
       mismatch draw decided the leakage balance, which is why some samples failed.
     - XHBL, 0.5u/12u on NBIAS, keeps about 40 nA in XHMC and XHY at rest, and XHQ passes 1.5
       times it to XHOFF, whose 0.25 uA holds SZ near VSS. Every node of the shunt then has a
       defined current. Every search of ten samples at slow then ran clean, and the release
       overshoot on the extracted core fell from 142.0 to 128.3 mV at tt and from 142.8 to
       130.8 mV at fast.
   * - At fast on the extracted core the output switches between about 1.93 and 1.81 V a few times
       in the first 2 us after a release before it settles (loadstep, ``make plots`` on commit
       9066b2e). tt and slow settle without it.
     - Not traced. The shunt and the pair close a loop around VOUT, with the chain's gain and a
       delay of about 0.25 us from the trip to the shunt's gate, and its damping at fast was not
       measured.
     - Open. A lower gain in XHQ or a slower SZ would damp it and raise the overshoot. The release
       row is met at 130.8 mV there.

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The DC operating point of the closed loop failed at every step (gmin and source stepping)
       and settled with VOUT at VIN.
     - The VFB hold fed VFB back to its own sense inverter, a latch with a second solution that
       the solver could not leave.
     - Hold removed. The 37.5 fF capacitor keeps VFB low until the tree connects the tap, and
       the operating point now converges directly.
   * - A 110 us start-up transient took 124 s, and a 1 ms ramp would have taken tens of minutes.
     - 1545 series rppd units, each an r3_cmc instance with internal nodes.
     - The outer sections are the 2.5u/2u unit in series, four steps each, and each tap step is
       one unit four times as wide (10u/2u), which has the area of four units in parallel. The
       string has 435 instances. At tt without mismatch the step is 0.130% of the string
       (0.129% with four units in parallel), code 10000 with TRIM_HALF low sits 0.004% below two
       thirds, and eight steps are 1.039% of the string, at -20, 27 and 85 C alike.
   * - Replacing the string's 435 rppd instances by ideal resistors cut a trim search from 68 s
       to 43 s (tt sample 1), but the wide tap units alone left a held-code transient at 63 s
       against 65 s.
     - Series units of the same length are needed for equal temperature coefficients, so the
       outer sections cannot be merged without losing area.
     - None. The bench time was cut at the transient steps instead (section Benches).
   * - Operating points of the whole regulator at slow and -20 C fail Newton, gmin and source
       stepping and end in ngspice's transient fallback. The loop-gain bench falls back at 10 uA
       on the nominal corner and on one of five mismatch samples at 200 uA. An operating-point
       deck at slow over five samples and four loads (0, 10 uA, 200 uA, 2 mA) falls back at 3 of
       20 points, all at 200 uA. The same deck with one more ``.param`` line failed at 6 of 20,
       two of them at no load and one at 10 uA.
     - Not one latch. With the tree and shifters replaced by a 1 kOhm or a 60 kOhm resistor
       from the code 10000 tap, or the tree's switches by fixed resistors of 170 Ohm (on) and
       1 TOhm (off), 0 of the 20 points fell back. Each other change left 1 to 4 of 20: ideal
       shifters (2), fixed switch resistors of 10 kOhm (1), switches four times as wide (3),
       the switches' wells on the string node above the top tap (4), no comparator (1), no
       comparator and ideal shifters (2). The linear solver moves the failures too: a pivot
       threshold of 0.1 or KLU leaves 1 of the 5 points at 200 uA. At one point (sample 4,
       200 uA) Newton fails even from a nodeset of every circuit node at the fallback's final
       state. The solver's convergence is marginal near the solution, and a difference of one
       point in 20 between two changes means little.
     - Not fixed. No change that keeps PMOS switches and shifters brought the count to zero, so
       none was kept. The fallback's final VOUT agrees with a direct solution within 0.08 mV at
       the points checked, and the rows on each bench's operating point hold VOUT within 1%. A
       ``.nodeset`` of VOUT at 1.8 V and VFB at 1.2 V in the loop-gain bench left 8 of 9 runs
       (tt, slow and fast at 0, 10 uA and 2 mA) in the fallback, so it was not kept either, and
       ``rshunt=1e12`` in place of ``1e14`` left both loop-gain runs at slow (10 and 200 uA) in the
       fallback (``signoff sim`` on a scratch copy of the configuration). The
       trim search reads only settled outputs after a fallback, and the held-code decks, which
       start from 0 V, refuse one (section Benches). Since then the loop-gain, PSR and dropout
       decks no longer ask Newton for their operating point (section Benches).
   * - The planted divider fault with each tap unit a third too long (2.67 um) read a handover of
       35.42 mV at tt against the supply_order_handover limit of 35 mV, a catch by 0.4 mV.
     - The longer tap units lengthen the whole string too, so the step grows by less than a third.
     - The planted fault draws the tap units 3 um long, and the handover reads 39.2 mV at tt
       (``signoff sim signoff/ldo.toml supply_order --corner tt`` on a patched copy).

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The loop-gain bench's operating point never settled when the solver fell back to a
       transient operating point.
     - A 1 GH inductor and 1 F capacitor probe hold VFB at the amplifier for seconds.
     - Voltage injection by a series source between the divider and the amplifier's gate. The
       gate draws no current, so this alone gives the loop gain.
   * - Start-up time and overshoot were not computed.
     - Results of ``.meas`` cards are not vectors in the control block.
     - Every measure that a later line uses is made by ``meas`` inside the control block.
   * - The 1 ms VIN ramp stopped with "timestep too small" at VIN near 1.4 V (tt).
     - The largest step was 220 ns, a five-thousandth of the run, too coarse where the bias and
       the tree switch on.
     - The step is a twenty-thousandth of the run, 55 ns on the 1 ms ramp, which completes.
   * - The function bench's runs on the 10 us ramp took up to 583 s at slow, about as long as
       the 1 ms ramp, and the bench took 43 CPU-minutes of a CI run.
     - The step of a twenty-thousandth of the run is 5.5 ns on the 10 us ramp, far finer than the
       start-up needs.
     - The step is a two-thousandth of the run and at most 100 ns. At slow the 10 us ramp then
       ran in 126 s with a start-up of 4.065 against 4.081 us and the same output to 1 uV, and
       the 1 ms ramp in 382 s against 589 s with the same output and start-up (scratch copies of
       the deck, schematic bias, extracted core).
   * - The operating point of the whole regulator failed with singular matrices on the string's
       nodes, and the solver fell back to slow transient operating points.
     - Hundreds of series rppd units whose internal nodes have almost no conductance to ground
       while the iteration is far from the solution.
     - ``rshunt=1e14`` in the sign-off options. It moves a tap by about 1 uV. Transient benches
       also ramp every source from 0 V, so their first point is trivial.
   * - The start-up transient could not find its first point at the slow corner.
     - VREF, VDD_DIG and VTRIM were at full value while VIN was 0 V, which forward-biases junctions
       of the VOUT-supplied blocks.
     - The function bench ramps every bench source with VIN.
   * - Operating points of the whole regulator looked wrong. At ff, 3.6 V, -20 C without load the
       loop-gain bench read VOUT of 1.819 V and a loop gain of -92 dB at 10 Hz. At 10 uA with
       mismatch they read 1.707 to 2.197 V on slow samples, where transients from 0 V settle at
       1.796 to 1.801 V.
     - These were not DC solutions but the last state of ngspice's transient fallback, which ran
       after Newton, gmin and source stepping failed, with the output capacitor still
       discharging (at ff, -20 C and no load the pass gate stood at 3.53 V against 3.05 V in a
       settled transient).
     - The fallback remains (section Divider). The loop-gain bench at tt, slow
       and fast with 0, 10 uA, 200 uA and 2 mA falls back in 1 of 12 runs (slow, 10 uA), and at
       slow with five samples in 1 of 5. Every run reads VOUT of 1.7906 to 1.8025 V. The PSR
       bench (tt, slow and fast, 18 runs) and the dropout bench (slow, 2 runs) converge
       directly. Where a fallback and a direct solution of the same deck were both found they
       agree within 0.08 mV.
   * - A DC sweep of VIN from 0 V with the 200 uA bench load held VOUT at -1.44 V up to VIN of
       0.5 V, and below 0 V up to about 1 V (slow sample 4).
     - The load is an ideal current source, which forward-biases the junctions on VOUT when the
       regulator cannot supply it. Source stepping scales it with VIN, so the stepping starts
       from such states.
     - Not adopted. A load that falls to zero below 0.1 V left 1 of 5 slow points at 200 uA in
       the fallback against 3 of 5, no better than a change of pivot threshold.
   * - Transients of the whole regulator stopped with "timestep too small" during the supply
       ramp or at a decision, naming VREF, VTRIM, VIN or PGATE. The trim bench retried such a run
       at half the step. A sweep of 18 ramps (slow and fast at -20 C, nominal and mismatch,
       largest step 50 and 100 ns) stopped 6 times, and 4 more of 18 at 25 and 200 ns.
     - The comparator's NOR latch. While VOUT ramps through 0.6 V the shifted clock, the
       StrongARM's outputs and both latch inputs sit at mid-rail, and the latch resolved from near
       balance there (held 0.34 V, held_n 0.30 V at the stop). The node that ngspice names is not
       the cause. Without the NOR latch, or with an ideal low clock inside the
       comparator, the same 18 ramps all ran to the end.
     - 54 fF from held to VSS and from held_n to VOUT start the latch with CMP low. All 36 ramps
       run to the end, the retry is gone, and a stopped run fails the trim bench.
   * - One trim sample took about 5 minutes: 90 s for the search and 60 s for each held-code
       transient (tt, two samples at two at a time, 5 min 1 s).
     - Largest steps of 5 ns in the decisions and 50 ns in the held transients, both set for the
       stopped runs above.
     - 20 ns in the decisions, which read the same levels as at 5 ns, and 500 ns in the held
       transients, which read the same output as 50 ns to 10 uV at every point (tt sample 1,
       -20 C). The search alters its code sources in place instead of resetting for each
       decision. The same two samples take 1 min 23 s, about 48 s of search and 10 to 14 s for
       each temperature. Ten samples at slow take 5 min 32 s at three at a time.
   * - With the extracted core, the trim bench failed tt sample 2 because the search deck's first
       operating point came from ngspice's transient fallback, which the bench then refused.
     - The DC solver of the whole regulator is marginal (dc_states), so any operating point of the
       search can fall back, and refusing every fallback fails samples at random.
     - The search deck accepts a fallback operating point but reads nothing before it settles. The
       untrimmed output comes from a 5 us transient at the nominal code instead of an operating
       point, and every read (the untrimmed output and each decision) fails when VOUT moved more
       than 0.25 mV, a fifth of a half step, between two windows 1 us apart just before it. The
       held-code decks start from 0 V and still refuse a fallback. Both tt samples then ran
       (``signoff sim signoff/ldo.toml trim --corner tt --samples 2``, drifts under 0.01 mV).
   * - In the first whole CI run with the extracted core, the searches of tt sample 10 and fast
       sample 7 stopped with "timestep too small" about 60 ns after a comparator clock edge, and the
       supply_order bench at slow stopped at 67.1 us, while VDD_DIG rose.
     - The comparator's StrongARM and the shifters switch in a few nanoseconds, and at the default
       truncation tolerance (trtol 7) the solver cut its step to nothing there. The stopped
       decision of fast sample 7 read CMP from the half-run and would have held code 19 instead
       of 17, which the bench refused.
     - Both decks set trtol to 1. Rerun from the CI's own decks, both searches and supply_order at
       tt, slow and fast ran to the end with the codes of the bounded 5 ns step, at 16% more time
       for the search (a bounded 5 ns step cost 25%).
   * - At fast, 2.1 V, 85 C with no load the loop-gain bench's operating point converged
       directly, with the comparator's latch outputs both at 0.92 V and 53 uA drawn from VIN
       against 30 uA, and the fallback at slow, 2.1 V, 85 C and 10 uA ended in the same state.
     - The latch's metastable point is a DC solution, and Newton cannot tell it from the two
       resolved states. ngspice's default fallback starts from 0 V with the supplies at full
       value and runs 10 us, so it too can end there.
     - The loop-gain, PSR and dropout decks take their operating point from ngspice's transient
       operating point alone (``optran 0 0 0 200n 150u 50u``). The supplies ramp from 0 V over
       50 us and the part settles for 100 us, as it does when it powers up, and the latch
       resolves low. 150 and 1500 us give the same phase margin to 0.001 degree (fast, 2.1 V,
       85 C, no load, extracted core). Each deck prints ``latch_split_v``, and project rows hold
       the latch's outputs at least 1.6 V apart. The PSR measure test sets its output's DC level
       by a source, because its 1 kHz pole does not settle within 150 us.
   * - In the first CI run with the slew feedforward, trim slow sample 8 failed because VOUT moved
       by 0.349 mV over 1.5 us before the untrimmed read, the model bench refused its regulator
       deck's fallback operating point, and supply_order of the planted divider fault stopped at
       67.1 us at slow with "timestep too small".
     - The search deck's operating point came from gmin stepping and left the comparator's latch
       to resolve during the first microseconds, and the model's deck was refused for the fallback
       that the trim bench already accepts. In supply_order the divider's level shifters flip
       slowly while VDD_DIG rises, and the step control at trtol 1 and 10 ns steps collapsed there.
     - The search deck and the model's regulator deck take their operating point from the same
       supply ramp as the sign-off benches, and the model bench accepts it there alone. Sample 8's
       deck then read the same five decisions and code 19 with a settled untrimmed read (drift
       below 1 uV). supply_order keeps trtol 1 and allows 20 ns steps, and ran to the end clean
       and with the fault at tt, slow and fast (handovers of 27.6 and 39.2 mV). The default trtol ran the
       faulted slow deck too, but stopped at 67.1 us with an earlier core.
   * - The series source at VFB read a phase margin of 90.2 degrees at tt and 2 mA, and 98.0 at
       slow, where two injections read 80.8 and 87.7 (loopgain, extracted core). Above 100 MHz its
       loop gain flattened near -4 dB with the phase past -340 degrees, so no gain margin could be
       read.
     - A series source reads Tv = T (1 + Zr Yin) + Zr Yin, with Zr the divider's tap impedance and
       Yin the amplifier's input admittance. The input pair's gate capacitance makes Zr Yin
       comparable to T from about 1 MHz, and f_u at 2 mA lies at 3 to 4 MHz. At 10 uA, with f_u
       near 300 kHz, the error is 0.4 degrees.
     - The loop-gain decks (loopgain, core_loopgain and both crossings decks) add a current source
       at VFB and run the AC sweep twice, once for each injection, and combine the two by Tian's
       method. A probe at the divider's top, where a single source is right, agrees with the new
       figure within 0.01 degrees at tt and 2 mA. The decks print gm_db and f180_mhz, and a loop
       whose phase never reaches -180 degrees fails the run (section Equations and figures of the
       loop design).
   * - The first noise deck ran its noise analysis without an error but made no plot, and every
       figure after it failed on a missing vector (measure test on a resistor and capacitor).
     - ngspice runs ``noise`` only when the input source that the command names has an AC value,
       and otherwise returns silently.
     - VIN carries ``ac 1`` in the noise deck, and a measure test fails a deck whose input source
       has none.
   * - A guard such as ``if points < 81`` passed on a vector that did not exist, and an index past a
       vector's end read its last element.
     - ngspice takes a condition that it cannot evaluate as false and warns without an error, and
       it clamps an index to the vector's length with a warning.
     - The guards of the noise and loop-gain decks act on vectors made by ``let`` first, which
       fails with an error when its input is missing. The noise deck also checks the sweep's
       length and the frequencies at the indices that it reads.
   * - Once the release shunt was built, three held decks of the trim bench (tt samples 4 and 5,
       slow sample 5, all at -20 C) stopped with "timestep too small" at 190.8 or 430.9 us, a
       release from 2 mA to 200 uA, and the supply_order deck at slow stopped at 66.0 us while
       VDD_DIG rose (sign-off run of commit 2093672, extracted core).
     - The shunt switches on within a few hundred nanoseconds at a release, and the held decks ran
       at ngspice's default truncation error of 7 with 0.5 us steps. In supply_order the divider's
       level shifters flip while VDD_DIG rises, as before.
     - The held decks keep the truncation error at 1, which ran the failing deck of tt sample 4 in
       27 s. supply_order holds its steps to 10 ns. A run at slow with 10 ns steps, one with a
       gmin of 1e-11 and one with 5 ns steps and a tighter charge tolerance all ran clean.
   * - With XHBL in place and the held decks at a truncation error of 1, the search of tt sample 8
       stopped with "timestep too small" at its first comparator clock, 10.57 us (trim bench at
       tt and slow, commit 9066b2e before its search step changed, extracted core).
     - The search ran with steps of up to 20 ns, chosen before the release shunt existed.
     - The search's steps are held to 10 ns, which ran that deck clean. A gmin of 1e-11 did not.
       The search takes about a fifth longer.
   * - A whole CI run took 38 min 31 s against the 30 minutes that the architecture budgets
       (CI run on commit 08dd0e9). Runs at the slow corner took three to four times as long as at
       tt, for example 111 s against 27 s for the loop-gain bench at 10 uA.
     - At -20 C the sparse solver refactored the matrix at nearly every Newton iteration. The
       supply ramp of that loop-gain run spent 24 s of its 38 s factoring, against 1.6 s of 10 s
       at 85 C. The transient benches also held every step to 20 ns (ngspice's default largest
       step is the print step) through long settled spans, the trim search held 10 ns through
       its quiet clock cycles, and the held decks followed 1 us edges between static points.
     - KLU in the sign-off options, which took that supply ramp to 20 s with 1.9 s of factoring
       and read the same figures. The noise deck keeps the sparse solver for its noise analysis,
       and supply_order keeps it too, since with KLU it stopped with "timestep too small" at tt.
       The line, load, short and start-up decks run at a truncation error of 1 with steps of up
       to 200 ns, and powerdown up to 100 ns. Against a run at 5 ns steps the load step's peaks
       read within 0.7 mV (20 ns at the default, 2.0 mV) and the line step's within 0.2 mV. The
       trim search takes steps of up to 100 ns and the held decks 10 us edges and 1 us steps.
       All 30 samples of the CI run read the same decisions, levels and held outputs to 10 uV
       (scratch reruns of that run's decks). The CI run on commit 7d91974 took 22 min 14 s, with
       a summed bench time of 7084 s against 13347 s and 105 s a trim sample against 204 s.
   * - With steps of up to 200 ns the start-up time at tt read 0.716 us, against 0.774 us in a
       run at 5 ns steps (scratch reruns of the CI run's function deck).
     - The start-up and wake-up times were the time of the last point outside the 1% band, which
       lies up to one step before the output enters it.
     - Both benches interpolate the last crossing of the band with ``meas``, as the short's
       recovery does. The start-up reads 0.773 us at tt and the wake-up at 10 uA 8.278 us, against
       8.277 us at 5 ns steps (``signoff sim`` at tt). A test with 1 us steps reads the entry
       between two points.

Comparator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - VTRIM kicked by 25 mV, offset of -2.9 mV without mismatch.
     - The input pair's gate charge meets 10 pF on VTRIM against 200 pF on VOUT.
     - Equal RC filter (PMOS resistor, MOS capacitor) on both inputs, now 0.02 mV.
   * - Drain nodes overshot to 3.2 V.
     - Channel charge of a large, long pair switched on fast.
     - Pair at L = 1 um with a weak tail, now under VOUT plus 0.1 V.
   * - Offset sigma of 8.2 mV in the first mismatch run.
     - The latch NMOS offset reached the input almost unscaled, because at 1.8 V common mode the
       pair leaves saturation as the latch turns on.
     - Integration capacitors on the pair's drains, sigma 1.39 mV over 30 samples.
   * - The offset search read 13 mV for a 10 mV test shift.
     - The operating point left the SR latch midway, drawing current that pulled VOUT down.
     - ``.ic`` on the latch, and the bench fails any decision that draws current before the edge.
   * - Back-to-back decisions at 1 MHz were wrong at tt.
     - A 100 kOhm input filter lagged behind the VOUT dip of each decision.
     - Filter cut to 20 kOhm. Back-to-back decisions at the fast corner are still wrong, so the
       trim search settles 5 us before every decision.
   * - Supply-ramp transients of the whole regulator stopped with "timestep too small" near
       VOUT of 0.6 V.
     - The NOR latch that holds the decision resolved from near balance while its inputs sat at
       mid-rail (section Benches).
     - 54 fF cap_cmim from held to VSS and from held_n to VOUT, so the latch powers up with CMP
       low, the state that the offset bench set with ``.ic``.
   * - Both inputs of the pair rose 0.11 V above VOUT for tens of nanoseconds after each
       decision (ff, 85 C, comparator alone), and to 1.94 V in the trim search at ff with VOUT at
       1.83 V.
     - When the reset recharges the drains and the tail, the pair's channel charge lifts both
       gates through the input filter's 3 pF. Recharging the drains about three times slower took
       the peak from 1.912 to 1.889 V.
     - Filter capacitors of 9 pF with a third of the resistance, so the time constant stays at
       60 ns. The peak is now 1.838 V (0.04 V above VOUT) with the comparator alone, and 1.865 V
       in the search at ff with VOUT at 1.831 V. The offset sigma over 30 samples at tt is
       1.391 mV (1.390 mV before).

   * - Operating points of the whole regulator fall back to ngspice's transient operating point
       (section Divider). With CLK low the SR latch is bistable, and its midway state draws about
       22 uA from VOUT.
     - Not the latch. Without the NOR latch the slow operating-point deck fell back at 3 of 29
       points against 6 of 29 with it, and without the whole comparator at 1 of 20 against 3 of 20.
       At the point where Newton fails from a nodeset of the solution (slow sample 4, 200 uA),
       removing the StrongARM's latch, the clock shifter's cross-coupled loads or the input
       filter's capacitors each let Newton converge, and removing the NOR latch did not.
     - None in the comparator. The direct solution checked (slow, 10 uA) holds the latch with
       CMP low.

   * - The trim bench at tt failed sample 1 of 2: one of the search's five decision transients
       stopped with "Timestep too small" 29 ns after the clock edge, naming VREF. Sample 2
       completed with code 17 and an error of 0.136%.
     - Not traced. The search's operating points converged by dynamic gmin stepping without the
       fallback, so the fallback is not the cause.
     - None yet. The run fails the trim bench as it should.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - A low-voltage cascode in the core left saturation at 85 C.
     - NCASC is set for the amplifier's 10 uA devices, too high for the weak-inversion core.
     - Simple diodes in the core, cascodes on the output branches only.
   * - The start-up gate fell before the loop ran.
     - Start-up current was mirrored into the PCASC sink through the NCASC replica.
     - The sink has its own reference diode fed from the PMOS gate line.
   * - At ss and -20 C the 1 ms ramp started only at VIN of 2.07 V.
     - The start-up device's nA current was outrun by the gate line following VIN.
     - Start-up device widened to 10u/1u, a 0.5 pF capacitor on the gate line, resistor RQ added.
       The capacitor is now 0.25 pF (last row).
   * - The start-up device's margin in operation was thin at ff, 3.6 V, -20 C.
     - Too little separation between PSHIFT and NSHIFT.
     - RQ of 0.15 V and a longer R3.
   * - The PCASC cascode M5C of the amplifier's source side had little VSD at light load, 255 mV
       at ss, 2.1 V, -20 C and 8 to 90 mV (triode) at 85 C and at ff, with no external load.
     - At light load the pass gate sits at VIN - 0.43 V (ff, 85 C) to VIN - 0.69 V (ss, -20 C),
       and M5A, M5B and M5C must share that. PCASC sits a fixed 1.4 V below VIN, set by a PMOS
       replica in strong inversion, so it cannot follow the pass device's gate-source voltage at
       20 uA over temperature.
     - RP shortened from 480 um to 340 um, which raises PCASC by about 70 mV. M5C then keeps
       292 mV at ss, -20 C and M5A 52 mV of headroom at 2 mA there. At 85 C M5C stays in triode
       at no load. There the loop gain is still 71.7 dB at ff, 2.1 V, and the loop is stable, so
       it is left. A PCASC that follows the pass gate would need a stack of a pass replica and an
       M5C replica. By hand estimate that lifts PSHIFT by about 0.6 V at ff, 85 C and turns the
       start-up device on in operation, so it was not simulated.
   * - A VIN fall from 3.6 to 2.4 V in 1 us at 2 mA lifted VOUT by 162 mV after the edge (slow,
       schematic), and by 208 mV with the slew feedforward.
     - The 0.5 pF start-up capacitor holds PGATE to VSS, so PGATE lags a falling VIN and the
       mirrors' current collapses for about 2 us (NSOURCE from 52 to 7 mV). PCASC then moves up
       to VIN and cuts M5C off, so neither the loop nor the feedforward can raise the pass gate.
       With PCASC held 1.344 V below VIN by an ideal source the excursion is 35 mV.
     - Capacitors to VIN on PGATE (0.15 and 1 pF) or on PREPLICA, or to VSS on NCASC or NGATE,
       left 182 to 226 mV, and 1 and 3 pF from PCASC to VIN raised the dip to 376 and 534 mV.
       Without the start-up capacitor the excursion is 28 mV, but the 1 ms ramp at ss, -20 C then
       brings VOUT to 1 V only at VIN of 2.05 V, and an NMOS that connects the capacitor only in
       the zero-current state did no better (2.04 V). 0.25 pF gives 1.64 V and 112 mV, and is
       kept (0.1 pF: 2.01 V and 78 mV). On the extracted core the excursion at 2 mA is 112 mV.
   * - With the power-down built, the 0.25 pF start-up capacitor still let the bias collapse on a
       VIN fall. The line transient at slow read 135.6 mV at 10 uA and 118.6 mV at 2 mA (CI run
       on commit 27a2276, extracted core).
     - The capacitor holds PGATE to VSS while VIN falls (rows above).
     - The capacitor is removed. The start-up device starts the bias on a supply ramp and the
       kick after power-down, and both carry nothing once the bias runs. On the 1 ms ramp at
       ss, -20 C the output reaches 1 V at VIN of 1.499 V against 1.436 V with the capacitor
       (schematic, scratch copies of the function deck). Why the start-up device no longer needs
       the capacitor there, where it needed 2.05 V before, was not traced. With the capacitor
       gone the line transient at slow reads 60.9 mV at 10 uA and 30.5 mV at 2 mA, the 10 us ramp
       at slow starts in 4.08 us with 12.5 mV of overshoot (``signoff sim`` of linestep and
       function, extracted core), and PSR at 10 kHz falls by 0.93 dB at slow, 85 C, 3.6 V (59.00
       against 59.93 dB, psr deck with and without the capacitor).

Layout
------

The drawn core comes from ``layout/ldo_core.py``, which places the kit's PCells from the
SG13_dev library and wires them with straight lines. The error amplifier sits in two rows, PMOS
above and NMOS below, with a channel of Metal3 tracks above, between and below them. Every
source, gate and drain rises on Metal2 to its net's track, and a net that has tracks in more
than one channel joins them with a Metal4 column beside its pins. The fixed tail and the
pull-down detector's devices (xpa, xpb0, xpb1, xdpa, xdpb, xleak and xdref above, xtail,
xclamp, xdet, xrdet, xrclamp, xna and xnb below) close both rows on the right, each placed by one line with its size. Below the amplifier lie Cm with R_Z beside it, the
pass device and, under it, the detector's coupling capacitor. A VOUT bus on Metal4 runs under the
capacitors to the pass device's VOUT strap. The release shunt's devices close both rows on the right,
the shunt itself as forty 5 um fingers at the end of the NMOS row, and its drain reaches VOUT
through a Metal4 riser from the top of the pass device's VOUT strap to a track of its own. The
minimum load lies right of Cff as five rppd segments of 46.6 um joined in series, which LVS merges
into the schematic's one resistor, from the VSS tab of Cff's bottom plate to the VOUT bus. The
gate hold xhold follows xm5c in the PMOS row. The current limit's mirror (xlsp, xlsq, xlsqc) closes
the PMOS row after the release shunt, xln sits beside the sense mirror, xlmc and xle follow xm6c,
and xld, xlm, xlk and xlsw close the NMOS row. The limit's 315 kOhm reference resistor lies right
of the minimum load as fourteen rppd segments of 45 um. The core now measures 241.4 by 169.4 um.

.. figure:: ldo_core_layout.png
   :width: 90%

   The core as ``layout/ldo_core.py`` draws it, pictured by ``layout/plot.py`` (``make layout
   layout-plot``). The picture is generated and committed with its two scripts.

.. list-table:: Contents of the drawn core
   :header-rows: 1
   :widths: 40 60

   * - Group
     - Drawn as
   * - Pass device
     - 50 units of 4u/0.4u with two fingers in five rows, the sense unit in the middle of the
       middle row, two dummies at the ends of every row (10 in all), NWell ties along the top,
       bottom and row ends
   * - Input pair M1/M2
     - four 5u/1u units each in the order ABBAABBA, one dummy at each end
   * - K mirrors
     - M5a, M3, M4, M7, M5b in one row of 4u/2u units between two dummies, and M6a, M8, M6b
       likewise
   * - Sense mirror
     - xsd as two halves of four fingers with xst between them, one dummy at each end
   * - Cm and R_Z
     - 57.7 um square cap_cmim, MILLER on its top plate, and a straight 1u/57u rppd beside it from
       the gate track
   * - Coupling capacitor xcc
     - 36.5 um square cap_cmim, VOUT on its top plate, DSRC on its bottom plate
   * - Substrate ties
     - a ptap strip along the source side of every NMOS row

You measure the two rules that the kit's deck does not spell out with ``make rules``, which runs
``layout/rules.py`` on the built GDS. It checks that every N+ area outside NWell lies within
20 um of a substrate tie (LU.b), and the space beside wide lines on Metal1 to Metal5 and
TopMetal2. It reads the layer numbers from the kit's layer properties.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The kit's deck reported V1.b1 to V4.b1 at every via stack larger than three by three.
     - Such arrays need 0.29 um between vias, where the stacks had 0.26 um.
     - Stacks use a via pitch of 0.5 um.
   * - LU.a at 30 places in the pass device.
     - NWell ties stood only at the row ends, up to 36 um from the units at the far end.
     - NWell tie strips along the top and bottom of the array.
   * - NW.e1 and TGO.a at the new tie strips.
     - Inside ThickGateOx, NWell must enclose a tie by 0.62 um, and ThickGateOx must extend
       0.27 um past Activ.
     - NWell and ThickGateOx grown around the strips.
   * - V3.b at the coupling capacitor's tab.
     - The DSRC column's via landed closer than 0.22 um to the tab's via array.
     - The column lands on the tab, whose stack now starts at Metal4.
   * - M2.b after xtail moved to the detector group.
     - Two VSS risers, one from each row, met the same track 0.15 um apart.
     - The script closes every gap under the minimum space between pieces of one net before
       it checks the nets for shorts.
   * - Phase margin of 36.5 degrees at fast and 10 uA in the first extraction, against 39.0 on
       the schematic (core loop-gain bench).
     - With every Metal4 column at the right edge, the tracks of OUT1 and OUT2 ran across the
       whole amplifier and carried 55 fF each, which lowers the first stage's pole.
     - Columns beside their pins. OUT1 and OUT2 now carry 21 and 24 fF, and the margin is 38.0
       degrees extracted against 38.7 on the schematic.
   * - The core's bench read 38.7 degrees at fast and 10 uA where the regulator's loop-gain bench
       reads 48.5 degrees on the same schematic.
     - At the regulator's operating point the comparator's hold latch rests midway (held and
       held_n at 0.92 V). The supply current rises by 22.6 uA, drawn through VOUT, which adds to
       the 10 uA load. Without the comparator the regulator's loop reads 38.7 degrees too.
     - The core's bench leaves the comparator out, and the comparator's holding latch now starts
       low (Comparator). After the detector's rest current was set from the bias (Error amplifier
       and pass device) the extracted core reads 51.8 degrees at fast and 10 uA in its own bench
       (``signoff run signoff/ldo_core.toml``, 2026-12-25).
   * - Without its estimated wire loads the schematic core stops the regulator's load-step bench
       at tt with a timestep too small at 5.0 us, during the supply ramp.
     - Not found. With the 60 fF on GATE and 20 fF on ISNS back in place the same bench reads an
       undershoot of 99.9 mV.
     - The extracted core, which LVS requires without ideal capacitors, runs the bench and reads
       101.8 mV. The regulator's benches therefore take the drawn core together with this change.
   * - After the current limit and the gate hold joined the rows, the layout script stopped with
       "RSRC touches VIN on Metal2" in channel B.
     - The new devices shifted the NMOS row further than the PMOS row, which put the riser of
       xrdet's source (RSRC) less than 0.3 um from the riser of xhy's source (VIN). RSRC's track lay
       above VIN's, so the two risers overlapped between the tracks. With xlmc and xle later moved
       beside M6 and M8 the two risers stood 0.05 um apart, under the 0.21 um of M2.b, which the
       script's own check misses because it looks only for touching shapes.
     - RSRC's track is now below VIN's in channel B, and each riser stops short of the other.
   * - In the first extraction with the current limit, OUT2 carried 61 fF and OUT3 58 fF of wiring,
       against 40 and 38 fF before, and GATE 86 fF against 74 fF.
     - xlmc (drain on OUT2) and xle (drain on OUT3) closed the NMOS row at its right end, and
       xhold (drain on GATE) sat right of the release shunt, so those tracks ran across the core.
     - xlmc and xle sit beside xm6c, and xhold beside xm5c. OUT2, OUT3 and GATE now carry 52, 45
       and 80 fF.
   * - The first macro had six DRC faults in the kit's deck (V3.a, V3.b, V4.a, V4.b, TV1.b and
       M4.b), all at its via stacks (``signoff run signoff/ldo_macro.toml``).
     - A stack's vias landed beside or half over the block's own vias at the port, and a Metal4
       pad beside the port's own Metal4 left a notch.
     - A stack's vias keep their spacing to every via of the block, and a pad either clears the
       block's metal or lies wholly on the port's own shape. A stack may start on the port's own
       upper metal, which gave the bias block's PCASC port a spot.
   * - Two more faults, TV2.a where the core's and the bias block's PCASC risers met their track
       0.075 um apart, and TV2.c where a stack started on the divider's own TopMetal1.
     - Each riser got its own TopVia2, and a stack's landing kept only 0.05 um of enclosure.
     - Risers closer than their width share one TopVia2, and a landing keeps each via's own
       enclosure (0.5 um of TopMetal1 round TopVia2). The macro then passed DRC, LVS and the LEF
       check.
   * - The macro's planted fault stopped in its build with ``FileNotFoundError`` for
       ``/tmp/bondpad_code_pre.py`` while two other faults drew their blocks at the same time.
     - The kit's PCell library writes a preprocessed module under a fixed name in the temporary
       folder and deletes it once loaded, so parallel KLayout runs remove each other's file.
     - Every KLayout run of the Makefile gets its own temporary folder (``TMPDIR``).
   * - With every block simulated from its extraction and the estimated wire loads out of the
       top level, a CI run on commit 43482a6 was stopped after 27 minutes. The loop-gain bench at
       fast (4 runs) and the PSR bench at fast and at tt, -20 C, 3.6 V (6 runs) stopped in their
       supply ramps with "timestep too small" after singular-matrix warnings at the internal node
       of an rppd (the divider's x347, or the core's x107 with the divider as schematic), and the
       noise and supply_order runs on the sparse solver ran past ten minutes.
     - Not found. The 15 fF load on VFB alone cleared the loop-gain run at fast, but the PSR runs
       stopped with all the loads back. On the sparse solver the rshunt of 1e14 Ohm made every
       Newton step refactor the matrix: with 1e11 Ohm the noise deck ran in 67 s, and
       supply_order on KLU with 100 ns steps passed all six runs in 55 to 80 s, but PSR runs at
       fast on sparse still went past 400 s.
     - The regulator's benches keep the extracted core with the other blocks as schematics and the
       estimated loads, as before. The macro's LVS reads ``circuits/ldo_macro.spice``, which has no
       ideal capacitor, and each block's own configuration simulates its extraction. The gap
       stands in ``signoff/pending``.

Flow
----

The trim logic goes through the kit's OpenROAD flow with ``flow/run.py``, which takes it to its
final GDS, patches minimum area, runs the kit's KLayout DRC deck on one thread and reads the
routing step's reports and the deck's report.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The routing step stopped with signal 11 in ``sta::CheckFanouts::check`` while its
       post-route hook counted the slew, capacitance and fanout violations.
     - The hook called ``sta::max_fanout_violation_count`` straight after extraction. The
       flow's own ``report_metrics`` reports the limits with ``report_check_types`` before it
       calls the same count, and does not crash. The cause inside OpenSTA was not traced.
     - The hook runs ``report_metrics``, and the script takes the counts from the routing
       step's metrics.
   * - The kit's full DRC deck (``run_drc.py --no_density`` on the GDS of a run taken on to
       ``make gds`` outside CI) finds 99 faults of M2.d and one of M3.d, the minimum area of
       0.144 um2, on a block whose detailed router reports no violation. The platform's own
       tracks and layer adjustment give 114 and 6.
     - All 100 sit where the routed DEF stacks two vias with no wire between them, so the layer
       between holds only the 0.21 by 0.29 um landing. The router places such stacks without a
       patch and its own check does not flag them, although the technology LEF gives the area.
     - A run-time copy of the technology LEF with an area of 0.2 um2 on Metal2 to Metal5 gave
       109 and 4, and vias in pins on Metal1 alone left a pin without an access point
       (DRT-0073). The flow now runs on to ``make finish``, and a short step stretches every
       Metal2 to Metal5 shape under 0.144 um2 along its layer's routing direction, centred or to
       one side, and across it where both are blocked, keeping 0.21 um from every other shape.
       On the GDS of a scratch run on commit 176c19c it patched all 136 landings (131 on Metal2,
       5 on Metal3), and the kit's deck (``run_drc.py --no_density --mp=1``) then found none.
       The flow's figure adds the deck's count. A test patches four landings of a small layout
       with known answers. The density rules stay out, since the chip's fill sets density.

Model
-----

Failures met while building the real-number model (``model/ldo_model.sv``) and its bench
(``benches/model.py``). Bench figures are from the tt corner with the extracted core and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The loop fit refused the loop gain at 10 uA: no output pole gave its 56.2 degrees of phase
       margin at 299 kHz.
     - The fit took the model's phase from the complex loop gain, which wraps at 180 degrees, so
       the margin jumped between the ends of the search.
     - The fit uses the margin's closed form, 90 + atan(w Cm (R_Z - 1/gm_p)) - atan(w Cout/gm_p),
       which rises steadily with gm_p.
   * - The dropout deck's sweep at 10 uA began from ngspice's transient fallback, with VOUT at
       1.8013 V at the first point and 1.8002 V one step later.
     - The DC solver of the whole regulator is marginal (dc_states, then in the pending list).
     - The sweeps start at 3.4 V and read the reference output at 3.3 V, a point of the sweep's
       own continuation. The deck accepts the fallback, and the bench prints each reference.
   * - The dropout at 10 uA was not found: VOUT was still within 18 mV of its reference at VIN of
       1.8 V.
     - At 10 uA the pass array needs only about 1 mV across it.
     - The sweeps run down to 1.7 V. The dropout reads 1.2 mV at 10 uA, 9.2 mV at 200 uA and
       84.4 mV at 2 mA.
   * - In the model, a supply step from 3.3 to 1.85 V at 2 mA left VOUT at 1.05 V instead of at
       the dropout limit.
     - Three faults at once. The gate began at VOUT, far from its real level, so it hit VSS. The
       amplifier's current kept flowing through Cm into VOUT while the gate sat at the rail. The
       pass current, clamped at zero, lost its relation to VSG.
     - The amplifier's current is zero while the gate is held at a rail, and the pass current
       integrates d(ln I) = (gm_p / I) dVSG, with gm_p / I held below the lightest load.
   * - In the model, the step back from 1.85 to 3.3 V left VOUT at the new dropout limit of 3.2 V,
       falling by only 0.1 V/us.
     - While VOUT was held at the dropout limit, the model set the pass current to the load at
       every step, so the integrated current no longer matched the gate, and a gate at VIN still
       passed 2 mA.
     - The pass current is a function of VSG alone, tabulated once from the operating point at
       10 uA, and the gate starts where that function carries the load. VOUT is back within
       1.3 mV of its set point 1 us after the step.
   * - The detector's ramps 2 and 3 started from a tail current of 205 nA, falling by 24 nA/us,
       against 235 nA at rest, and the fitted lag moved from 562 to 631 ns with the rest time
       between ramps.
     - After each fall VOUT was forced back up. The rise lifts the detector's source through the
       coupling capacitor, and the detector takes microseconds to return to rest.
     - VOUT steps down a staircase from 2.15 V and never rises, each ramp 9 us after the last. The
       bench fails when the tail current moves by more than 5 nA in the microsecond before a ramp.
       With 6 us it moved by 6 nA, so 9 us is kept.
   * - The dropout sweeps, moved into the deck of the loop-gain runs to save loading the models
       once, ran for over 3 minutes at 10 uA without finishing, where their own deck takes 29 s
       for all three loads.
     - Not traced.
     - The dropout sweeps keep their own deck with the regulator's top level. The PSR run stayed
       in the loop-gain deck, where it takes a few seconds on the 2 mA operating point.
   * - At the slow corner the bench stopped: the PSR run's operating point at 2 mA came from
       ngspice's transient fallback, although the loop-gain run's operating point at 2 mA just
       before it had converged directly (VOUT 1.7979 V).
     - The DC solver of the whole regulator is marginal (dc_states, then in the pending list), and each
       analysis solves its operating point afresh.
     - None then. The bench refused the fallback, and the row model_agreement runs at tt alone.
       The regulator deck now takes its operating points from a supply ramp (section Benches), and
       the bench has not been run at slow since. Run at slow once
       (``signoff sim signoff/ldo.toml model --corner slow -j 1``).
   * - The fitted output pole at 2 mA is 2.2 MHz, where the loop equations give 4.7 MHz, and the
       model's gate travels 0.94 V from 10 uA to 2 mA against 0.48 V in the operating points.
     - The model's loop has one pole besides the integrator. The first stage's pole and the sense
       mirror's pole lower the simulated margin at 2 mA, and the fit puts that loss on p2, so the
       pass device's gm_p at 2 mA reads about half its value.
     - None. The load-step undershoot is set in the first 0.2 us of the edge, below about 400 uA,
       where the fitted gm_p is close to the device's. A step that must travel the whole gate
       range at a slow edge would read too much undershoot in the model.
   * - With a supply coupling of 1, the model's rejection at 2 mA was about 3 dB better than the
       transistors' at 10 kHz, 100 kHz and 1 MHz.
     - The model's supply reaches VOUT through the pass device alone. Other paths in the
       transistors are not modelled.
     - Supply ripple reaches the pass device's VSG times k, set from the three PSR figures (1.45
       at tt). Slow supply changes still move VSG one to one, so the dropout limit holds.
   * - With its defaults refreshed from the model bench of the CI run on commit 27a2276 (the loop
       fitted from two injections, so P2_2M fell from 2.18 to 1.29 MHz and FU_2M rose from 3.57
       to 6.11 MHz), the model's own dropout test ran VOUT to 0 V at VIN 1.85 V and 2 mA, where
       it expects VIN less the dropout. Every other model test passed.
     - Not traced. The model bench passes its own fitted figures on every run and met
       model_agreement with them (11.5%), so only the defaults and the tests that use them are
       affected.
     - Open. The defaults stay those of commit 7f4e4e6, from the single-source probe, and
       ``tests/test_model.py`` keeps its assertions.
   * - With the current limit added at 7.5 mA, a 20 mA load on the model drew only 6.89 mA from
       VIN at 3.3 V (default parameters), with the gate held at VSS.
     - Above the heaviest load the model held gm_p at its fitted value at 2 mA, about half the
       device's, so the current rose only linearly with VSG and the characteristic ran out of
       gate before the limit.
     - Above the heaviest load gm_p rises as the square root of I. The model now reaches 7.5 mA at
       3.3 and 3.6 V, but only 3.9 mA at 2.1 V and 5.1 mA at 2.4 V, which is listed in the model's
       limits. The load step's undershoot and rest gates are unchanged, and its output after the
       lowest point moves by at most 22 uV.
   * - In the CI run on commit f82ac48 the model bench stopped in its dropout deck. Rerun from a
       copy of that run's deck, the first sweep's operating point stopped with "Transient op
       failed, timestep too small", and the deck took 8.5 minutes.
     - The deck had no supply ramp, so ngspice's fallback ran its default transient from full
       supply, and every point of the later sweeps fell back to it after Newton failed.
     - The deck takes its first operating point from the supply ramp that the other decks use. The
       same copy then ran in 71 s and read 1.88, 9.84 and 84.46 mV at 10 uA, 200 uA and 2 mA (tt,
       extracted core), against 1.87, 9.83 and 84.39 mV with 5 mV steps in 150 s.

Power-down
----------

PD (VDD_DIG logic) raises a level shifter on VIN in ldo_bias. HOLD, its output, sits at VIN while
the part runs and at VREF in power-down, where it turns on XPGH, which holds PGATE and with it every
mirror off, and XHOLD, which holds the pass gate at VIN. The NCASC replica string is closed by
PDB_DIG, or by NODIG while VDD_DIG is absent, and opens in power-down, and SLEEP holds NBIAS at
VSS. When PD falls, a 0.2 pF kick from PDB_DIG restarts the bias, and the loop brings the output
up at the light-load tail's slew. Figures come from the powerdown bench on the schematic unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - With the holds' gates between VIN and a PMOS limiter on VREF, HOLD stopped at 2.0 V at
       slow, the latch never flipped and the regulator went on running with PD high, drawing
       48.5 uA.
     - The limiter stops its node a threshold above VREF, 0.8 V at ss, -20 C, with body effect on
       top, which leaves the cross-coupled PMOS no VSG at 2.1 V.
     - HOLD and HOLDB are pulled down by a PMOS straight to VREF, gated from a second pair that
       swings from VSS to VIN behind cascodes on VREF. HOLD sits at VREF in power-down, 0.9 V
       below VIN at 2.1 V.
   * - A floor for HOLD from a stack of diodes carrying no current is not one: three NMOS diodes
       fed by an off PMOS settled at 0.15, 0.36 and 0.25 V at ss, -20 C, tt and ff, 85 C (3.6 V).
     - At leakage currents each diode drops well under 0.2 V.
     - Not used. A level with no static current needs a rail, and VREF is the one above 0.3 V in
       every mode. VDD_DIG is absent while the part runs after a supply order with VIN first.
   * - With the start-up device cut from NSHIFT by a series NMOS on RUN, the bias never started
       at tt and the output sat at 1.36 V.
     - RUN sits only 0.6 to 0.8 V above VSS, and the cut held NSHIFT, and with it the start-up
       current, near zero.
     - The cut moved to the bottom of the NCASC replica string (XMNRC). In power-down the
       start-up device charges the open string to near VIN and then carries nothing.
   * - The bias took over 20 us to start at 2.1 V, ss, -20 C, after a wake-up and, with the
       start-up capacitor removed, after the 10 us supply ramp.
     - The start-up device's current runs through the 740 kOhm NSHIFT string and falls to
       nanoamps near the bias's lowest supply.
     - XKICK pulls PGATE down for a few hundred nanoseconds after PD falls. The start-up
       capacitor stays (next row).
   * - A start-up capacitor from PGATE to a node SOFT, two diodes fed by a mirror unit, was meant
       to let go of PGATE once the bias runs. The bias then started only at 29 us on the 10 us
       ramp at slow, with the output at 1.39 V at 30 us.
     - Two diodes hold SOFT only above about 1.4 V at ss, -20 C, so SOFT followed PGATE up the
       ramp and the capacitor never held PGATE low.
     - Not kept, and the capacitor to VSS stays. W6 is not mended by this change.
   * - The first kick, with XKICK at 8u/0.5u, drove PGATE to 0.53 V and NBIAS to 2.4 V, and the
       output overshot to 3.4 V at ff, 3.6 V, 85 C.
     - The bias ran far above its set point while the kick lasted, and so did the tail.
     - XKICK at 1u/4u, a few microamps.
   * - The kick did nothing after the first power-down: KICK started the wake-up at -0.52 V.
     - The fall of PDB_DIG at PD's rise takes KICK below VSS, where its diode does not conduct.
     - XKICKR on PD returns KICK to VSS during power-down.
   * - A wake-up boost, a copy of I3 against I4 that fed PDRN while I4 fell below an eighth of
       I3, gave 133 mV of wake-up overshoot at ff, 3.6 V, 85 C with six times the deficit, and
       15 mV with twice it. With twice it the wake-up at slow took 9.9 us at 10 uA, but overshot
       by 86.5 mV at 2 mA. A threshold of a thirty-second with eight times the deficit gave 10.3 us
       and 73.5 mV there.
     - At 2 mA the gate must travel about 1.2 V, and with the extra tail it reaches the 2 mA
       level while the output is still low. The load-tracking tail then has to lift it back.
     - Boost removed. Without it the wake-up at slow takes 13.5 us with 0.8 mV of overshoot at
       10 uA, and 5.5 us with 10.3 mV at 2 mA, so the 10 us aim is missed at slow.
   * - With the gate hold at 2u/0.5u the regulator did not power down at ss, 2.1 V, -20 C and
       2 mA: the output stayed at 1.90 V, the gate at 0.80 V, and VIN gave 2.2 mA.
     - The load-tracking tail does not depend on the bias. At 2 mA it keeps about 10 uA of sink
       on the gate, more than the hold gives with HOLD at VREF, 0.9 V below VIN.
     - XHOLD at 20u/0.5u. The output then falls to 0.8 uV.
   * - With XHOLD at 100u/0.5u the loop-gain bench's supply ramp stopped with "timestep too small"
       at tt and 2 mA, and the run named VREF.
     - The hold's gate-drain capacitance couples the start-up edge of the pass gate into HOLD,
       which a 0.5u/2u pull-up held only weakly.
     - XHOLD at 20u/0.5u and the pull-ups of HOLD and HOLDB at 2u/0.5u, which ran the same ramp
       to its end.
   * - With the wake-up boost still in place, a load that draws its full current down to about
       0.2 V (a current source shaped by a tanh of VOUT) raised the wake-up overshoot at slow and
       2 mA from 86.5 to 119 mV.
     - While the output rises, a resistor draws less than 2 mA, so the charge left over is smaller.
     - The bench keeps the resistive load, which stops drawing once the output has fallen and
       needs no source that pulls VOUT below VSS in power-down.
   * - Right after PD rose the supply current read about 2 uA and fell with the output.
     - VOUT falls through the divider and the load with a time constant near 8 us at 10 uA, and
       the transient pull-down's coupling capacitor turns that fall into tail current, which
       XHOLD then carries.
     - The bench holds PD high for 80 us and reads the current over its last 5 us. It fails a run
       whose current moves by more than 0.1 uA between the last two 5 us windows.
   * - With the string closed by RUN alone, NCASC stood 1.89 V at ss, 3.6 V, -20 C against
       1.17 V before power-down was added, and a 1.2 V fall of VIN lifted the output by 256 mV at
       2 mA (linestep, slow), against 113 mV before.
     - RUN sits only 0.66 V above VSS at ss, -20 C, below the cut's threshold, so the cut dropped
       0.55 V at 1 uA. The higher NCASC lengthened the bias collapse on the VIN fall.
     - The string is closed by PDB_DIG once VDD_DIG is up and by NODIG before that. The same step
       gives 111.6 mV.
   * - supply_order at slow with PD low stopped with "timestep too small" at 20.2 us, naming VIN,
       while the output was still rising at 0.8 V.
     - NODIG came from a detector on VOUT, as in the divider, so until the output was up nothing
       held LATCHB, which floated at 0.21 V, and the string's cut on RUN kept the bias slow. NODIG
       then rose with VOUT and snapped LATCHB to VSS.
     - The detector runs on VREF, which is up whenever the part runs. The same run ends at
       1.7983 V with VDD_DIG absent and a handover of 27.6 mV.
   * - The loop-gain bench's operating point from its supply ramp went to NaN at tt, with
       "timestep too small" naming VREF, while the powerdown and supply_order benches ran.
     - The shifter's PMOS pull-downs and cascodes sat each in a well tied to its own source, all
       at VSS when the ramp starts. Removing the latch, and keeping everything else, ran the ramp.
     - The wells of the two pull-downs on VIN, which ran the ramp. With the cascodes' wells on VIN
       too, the powerdown bench stopped with "timestep too small" as PD rose (tt, 2 mA, and slow
       at 3.6 V and 85 C), so they keep wells of their own. Through body effect the pull-downs
       leave HOLD a little above VREF at 3.6 V, which the holds do not need.
   * - With the pull-downs of HOLD and HOLDB at 8u/0.5u the powerdown bench stopped with
       "timestep too small" as PD rose at 2 mA and 3.6 V (ff, 85 C and ss, 85 C), naming VIN.
     - HOLD fell within nanoseconds and the 20 um hold closed on a gate that the amplifier was
       still sinking, with milliamps of edge current from VIN.
     - Pull-downs at 2u/0.5u, no wider than the pull-ups. The fast corner at 2 mA then ran, but
       the same stop moved to ff at 10 uA and tt at 2 mA, a few hundred picoseconds after PD rose.
       The bench now runs at a truncation error of 1, as supply_order and the trim decks do, and
       both cases run to the end. With the narrower pull-downs the loop-gain bench's operating
       point at tt stopped again, and 36 fF from HOLDB to VREF, which holds HOLDB at its run level
       while VIN ramps, ran it.
   * - At the wake-up the pass gate rose up to 33 mV above VIN for a few tens of nanoseconds, and
       the pass array's gate-drain read 3.325 V at tt, 3.3 V.
     - HOLD rises from VREF to VIN when PD falls and couples into the floating gate through the
       hold's gate-drain capacitance.
     - Not mended. The row on the pass array's oxide is unmet at the fast corner anyway (next
       rows).
   * - The pass array's gate-drain reads VIN, 3.6 V at the fast corner, in power-down.
     - XHOLD holds the gate at VIN and the divider and xrmin discharge VOUT to near 0 V.
     - Not mended (next row).
   * - A gate held low enough to keep the pass array's gate-drain at 3.3 V at 3.6 V leaks too much
       at ff, 85 C. The array alone with the divider and xrmin on its drain (DC sweep of its gate,
       scratch deck) draws 1.09 uA at the gate level that gives 3.29 V, and 0.71 uA at 3.30 V with
       xrmin switched off, where a gate 10 mV higher or lower gives 3.32 V or 0.88 uA.
     - The W/L 500 array leaks 6.6 nA at VSG 0 and 2.5 uA at 0.3 V at ff, 85 C, 3.6 V, and VOUT
       can only rise by that current in the 50 kOhm of the divider and xrmin.
     - None found in three attempts (the built gate at VIN and the two sweeps). The gate stays at
       VIN, which keeps the current row, and powerdown_oxide stays unmet at 3.6 V.

   * - On the extracted core at VIN 3.6 V the supply-ramp operating point of the loop-gain bench
       (fast, every load) and of the PSR bench (tt and fast at 3.6 V) stopped with "timestep too
       small", naming VREF (CI run on commit 4ffadb0, stopped once these had failed). The same
       benches ran at 2.1, 2.4 and 3.3 V, and the powerdown and supply_order benches ran at 3.6 V.
     - Not traced. The shifter's latch and HOLD's pull-downs return to VREF, which the benches
       feed through 1 kOhm. A truncation error of 1, a 100 GOhm shunt on every node, both, and a
       ramp of 10 us instead of 50 us each stopped the same way (loop-gain deck at fast, no load).
     - The ramp's steps held to 20 ns instead of 200 ns in the loop-gain, PSR, noise and core
       loop-gain benches. The loop-gain deck at fast and no load then reads 1.8019 V, 52.0 degrees
       and 30.4 dB, and its run takes about four times as long.
   * - With the ramp's steps at 20 ns the loop-gain runs of a CI run took up to 636 s and the
       planted fault on phase margin up to ten minutes more, and the run took 76 minutes in all
       (CI run on commit f82ac48).
     - The 150 us ramp of the whole regulator dominates each AC run.
     - Steps of 50 ns first. With the start-up capacitor removed, 100 ns ran every loop-gain point
       and 17 of 18 PSR points, but the PSR ramp at slow, 85 C, 3.6 V went to NaN, naming VREF
       again, which 50 ns ran. The next row found the cause, and the ramps are back at 200 ns.
   * - In the CI run on commit 47218df the trim search's supply ramp went to NaN at 4 of 10 fast
       samples, and the supply-order bench stopped with "timestep too small" at tt with PD high,
       at 65.6 us, as VDD_DIG rose and PD took effect. Rerun by hand, the same deck passed each
       time ngspice's error output went to a file of its own and failed each time it shared the
       log, so the run sat on a numerical knife edge.
     - The HOLD and HOLDB pair regenerates with nothing but junctions on its nodes. Replacing its
       cross-coupled pull-ups by weak fixed ones removed the NaN from a trim deck that showed it,
       and so did about 100 fF on HOLD and HOLDB. The capacitors on VIN, on VREF, the kick, the
       NODIG detector, the latch's pull-ups and a separate VREF for the bias did not.
     - 384 fF from HOLD to VIN, which also holds HOLD at VIN on a VIN edge. 54 fF still went to
       NaN in the trim deck, and 96 fF in the PSR deck at fast, 3.6 V, -20 and 27 C, which 216
       and 384 fF ran with the same PSR to 0.01 dB. With 96 fF every trim deck that had gone to
       NaN ran, the supply-order deck ran with the shared log, and the loop-gain deck at fast and
       no load ran its 200 ns ramp in 30 s, where without the capacitor it went to NaN after
       520 s. The AC benches' ramps are back at 200 ns. With 384 fF the supply-order deck at tt
       with PD high stopped again at 64.9 us at 10 ns steps, and so did the planted model fault's
       run at tt at 6.9 us (CI run on commit 2fc7a80). At 20 ns all six supply-order runs and the
       fault's three ran by hand with the shared log, and the deck now takes 20 ns steps.

Trim search in d_cosim
----------------------

The ``trim`` bench runs ``rtl/trim_sar.sv`` in ngspice's ``d_cosim`` with Icarus against the
transistor regulator. The wrapper ``benches/trim_sar_cosim.sv`` packs the logic's ports into one
input and one output vector, and the bench compiles it in each run's folder.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - In a trial deck the operating point showed every output of trim_sar low, even with load
       high and code_in at 11111, and the reset code 10000 appeared only about 1 ns into the
       transient. The search would have started from the regulator's operating point at code
       00000, 16 steps below the untrimmed output.
     - ``d_cosim`` drives its outputs low until the logic has run, and the logic runs only once
       the transient starts. An operating point therefore never shows the logic's code.
     - The wrapper inverts trim[4] and the deck inverts it once more at the ``d_cosim`` port, so
       the operating point sees code 10000. The bench fails when the pins do not read code 10000
       at the untrimmed read. Held points come from transients, in which load has taken effect.
   * - A trial deck that ran an operating point and then a transient printed "mismatched
       XSPICE/co-simulator input counts: 10/0", and the logic's outputs stayed low.
     - ``d_cosim`` loses its ports in the second analysis of a deck.
     - Each deck runs one transient and nothing else, and the bench fails on that message.
   * - A held deck with rst_n high from the start left CLK and DONE at 0.6 V with VDD_DIG at
       1.2 V (ideal regulator in place of the transistors).
     - Without a reset, trim_sar's cmp_clk and done registers stay unknown, and the output bridge
       drives an unknown level midway. Load gives trim its code, but not the comparator's clock.
     - The held decks release reset at 1 us with load high from the start, and read back every
       pin at the end: TRIM[4:0] must show the held code, TRIM_HALF, CLK and DONE must be low.
   * - The test of the bench against an ideal regulator took 110 s instead of under a second.
     - The ideal comparator had no offset, and the held code put VOUT exactly on VTRIM, so CMP
       toggled at every time step and each toggle was an event for the logic.
     - The ideal comparator has an offset of 0.1 mV. The regulator's own comparator is clocked
       and holds its latch, so the bench itself is not affected.
   * - Each held-code transient took about 25 s with trim_sar in the deck, against 17 s for the
       same deck with plain code sources (tt sample 1, extracted core).
     - ngspice cuts the truncation error tolerance from 7 to 1 for the whole circuit when it
       holds any XSPICE device, so the long held runs took many more steps.
     - The held decks set ``xtrtol`` to 7. At 27 C the run then took 17 s and printed the same
       output at all 12 points, to the 10 uV that the log shows. The search deck keeps trtol at 1
       for the comparator (section Benches).
   * - In a whole CI run from a clone in /work/ci-clone.7Kz2 every trim run failed with
       "mismatched XSPICE/co-simulator input counts: 10/0", while the same commit passed in
       /work/main and in a clone in /work/ci-clone.
     - The deck gave ``d_cosim`` the compiled logic's whole path, and Icarus's bridge did not
       load trim_sar's ports from a path with that folder name. The cause inside the bridge was
       not traced.
     - The deck names the compiled logic without its folder, and ngspice runs in that folder.
       ``signoff sim signoff/ldo.toml trim --corner tt --samples 2`` then passed in the same clone,
       and a test runs trim_sar in d_cosim from a folder named ci-clone.7Kz2.
   * - In the CI run on commit f82ac48 every trim run stopped after about 290 s with "Too many
       analog/event-driven solution alternations", before the search's transient began.
     - The operating point alternates between the analog solution and the event-driven one, and
       each analog pass reran the 150 us supply ramp. With the power-down shifter built, the
       passes kept changing an event input. Which input changed was not traced.
     - The search deck sets ``noopalter``, so the operating point is solved once. trim_sar is
       in reset there and d_cosim drives its outputs low, so a second pass adds nothing. Two tt
       samples and both offset runs then passed, the search in 91 s.

Current limit
-------------

The current limit is a section of ``ldo_ea``. XLN copies 1/28 of the sense unit's current, about
1/1400 of the pass current, and the mirror XLSP and XLSQ hands it to LK. Two sinks take the
reference from LK: XLR, 3.8 bias units from NBIAS, and XLRES, about 315 kOhm to VSS. What they
cannot take flows in XLD, and XLM pulls sixteen times that out of OUT2, so that M5 lifts the pass
gate. While LK is up, XLSW also connects XLE beside M8, so M6 sinks only about a quarter of M7's
current. XLK holds LK at VSS while VOUT is above about 0.7 V. The limit therefore never acts near
dropout or during a load step, and its reference and gain stages carry no current at rest. The
copy in XLN and XLSQ does flow at rest, 0.15 uA at 10 uA and 3.3 uA at 2 mA (tt), and the
quiescent current rose from 42.37 to 42.49 uA.

With VOUT shorted to VSS through 1 Ohm at 200 uA, the schematic settles at 6.81, 6.72 and
7.34 mA at slow, tt and fast (``short`` bench). A current of 0.5 uA injected into the gate during
the short moves the pass current by 65 to 77 uA, so a doubling of the amplifier's sink of 7.2 to
7.6 uA would move the limit by 7 to 8.5%, a loop gain of 11.9 to 14.2. After the short ends, VOUT is
back within 18 mV in 1.7 to 3.2 us with at most 0.31 mV of overshoot. During the first 20 ns of
the short, Cm couples the gate down and the pass array's VSG reaches 3.15 V at fast.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The first cut, a copy of the sense current against an NBIAS reference whose excess pulled
       OUT2 down, held 44.3 mA in the short (tt, schematic).
     - Cm coupled the gate down as VOUT fell and the pass array took 44 mA. The load-tracking tail
       then carried about 110 uA, so M6 could sink more than M5 sources through M5C with its gate
       on PCASC. That is a second stable state.
     - The limit also acts on the sink, first by taking current from OUT3 (next row), then by
       the switched diode XLE.
   * - With a device on LK that took current from OUT3, the short current oscillated between 2.1
       and 12.8 mA at 3.5 MHz. With 2 or 6 pF added on LK it switched between zero and 44 mA every
       few microseconds (tt, schematic).
     - With VOUT shorted the load-tracking tail is a positive feedback on the gate, 2 gm_p/400
       times R_Z, about 1.3 at 7 mA above the zero of Cm and R_Z. A limit slow enough to be stable
       leaves that loop uncovered, and one fast enough has a gain of about 20 there.
     - XLE, a diode of W/L 15 beside M8 switched by LK, takes about three quarters of M7's current
       while limiting. XLM at three to sixteen times the excess is then stable with no added
       capacitor, and the catch settles within about 1 us.
   * - The short current read 3.85, 5.27 and 8.00 mA at slow, tt and fast, a spread wider than
       the 5 to 10 mA window.
     - The reference came from NBIAS alone, which rises by 71% from slow to fast. XLN at 1u/1u
       copied 1/17.6 to 1/23.3 of XSD over the corners.
     - XLN at 2u/2u copies 1/28 of XSD within 3%. XLRES takes about half of the reference, and
       its current, LK over the resistor, falls with temperature while the bias current rises.
   * - With XLM at four times the excess, 0.5 uA into the gate moved the limit by 174 uA, so a
       doubling of the amplifier's sink would have moved it by 18%, a loop gain of 5.7 (tt).
     - Too little gain after the sink's cut.
     - XLM at sixteen times the excess.
   * - With XLE at 13.5u/0.45u and XLMC at 10u/1u the phase margin at tt and 2 mA fell from 82.93
       to 82.41 degrees and the gain margin from 12.03 to 11.86 dB (loopgain, schematic).
     - Their drain junctions load OUT3 and OUT2, the nodes of M8 and M4.
     - XLE at 6.75u/0.45u. XLMC went to 2u/1u, which the next row undid in part.
   * - With XLMC at 2u/1u the dropout sweep at slow and 85 C fell back to transient operating
       points at 56 of its points and took 385 s instead of 9 s, with the same dropout. At 4u, 6u
       and 4u/0.5u it did not finish in 90 s, and at 8u it fell back four times.
     - LMC floats between XLM and XLMC, both off at rest, and its level is left to leakage.
     - XLMC at 12u/1u in two fingers, which falls back once, like the circuit without the limit.
       The phase margin at tt and 2 mA is now 82.63 degrees and the gain margin 11.91 dB.
   * - On the extracted core the dropout sweep at slow and 85 C still fell back to transient
       operating points, and was still running after 15 minutes of a CI run. The one at -20 C took
       5 minutes against seconds before.
     - LMC has no DC path while XLM and XLMC are off, and the extracted devices leak differently
       from the schematic's.
     - The dropout bench and the model bench's dropout deck shunt every node with 100 GOhm
       (rshunt 1e11 against 1e14 elsewhere). The sweep at slow and 85 C then ran in 46 s and read
       111.06 mV, against 111.08 mV on the schematic.
