Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan's equations by hand and by small numerical solves, and reported only faults
that they could show with a failing case. A second review of the plan later added the cases S1 to S3.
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
     - Built; met on the schematic, the drawn core is not built yet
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
     - trim_accuracy
     - Built in the divider and the trim bench; trim_sar not built yet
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
     - Built; met on the schematic, the drawn core is not built yet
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
     - logic bench, a reset followed by a load
     - Not built yet; listed in signoff/pending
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
     - trim bench (5 us settling, 1 us decision)
     - Port table states the limit; trim_sar not built yet
