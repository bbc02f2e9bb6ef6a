Crossings
=========

The locked corners hold process, supply, temperature and passives together (tt at 3.3 V and 27 C,
slow as ss at 2.1 V, -20 C and wcs passives, fast as ff at 3.6 V, 85 C and bcs passives). The
crossings below pull them apart inside the specification's ranges. Each block's shortest bench runs
once at every crossing, outside CI, from the configuration ``crossings/crossings.toml``, which
includes the locked limits so that every row is judged there as well.

The runs recorded here predate the VIN slew feedforward, the 0.25 pF start-up capacitor of the bias
block and the benches' operating points from a supply ramp, and they have not been run again since
those changes. The locked corners and the project rows at VIN 2.1 V and 85 C cover the new circuit
in CI.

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

The loop-gain deck runs three times. ``loopgain`` is the bench of the sign-off configuration.
``loopgain_idle`` is the same netlist and prints the supply current and the comparator's holding
latch of the operating point before the AC analysis. ``loopgain_open`` leaves the comparator out.
The DC solver often fails on the whole regulator and falls back to a transient operating point,
which can leave the comparator's latch midway at about 0.92 V. The latch then draws about 22 uA
from VOUT, and the loop is measured at a heavier load than the bench sets. The column "Latch"
says whether the latch was held at a rail or midway in the operating point that
``loopgain_idle`` prints. The AC analysis then solves its own operating point, which lands on the
printed state in most runs but not in every one (in this run the margins of ``loopgain`` and
``loopgain_idle`` differ at ss_hot_low at 10 uA, 62.5 against 56.3 degrees, and at ff_hot_low with
no external load, 60.3 against 47.1 degrees). The figures without the comparator are those of the
load that the bench sets, and they are the ones to design with.

Results
-------

The run below started on Fri Dec 25 08:08:49 UTC 2026 (``date``) and ended at 08:29:05, with
the command ``make crossings``, on the schematic of every block with the sizes of this revision.
The comparator's offset was run with the same commands one corner at a time. Every figure is
from the schematic.

Loop
~~~~

The loop-gain table gives, for every crossing and load, the sign-off bench's phase margin and
f_u, the supply current and the latch state of its operating point, and the margin and f_u
without the comparator.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Load
     - PM, sign-off bench (deg)
     - f_u (kHz)
     - Supply current (uA)
     - Latch, printed operating point
     - PM without comparator (deg)
     - f_u without comparator (kHz)
     - DC gain (dB)
   * - ss_hot_low
     - 0
     - 49.4
     - 204
     - 24.8
     - held
     - 49.8
     - 206
     - 68.9
   * - ss_hot_low
     - 10u
     - 62.5
     - 249
     - 44.9
     - midway
     - 56.7
     - 236
     - 68.9
   * - ss_hot_low
     - 200u
     - 79.1
     - 480
     - 230.6
     - held
     - 79.4
     - 481
     - 73.4
   * - ss_hot_low
     - 2m
     - 100.7
     - 1785
     - 2099.4
     - midway
     - 100.8
     - 1801
     - 66.7
   * - ff_cold_high
     - 0
     - 93.9
     - 128
     - 26.7
     - held
     - failed
     - failed
     - 50.5
   * - ff_cold_high
     - 10u
     - 60.5
     - 341
     - 37.9
     - held
     - 60.8
     - 347
     - 71.8
   * - ff_cold_high
     - 200u
     - 76.6
     - 789
     - 233.6
     - held
     - 77.1
     - 793
     - 78.1
   * - ff_cold_high
     - 2m
     - 86.3
     - 4576
     - 2081.8
     - held
     - 86.2
     - 4636
     - 88.4
   * - ff_hot_low
     - 0
     - 60.3
     - 365
     - 52.5
     - midway
     - 47.6
     - 307
     - 70.6
   * - ff_hot_low
     - 10u
     - 52.8
     - 344
     - 40.2
     - held
     - 53.3
     - 347
     - 72.7
   * - ff_hot_low
     - 200u
     - 76.3
     - 685
     - 258.3
     - midway
     - 75.3
     - 672
     - 74.0
   * - ff_hot_low
     - 2m
     - 94.5
     - 2303
     - 2093.7
     - held
     - 94.8
     - 2318
     - 62.0
   * - ff_cold_low
     - 0
     - 53.7
     - 319
     - 27.7
     - held
     - 54.2
     - 322
     - 72.1
   * - ff_cold_low
     - 10u
     - 58.8
     - 357
     - 38.0
     - held
     - 59.4
     - 360
     - 72.6
   * - ff_cold_low
     - 200u
     - 76.8
     - 750
     - 233.5
     - held
     - 77.3
     - 753
     - 76.9
   * - ff_cold_low
     - 2m
     - 93.0
     - 3402
     - 2088.5
     - held
     - 93.2
     - 3436
     - 69.7
   * - sf
     - 0
     - 61.9
     - 296
     - 40.3
     - midway
     - 52.0
     - 263
     - 69.9
   * - sf
     - 10u
     - 64.9
     - 321
     - 50.6
     - midway
     - 58.1
     - 298
     - 70.4
   * - sf
     - 200u
     - 78.5
     - 614
     - 231.8
     - held
     - 78.9
     - 615
     - 76.0
   * - sf
     - 2m
     - 90.9
     - 3679
     - 2079.9
     - held
     - 90.9
     - 3716
     - 86.7
   * - fs
     - 0
     - 61.0
     - 302
     - 40.2
     - midway
     - 51.2
     - 268
     - 70.3
   * - fs
     - 10u
     - 64.0
     - 328
     - 50.5
     - midway
     - 57.2
     - 305
     - 70.8
   * - fs
     - 200u
     - 77.8
     - 627
     - 231.8
     - held
     - 78.2
     - 630
     - 76.3
   * - fs
     - 2m
     - 89.7
     - 3663
     - 2080.1
     - held
     - 89.6
     - 3705
     - 87.1
   * - ss_passives_bcs
     - 0
     - 53.4
     - 311
     - 27.7
     - held
     - 53.9
     - 313
     - 71.9
   * - ss_passives_bcs
     - 10u
     - 58.6
     - 347
     - 38.0
     - held
     - 59.1
     - 349
     - 72.3
   * - ss_passives_bcs
     - 200u
     - 76.4
     - 708
     - 233.4
     - held
     - 76.8
     - 711
     - 76.6
   * - ss_passives_bcs
     - 2m
     - 93.3
     - 2786
     - 2089.0
     - held
     - 93.6
     - 2805
     - 70.2
   * - ff_passives_wcs
     - 0
     - 63.7
     - 267
     - 47.5
     - midway
     - 49.0
     - 218
     - 68.0
   * - ff_passives_wcs
     - 10u
     - 66.3
     - 288
     - 57.8
     - midway
     - 55.9
     - 252
     - 68.6
   * - ff_passives_wcs
     - 200u
     - 80.8
     - 540
     - 253.2
     - midway
     - 79.7
     - 526
     - 73.8
   * - ff_passives_wcs
     - 2m
     - 91.8
     - 3389
     - 2079.1
     - held
     - 91.7
     - 3431
     - 85.5

The phase_margin row, run here at no external load as well, is met by all 32 values, the least
being 49.4 degrees at ss_hot_low with no external load. At 10 uA, 200 uA and 2 mA the least is 52.8
degrees (ff_hot_low, 10 uA). Without the comparator the least margin at no external load is 47.6
degrees (ff_hot_low) and at 10 uA 53.3 degrees (ff_hot_low).

At ff_cold_high with no external load the DC solver fails and its transient fallback leaves the
pass gate near VIN and VOUT above its setting. The run without the comparator finds no unity-gain
crossing, and the two runs with it read 93.9 degrees at 128 kHz with 50.5 dB of DC gain, from the
same wrong state. The regulator itself regulates there: the iq bench, a transient from 0 V, settles
at 1.7999 V with 27.9 uA at ff, 3.6 V, -20 C (``signoff sim signoff/ldo.toml iq --corner fast
--at temp=-20``). This case stays open until the bench's operating point is defined.

Start-up and load step
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - VOUT at 200 uA (V)
     - Start-up (us)
     - Start-up overshoot (mV)
     - Undershoot (mV)
     - Overshoot after release (mV)
   * - ss_hot_low
     - 1.7998
     - 0.50
     - 0.1
     - 125.8
     - 235.1
   * - ff_cold_high
     - 1.7996
     - 0.30
     - 43.0
     - 88.4
     - 155.0
   * - ff_hot_low
     - 1.8004
     - 0.17
     - 19.3
     - 115.0
     - 196.7
   * - ff_cold_low
     - 1.7992
     - 1.10
     - 0.1
     - 92.9
     - 160.1
   * - sf
     - 1.7997
     - 0.43
     - 47.9
     - 103.5
     - 188.5
   * - fs
     - 1.7998
     - 0.42
     - 47.8
     - 103.7
     - 190.8
   * - ss_passives_bcs
     - 1.7988
     - 2.87
     - 0.1
     - 97.2
     - 172.2
   * - ff_passives_wcs
     - 1.8007
     - 0.62
     - 66.3
     - 117.5
     - 219.0

Every crossing meets function, function_typical, startup and undershoot. The largest undershoot is
125.8 mV at ss_hot_low, against 150 mV.

Supply rejection and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each crossing has six psr runs, at VIN 2.4 and 3.6 V and at -20, 27 and 85 C. The comparator's
offset without mismatch is printed for reference. No row judges it, because comparator_offset is
a sigma over 30 samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PSR runs
     - PSR 10 kHz, least (dB)
     - PSR 100 kHz, least (dB)
     - PSR 1 MHz, least (dB)
     - Comparator offset (mV)
   * - ss_hot_low
     - 6
     - 45.0
     - 25.1
     - 7.8
     - 0.032
   * - ff_cold_high
     - 6
     - 47.5
     - 27.5
     - 9.0
     - 0.020
   * - ff_hot_low
     - 6
     - 47.5
     - 27.5
     - 9.0
     - 0.035
   * - ff_cold_low
     - 6
     - 47.5
     - 27.5
     - 9.0
     - 0.020
   * - sf
     - 6
     - 46.1
     - 26.1
     - 8.2
     - 0.026
   * - fs
     - 6
     - 46.3
     - 26.3
     - 8.3
     - 0.023
   * - ss_passives_bcs
     - 6
     - 47.0
     - 27.0
     - 8.5
     - 0.020
   * - ff_passives_wcs
     - 6
     - 45.5
     - 25.5
     - 8.2
     - 0.035

psr_10k and psr_100k are met at every crossing. The stretch row psr_1meg is missed at every
crossing (7.8 to 10.8 dB against 30 dB), as at the locked corners.

Second run
----------

The run above came before the comparator's holding latch got its power-up capacitors and before
each tap step of the divider became one wide unit. ``make crossings`` ran again on the schematic of
2026-12-25 at 09:10 to 09:37 (machine time), with those changes and the detector's replica bias in
place. Every row that it judges is met, and the target ended with status 0. The table gives the
phase margin of the sign-off loopgain deck, the undershoot, the least PSR over VIN 2.4 and 3.6 V and
-20, 27 and 85 C, and the comparator's offset without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PM, no load (deg)
     - PM, 10 uA
     - PM, 200 uA
     - PM, 2 mA
     - Undershoot (mV)
     - PSR 10 kHz (dB)
     - PSR 100 kHz (dB)
     - Offset (mV)
   * - ss_hot_low
     - 49.3
     - 56.1
     - 79.0
     - 101.1
     - 123.8
     - 45.1
     - 25.2
     - 0.035
   * - ff_cold_high
     - no valid figure
     - 60.2
     - 76.5
     - 88.2
     - 86.8
     - 47.5
     - 27.6
     - 0.023
   * - ff_hot_low
     - 47.0
     - 62.4
     - 74.8
     - 95.1
     - 112.8
     - 47.5
     - 27.6
     - 0.038
   * - ff_cold_low
     - 53.4
     - 58.6
     - 76.8
     - 94.1
     - 91.0
     - 47.5
     - 27.6
     - 0.023
   * - sf
     - 51.4
     - 57.5
     - 78.5
     - 92.5
     - 101.8
     - 46.2
     - 26.2
     - 0.029
   * - fs
     - 50.6
     - 59.1
     - 77.8
     - 91.3
     - 101.9
     - 46.4
     - 26.4
     - 0.026
   * - ss_passives_bcs
     - 53.3
     - 58.2
     - 76.3
     - 94.1
     - 95.4
     - 47.1
     - 27.1
     - 0.023
   * - ff_passives_wcs
     - 48.4
     - 55.3
     - 79.3
     - 93.5
     - 115.5
     - 45.6
     - 25.6
     - 0.038

At ff_cold_high with no external load the operating point came again from the solver's transient
fallback, with VOUT at 1.705 V and 49.5 dB of DC gain, so its 95.4 degrees describe no state of the
regulator and are left out of the table. At ff_hot_low and 10 uA the comparator's holding latch
sat midway again in the operating point (0.92 V, 62.8 uA from VIN), so the 62.4 degrees there are
those of a heavier load. The deck without the comparator gives 53.7 degrees at that point. Every
other crossing gives at least 46.9 degrees with no
external load and 55.3 degrees from 10 uA up. The function rows hold 1.799 to 1.801 V after the
10 us ramp, with start-up in at most 2.9 us (ss_passives_bcs). psr_1meg stays missed at 7.9 to
10.9 dB.

Open cases
----------

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - ff_cold_high, loopgain at no external load
     - Open. The bench's operating point is the solver's fallback state, not the regulator's. The
       bench needs a defined operating point (for example a settled transient before the AC
       analysis).
   * - Comparator latch midway in loop-gain operating points
     - Open. In the first run it added about 22 uA of load at ss_hot_low, ff_hot_low, sf, fs and
       ff_passives_wcs. In the second run, with the latch's power-up capacitors, it sat midway at
       ff_hot_low and 10 uA alone. The margins without the comparator are all above 45 degrees.
