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
       the operating point.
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
     - Each tap step is four units in parallel and the outer sections are the same unit in
       series, four steps each. The string has 625 units and the same ratios.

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
   * - The first whole CI run stopped the trim bench at two of 30 samples (tt), where an operating
       point of the held-code sweep at -20 C failed. Where operating points converged they were
       not always right either. At 10 uA with mismatch they read 1.707 to 2.197 V on slow samples
       and 1.805 V on tt sample 8. Transients from 0 V at four of those points settle at 1.796 to
       1.801 V.
     - At light load and -20 C the solver finds operating points that the regulator does not reach
       from power-up, both from scratch and after the previous point. Which node holds them is
       not traced yet. The loop-gain bench's operating points at 10 uA (tt, slow, fast without
       mismatch) agree with a transient within 0.1 mV on VOUT.
     - The held-code check runs one transient from 0 V per temperature, which steps VIN and load
       through the grid at 40 us a point, and fails a point that moved more than 1 mV over its
       last 10 us. A sample takes about 3 minutes instead of 4 to 8. The untrimmed output and the
       search still start from the operating point at the trim point, which matched a transient
       to 10 uV on tt sample 8.
   * - In the same run two decisions of the search (tt sample 8, slow sample 4) and, after the
       change above, three held-code transients at tt stopped with "timestep too small" at VREF
       between 5.6 and 6.4 us. The bench read the stopped waveform as a result, so a decision
       came from a half-run clock and a held point from a run that never started.
     - The bench's error check looked only for lines that begin with "Error". VREF was first taken
       for the cause, but the next row shows that the node ngspice names is only the first node
       without a source on it.
     - The bench fails a run whose log says an analysis stopped. Both trim decks also model the
       reference's output capacitance with 1 pF on VREF, which did not stop the failures.
   * - The next CI run failed trim_accuracy with no value from 3 of 30 samples. The search of slow
       sample 3 stopped at 5.56 us of a decision, and the held transients at -20 C of fast samples
       3 and 10 stopped near 5.23 us of the supply ramp, each with "timestep too small" at VREF.
     - A 7 us run of fast sample 3 with VREF driven straight from its source stopped at 5.24 us
       and named VTRIM, so the named node is not the cause. With 1 Ohm ahead of VREF the run
       stopped at 5.24 us at the default step and ran to its end at 6 us at a 10 ns step. Around
       5.2 us VOUT is near 0.5 V and the comparator's latch nodes move fastest. The failure moves
       with the time points and is not traced to one device yet.
     - The trim decks bound the step at 5 ns in decisions and 50 ns in held transients, and a run
       that still stops is retried once at half that step. At the bounded steps all three failing
       runs end without a retry. The held run of fast sample 3 at -20 C took 75 s and the search
       of slow sample 3 took 187 s. In the CI sign-off run of 2026-12-25 the search of one sample
       and the held runs at -20 C of two others stopped at the bounded step and ended on the
       retry, so the failure is rarer but not gone.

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
