Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan's equations by hand and by small numerical solves, and reported only faults
that they could show with a failing case. A second review of the plan later added the cases S1 to S3,
a review of the first landed design added V1 to V10, each seen in a simulation of the landed
netlists, and a review of the plan for the model and the trim logic added V11 and V12. Once the
specification was met, runs of the landed design at the corners and crossings added W1 to W6, and a
review of the plan for the work beyond the specification added P1 to P5, the cases that the margin
and release work, the power-down and the current limit must not fall into.
The table keeps each case, its severity, the fix that the design carries, the row or run that covers
it, and its status in the design as it stands. A row that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 14 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - PSR at 2 mA with one unity-gain frequency of 275 kHz at every load gives 28 dB at 10 kHz and
       10 dB at 100 kHz, because Cm ties the gate to VOUT and PSR is f_u/f.
     - Misses psr_10k, psr_100k
     - Load-tracking tail fed from a sense unit of the pass array, so f_u rises with load.
     - psr_10k, psr_100k at every corner; loopgain prints f_u
     - Built; met at every corner on the schematic
   * - R2
     - A 10 uA to 2 mA step in 1 us with a class-A gate drive and 275 kHz needs at least 178 mV of
       undershoot.
     - Misses undershoot
     - Load-tracking tail, plus a transient pull-down driven from VOUT through a small capacitor.
     - undershoot at every corner
     - Built; met on the extracted core
   * - R3
     - A strong-inversion input pair at the slow corner needs 0.5 to 1.1 V of overdrive and leaves
       the tail no headroom at a 1.2 V input.
     - Blocks the design at slow
     - Weak-inversion pair on a small light-load tail, slew from the tail and the pull-down.
     - function at slow
     - Built
   * - R4
     - Single-device outputs at the gate node give 24 to 57 mV/V of line regulation and a large
       systematic offset.
     - Misses dropout, trim_accuracy, function_typical
     - Cascoded M5 and M6 biased from ldo_bias.
     - dropout, trim_accuracy, function_typical
     - Built
   * - R5
     - The cascoded driver no longer reaches 0.35 V, so the pass width must be set for a gate at
       0.5 V, and its gate capacitance enters every pole.
     - Degrades dropout margin
     - Pass sized for the gate at 0.5 V, W/L of 500; Cg kept in the loop equations.
     - dropout at slow, -20 and 85 C
     - Built
   * - R6
     - A search that clears a bit whenever VOUT is above VTRIM ends on the highest code at or below
       VTRIM, 0 to -0.19% off.
     - Degrades trim margin
     - 64 taps; TRIM_HALF selects the tap half a step lower while the comparator decides.
     - trim_accuracy; the logic bench's half-step cases
     - Built in the divider and trim_sar
   * - R7
     - The error after trim totals at least 2.3% with R4 and R6 open.
     - Misses trim_accuracy
     - Terms re-budgeted to 0.95% after R4 and R6, each measured.
     - trim_accuracy over VIN, temperature and load with 10 samples
     - Built; see the results table
   * - R8
     - On a 10 us VIN ramp the gate is fully down while VOUT is low, so VOUT overshoots by about
       0.7 V.
     - Degrades robustness
     - Overshoot bounded to 90 mV on both ramps.
     - function prints overshoot_mv
     - Printed by every function run (schematic), not judged against a limit
   * - R9
     - At VIN 3.6 V, full-swing logic on VIN and a grounded pass gate put 3.6 V across 3.3 V oxide.
     - Degrades reliability
     - Tap tree, shifters and comparator on VOUT; the pass gate's low end set by the cascoded sink.
     - function prints pass_vsg_max_v at the fast corner
     - Printed by every function run (schematic), not judged against a limit
   * - R10
     - With the tap tree on VOUT, VFB floats until VOUT is about 1 V and can hold the pass off.
     - Blocks start-up
     - A 37.5 fF capacitor holds VFB low until the tree conducts. An active pull-down was tried and
       removed, because its latch stopped the operating point from converging.
     - function on both ramps, startup
     - Built; met at every corner on the schematic
   * - R11
     - p3 falls inside the raised f_u at 2 mA while the zero at 10 uA needs a large R_Z.
     - Misses phase_margin at 2 mA
     - R_Z of 15 kOhm, so R_Z Cg is about 5 ns and the zero sits near 2 MHz.
     - phase_margin at 10 uA, 200 uA and 2 mA at every corner
     - Built; met on the extracted core
   * - R12
     - 30 trim transients of 100 us each cost 8 to 30 minutes on 8 cores.
     - Degrades the 30-minute target
     - 5 us of settling per bit, one transient a temperature for the held-code check.
     - CI wall time in the README
     - Built
   * - S1
     - The trimmed code is lost at the first reset or power cycle, because trim_sar can only return
       to 10000 and VTRIM exists only on the tester.
     - Misses trim_accuracy in use
     - trim_sar gets a stored-code input and a load control, and TRIM takes the stored code after
       reset. The user stores the code.
     - logic bench, a reset followed by a load; the trim bench holds the code through ``load``
     - Built. ``load`` selects code_in without a clock edge and over a reset
   * - S2
     - VIN comes up before VDD_DIG. Plain level shifters float, no tap reaches VFB, and VOUT follows
       VIN to 3.6 V.
     - Damages the load
     - The divider's shifters default to code 10000 with TRIM_HALF low while VDD_DIG is absent.
     - supply_order_peak, supply_order_default and supply_order_handover, rows of the project's own
       configuration
     - Built; see the results table
   * - S3
     - No trim clock frequency is given, so a wait counted in cycles can be 0.5 us at 10 MHz and the
       search clears a bit too early.
     - Degrades trim_accuracy
     - The trim clock is 1 MHz at most and the wait is five cycles, one period in every bench.
     - logic bench (at least five periods from the last code change to each comparator clock);
       trim bench (trim_sar at 1 MHz in d_cosim); fault_logic
     - Built
   * - V1
     - The loop-gain bench at ff, VIN 2.1 V, 85 C gave 39.0 degrees at 10 uA and 33.6 degrees with no
       external load, a point inside the specification's ranges. The pull-down detector's rest
       current, set by a stack on NCASC, rose fivefold from 27 to 85 C and went ten times into the
       tail.
     - Misses phase_margin
     - The detector's gate comes from a replica stack fed from the bias, so its rest current follows
       the bias current. The fixed tail went from 1.4u/4u to 1.2u/4u.
     - phase_margin_hot_low, a project row at fast and slow, VIN 2.1 V, 85 C, no load and 10 uA
     - Built; met on the extracted core
   * - V2
     - At ff, 3.6 V, -20 C with no load the loop-gain bench's operating point came from ngspice's
       transient fallback with VOUT at 1.819 V and no loop gain. At tt with no load a fallback
       state at 1.789 V gave no unity-gain crossing.
     - Voids phase_margin, psr and dropout figures
     - Traced to two nodes. The divider's PMOS tree keeps Newton from converging, and no circuit
       change that keeps the tree cleared it. The comparator's holding latch has a metastable DC
       point, outputs both near 0.92 V, which Newton found directly at fast, 2.1 V, 85 C with no
       load, and which draws about 20 uA from VOUT. No circuit can remove the metastable point of
       a latch that must hold its state, so the loop-gain, PSR and dropout decks take their
       operating point from a supply ramp from 0 V settled for 100 us, the state that the part
       powers up into. Each prints its VOUT and how far apart the latch's outputs are.
     - loopgain_operating_point, psr_operating_point, dropout_operating_point, project rows within
       1% of 1.8 V; loopgain_latch_state, loopgain_latch_state_hot_low, psr_latch_state,
       dropout_latch_state, project rows with the latch's outputs at least 1.6 V apart
     - Built; met on the extracted core
   * - V3
     - A transient of the whole regulator at slow with a 10 us VIN ramp stopped at 8.56 us with
       "timestep too small". The trim bench retried such runs.
     - Voids trim_accuracy samples
     - Traced to the comparator's NOR holding latch resolving from near balance while VOUT ramps
       through 0.6 V. Two 54 fF capacitors start it low. The trim bench's retry is removed, and a
       stopped run fails.
     - trim_accuracy, 30 samples in CI
     - Built; 0 of 36 ramp runs stopped against 6 of 18 before
   * - V4
     - The trim bench took about 25 of the 27.9 minutes of a CI run.
     - Degrades the 30-minute target
     - Each tap step is one 10u/2u rppd (435 units instead of 625), each trim deck runs once at
       larger bounded steps, and the search changes its sources in place instead of resetting.
     - CI wall time in the README
     - Built. A first cut gave 184 s a sample in CI (extracted core), about 2.2 times. With the
       search in trim_sar through d_cosim and a looser truncation tolerance in the held decks
       (the same outputs to 10 uV), the CI run of 2026-12-25 on commit 9a5b001 took 106 s a sample
       on average against 6 to 8 minutes before, a cut of 3.4 to 4.5 times, and the whole CI run
       took 19 minutes
   * - V5
     - A release from 2 mA to 10 uA in 1 us overshoots by 185 to 227 mV and decays at the 30 uA
       that the load and divider draw. No row judges it.
     - Degrades the load's supply
     - Recorded per corner in the loop design (186 to 194 mV at the locked corners, 232 mV at slow
       and 85 C), not mended.
     - loadstep prints overshoot_mv; ``make transients``
     - Recorded
   * - V6
     - VIN falling from 3.6 to 2.4 V in 1 us at 10 uA dips VOUT by about 300 mV.
     - Degrades the load's supply
     - The detector's replica gate of V1 raised the rise at 10 uA from 69 mV to 627 to 707 mV,
       because the light-load second stage cannot slew the pass gate with VIN. A VIN slew
       feedforward in ldo_ea now drives the gate through the cascodes with six times the current
       of a 1 pF capacitor following VIN, with push and pull whose rest currents cancel. At 2 mA the
       bias start-up capacitor collapsed the bias on a VIN fall, and it went from 0.5 to 0.25 pF
       (removed with the power-down, W6).
     - line_transient, a project row: the largest excursion after both edges at 10 uA and 2 mA
       at most 150 mV on the extracted core; ``make transients`` for the schematic
     - Built; met on the extracted core
   * - V7
     - The DC loop gain at 2 mA falls from about 90 dB at 3.3 V to 59 to 63 dB at 2.1 V.
     - Degrades load regulation
     - The pass array, not the sink cascode, leaves saturation there. VOUT falls 1.2 to 1.4 mV from
       10 uA to 2 mA at 2.1 V against 1.2 mV at 3.3 V, so it is harmless to load regulation and
       trim, and left.
     - trim_accuracy holds 2.1 V and 2 mA on its grid
     - Recorded in the design notes
   * - V8
     - The PCASC cascode of ldo_bias left too little headroom at slow, 2.1 V, -20 C, and the
       comparator's inputs reached 1.99 V at fast.
     - Degrades reliability
     - RP shortened so that PCASC rises by about 70 mV. The comparator's input filter capacitors
       grew to 9 pF with three times wider resistors, and its inputs now peak at 1.865 V in the trim
       search at fast.
     - crossings; design notes (Bias, Comparator)
     - Built; M5C stays in triode at no load and 85 C, where the loop is stable
   * - V9
     - A flat core netlist at the top of the tree was used by nothing.
     - Confuses the sources
     - Removed.
     - None needed
     - Done
   * - V10
     - Once the core is drawn, a fault patched into its schematic changes nothing that the benches
       simulate.
     - Leaves a planted fault blind
     - fault_circuit halves RS of ldo_bias, a block that stays schematic. It doubles the fixed tail
       and drops the margin at fast and 10 uA to 41.4 degrees.
     - phase_margin through the [[fault]] of the sign-off configuration
     - Built
   * - V11
     - At tt the transistors reach about 100 mV of undershoot only because the pull-down adds tail
       current during the edge. A model fitted from runs at rest describes the regulator with the
       pull-down dead, and the class-A bound 0.49 V / (1 + 2 pi 313 kHz 1 us) gives at least
       165 mV, about 65% above the transistors against the 15% of model_agreement.
     - Misses model_agreement
     - The model has a pull-down term, the tail current added per V/s of VOUT fall and its lag,
       fitted from its own detector run. VOUT is forced down a staircase of three ramps from a
       settled detector with the pass device off. No fit reads the compared load step.
     - model_agreement at tt; the model bench prints the undershoot without the term
     - Built. ``signoff sim signoff/ldo.toml model --corner tt`` on the extracted core gave
       91.9 mV for the model against 103.1 mV for the transistors (10.9%), and 164.8 mV without
       the pull-down term
   * - V12
     - The 30 fixed seeds give untrimmed errors of -0.47 to +0.34% and the held grid spreads by at
       most about 0.27%, so code 10000 held without any search stays within 1% at every corner. A
       search that never moves the code, a lost ``load``, or held points that read trim_sar's reset
       value would all pass trim_accuracy.
     - Leaves trim_accuracy blind to the trim
     - The trim bench runs trim_sar in d_cosim, takes the held code from trim_sar's outputs after
       ``done`` and holds it through ``load``. It prints the found code and the code that the
       untrimmed error and the trim step measured in the same run predict. Two more runs trim
       against VTRIM 2.5% below and above 1.8 V.
     - trim_code_miss (at most one step, 10 samples at tt, slow and fast), trim_code_miss_offset,
       trim_code_low and trim_code_high, rows of the project's own configuration; the logic bench
       for a lost ``load``
     - Built. ``signoff sim signoff/ldo.toml trim`` found codes 14 to 19 within one step of the
       prediction at every corner, and codes 3 and 29 at VTRIM 1.755 and 1.845 V (extracted core)
   * - W1
     - With no external load the phase margin was 44.6 degrees at the fast corner itself (ff,
       3.6 V, 85 C), 45.6 at fast, 2.1 V, 85 C and 50.1 at tt. No row held no load at the locked
       corners.
     - Below 45 degrees at a locked corner
     - xrmin, an rppd resistor of about 115 kOhm from VOUT to VSS, adds 15.6 uA of pass current
       that stays flat over temperature, so p2 rises and the light-load Gm and Cm stay as they were
       (P4).
     - phase_margin_no_load at tt, slow and fast, phase_margin_hot_low, gain_margin, project rows;
       ``make crossings``
     - Built; met on the extracted core. With no load the margin reads 57.6, 62.2 and 52.3
       degrees at tt, slow and fast, and 53.3 and 56.4 degrees at fast and slow with 2.1 V and
       85 C, against 49.8, 55.1, 44.4 and 45.4 before (two-injection probe, CI run of 2026-12-26
       on commit 27a2276 against runs of commit 24cb4ab). The aim of 52 degrees holds at 0 and
       10 uA at the locked corners and, on the schematic, at every crossing
   * - W2
     - A release from 2 mA to 10 uA in 1 us overshot by 184 to 192 mV at the locked corners and
       231 mV at slow and 85 C, 195 to 242 mV to no load, and 286 to 354 mV with 100 ns edges. The
       pass array kept its 2 mA while the light-load loop lifted its gate.
     - No row; 13% on the column supply
     - A shunt from VOUT to VSS driven by the input pair. It conducts only while a quarter of M4's
       current exceeds half of M3's, about 35 mV above the set point, so it carries nothing at rest,
       in a start-up or in a load step. The chain keeps about 0.1 uA from VIN at rest and adds
       nothing to the tail (P4).
     - release_overshoot at every corner and release_overshoot_hot at slow and 85 C, project rows
       on the extracted core; ``make transients`` for the no-load release and 100 ns edges
     - Built; met on the extracted core at 128.3, 107.9 and 130.8 mV at tt, slow and fast
       and 113.5 mV at slow and 85 C (CI run on commit 27a2276). The aim of 100 mV is missed.
       Two earlier circuits are in the design notes
   * - W3
     - No bench printed the output noise, 58.6 uV rms from 10 Hz to 100 kHz at tt and 200 uA with
       VREF noiseless.
     - Unreported
     - The noise bench, with its operating point from the supply ramp and VREF noiseless.
     - noise_total, noise_density_1k, noise_density_10k and noise_density_100k at 10 uA, 200 uA and
       2 mA at every corner, printed; noise_total_aim, a stretch row of 40 uV at 200 uA; the datasheet
     - Built. 71.8, 58.0 and 44.6 uV rms at tt for 10 uA, 200 uA and 2 mA, 42.9 to
       75.1 uV over the corners (CI run on commit 27a2276). The aim of 40 uV at 200 uA is missed,
       54.4 to 62.8 uV, and listed as pending
   * - W4
     - A series source at VFB read the gate's capacitance against the divider's tap impedance as
       loop gain, so the gain flattened near -4 dB above 100 MHz and no gain margin could be read.
     - Voids the gain margin
     - The loop-gain benches and the model bench combine a voltage and a current injection at VFB
       (Tian) and print the gain margin.
     - gain_margin and core_gain_margin, project rows of at least 10 dB; measure tests with a
       loaded input and a known gain margin
     - Built. The gain margin is least at 2 mA, 11.0 to 12.2 dB, and 30.7 to 35.3 dB at
       light load (CI run on commit 27a2276). At tt and 10 uA the new phase margin agrees with the
       single source within 0.4 degrees. At 2 mA the single source read 9.4 degrees high, which a
       probe at the divider's top confirmed (loop design)
   * - W5
     - The crossings record and the sensitivity table predated the slew feedforward and the
       supply-ramp operating points.
     - Stale records
     - Both rerun after the changes of W1 and W2.
     - ``make crossings``, ``make sensitivity``; the crossings record and the loop design
     - Done. ``make crossings`` on commit 9066b2e met phase_margin at every crossing, the least
       55.0 degrees at ff_hot_low with no load, and failed on one psr run whose operating point
       stopped at ff_passives_wcs, -20 C, 3.6 V (crossings record). ``make sensitivity`` on the
       same commit recorded one failed variant, the input pair 1.3 times wider (loop design)
   * - W6
     - The bias start-up capacitor from PGATE to VSS lets the bias collapse for about 2 us on a 1 us
       VIN fall, which gives the largest line excursion at 2 mA (112 mV at slow).
     - Degrades line transient
     - Recorded here before and after the changes of W1 and W2, then mended with the power-down.
       The capacitor is removed. The start-up device starts the bias on a supply ramp, the kick
       restarts it when PD falls, and both carry nothing once the bias runs (design notes, Bias).
     - line_transient at 10 uA and 2 mA, startup on the 10 us and 1 ms ramps
     - Mended. The largest excursion at slow and 2 mA was 112.4 mV before W1 and W2 (commit
       24cb4ab) and 118.6 mV after them (CI run on commit 27a2276), and reads 30.6 mV without the
       capacitor, 60.9 mV at 10 uA against 135.6 mV (CI run on commit 2fc7a80, all on the
       extracted core). At every corner the largest excursion is now at most 114.6 mV (fast,
       10 uA). On the 1 ms ramp at ss, -20 C, with VREF and VDD_DIG rising with VIN, the output
       reaches 1 V at VIN of 1.499 V against 1.436 V with the capacitor (schematic). PSR at
       10 kHz loses 0.93 dB at slow, 85 C, 3.6 V, which is listed as pending
   * - P1
     - A current limit that reads a saturated copy of the pass device while the array is in triode
       clamps the gate near dropout, about 250 mV of dropout at slow and 2 mA with a 3 mA limit.
     - Misses dropout
     - The limit acts only while VOUT is below about 0.7 V, where XLK lets its node rise. A copy of
       1/1400 of the pass current is compared with a reference from NBIAS and a 315 kOhm rppd, and
       sixteen times the excess pulls OUT2 down, so M5 lifts the gate. While it acts, a switched
       diode beside M8 cuts the load-tracking tail's positive feedback on the gate.
     - dropout at slow, -20 and 85 C; short_current, short_recovery and short_overshoot, project
       rows at every corner
     - Built. Dropout at slow reads 89.3 and 111.1 mV at -20 and 85 C with and without the limit
       (schematic). The short current is 6.7 to 7.3 mA (CI run, README)
   * - P2
     - A trim search in power-down reads CMP high at every bit and stores 00000 (-3%). PD during a
       search clears the bits left, and a search started within a wake-up drifts toward 11111.
     - Misses trim_accuracy in use
     - trim_sar takes PD through two flip-flops. A start is ignored while PD is high and for 25
       cycles after it falls, and PD during a search aborts it with done low and TRIM at code_in
       (load high) or 10000.
     - logic bench: a start during PD, a start within the wake-up, PD during a search with load
       low and high, a search after the wake-up; the reset test with PD high; fault_logic
     - Built. The logic bench passes every case with no failure and no unknown output
   * - P3
     - A full-swing PD drive on VIN at 3.6 V puts 3.6 V across the oxide of the gate hold, the
       discharge and M6C, and the pass array sees 3.6 V gate-drain with VOUT at 0 V.
     - Breaks R9 in power-down
     - The shifter's latch swings from VSS to VIN behind NMOS and PMOS cascodes on VREF, and HOLD,
       which drives the PMOS holds, swings from VREF to VIN. NCASC rises toward VIN in power-down,
       so the NCASC cascodes see little. The pass array's gate-drain is not mended: a gate held low
       enough for 3.3 V lets the W/L 500 array leak 0.7 to 1.1 uA at ff and 85 C, against the 1 uA
       limit of the whole part.
     - powerdown_oxide, a project row on the largest gate-source and gate-drain voltage of the pass
       array and of every device that PD drives
     - Partly built. In power-down the devices whose gates are held at VIN, the pass array with
       its sense unit and the bias block's PMOS mirror, see nearly VIN between gate and drain, more
       than 3.3 V when VIN is above 3.3 V. Of these the row reads only the pass array, 3.611 V at
       fast, and 3.309 V at tt where the gate rises about 9 mV above VIN for a few tens of
       nanoseconds at the wake-up (CI run on commit 2fc7a80). Three attempts are in the design
       notes, and the row stands in pending
   * - P4
     - Lowering the light-load Gm/Cm for phase margin, a rise detector's rest current in the tail
       and a wake-up that is slew-limited near 20 us at slow all pull the light-load tail.
     - Costs phase margin or wake-up
     - The margin comes from p2 through xrmin, the release from a shunt that carries nothing at
       rest and adds nothing to the tail, and the light-load tail stays as it was for the wake-up.
     - phase_margin_no_load, release_overshoot and quiescent, measured together in every sign-off
       run
     - Built. In the CI run on commit 27a2276 the no-load margin is at least 52.3
       degrees, the release overshoot at most 130.8 mV and the quiescent current 42.3 uA at tt
       (26.5 uA before, 15.6 uA of it in xrmin). With the power-down and the current limit built,
       the CI run on commit 2fc7a80 gives at least 52.0 degrees, at most 137.3 mV and 42.4 uA. The light-load tail is unchanged, and f_u at tt
       and 10 uA rose from about 300 to 338 kHz through the tail's share of the added pass
       current
   * - P5
     - A power-down switch in the divider's string sits inside the trimmed ratio, and a VIN-driven
       NMOS of 0.5 to 1 kOhm that doubles from 3.6 to 2.1 V costs 0.1 to 0.3% after trim.
     - Misses trim margin
     - No switch in the string. With the pass held off, the divider and the minimum load discharge
       VOUT to below 1 mV, and then carry nothing.
     - trim_accuracy with power-down built; powerdown prints the output in power-down
     - Built. See trim_accuracy in the README's results table
