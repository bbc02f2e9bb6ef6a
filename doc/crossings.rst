Crossings
=========

The locked corners hold process, supply, temperature and passives together (tt at 3.3 V and 27 C,
slow as ss at 2.1 V, -20 C and wcs passives, fast as ff at 3.6 V, 85 C and bcs passives). The
crossings below pull them apart inside the specification's ranges. Each block's shortest bench runs
once at every crossing, outside CI, from the configuration ``crossings/crossings.toml``, which
includes the locked limits so that every row is judged there as well.

The runs recorded here were made after the minimum load, the release shunt and the two-injection
loop-gain probe were built (Results, below). The runs of the earlier revisions are no longer kept
here, and the design notes keep what they found.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 2.1
     - 85
     - wcs
   * - ff_cold_high
     - ff
     - 3.6
     - -20
     - bcs
   * - ff_hot_low
     - ff
     - 2.1
     - 85
     - bcs
   * - ff_cold_low
     - ff
     - 2.1
     - -20
     - bcs
   * - sf
     - sf
     - 3.3
     - 27
     - typical
   * - fs
     - fs
     - 3.3
     - 27
     - typical
   * - ss_passives_bcs
     - ss
     - 2.1
     - -20
     - bcs
   * - ff_passives_wcs
     - ff
     - 3.6
     - 85
     - wcs

Running them
------------

You run every crossing with ``make crossings``. It calls ``signoff sim`` for the loop (loopgain at
no external load, 10 uA, 200 uA and 2 mA, and loadstep), for the bias start-up and the divider
(function with the 10 us VIN ramp), for the comparator (offset, one sample without mismatch) and
for psr. The runs land in ``build/crossings``. Every run goes ahead when one fails, and the target
fails at the end if any run or row failed. The psr rows set VIN (2.4 and 3.6 V) and temperature
(-20, 27 and 85 C) themselves, so at a crossing psr varies only process and passives.

The loop-gain deck runs three times, each reading the loop gain from a voltage and a current
injection at VFB. ``loopgain`` is the bench of the sign-off configuration and takes its operating
point from a supply ramp. ``loopgain_idle`` is the same netlist with Newton's operating point, and
prints the supply current and the comparator's holding latch there. ``loopgain_open`` leaves the
comparator out.

@RESULTS@
