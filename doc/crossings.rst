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

Results
-------

The run below was made with ``make crossings`` on commit 9066b2e. It started on 2026-12-26 at
01:04:40 and ended at about 01:40, while ``make sensitivity`` and the CI run of commit 27a2276
shared the cores. Every figure is from the schematic of every block, with the minimum load, the
release shunt and the two-injection loop-gain probe. The target failed, because one psr run failed
(below).

Loop
~~~~

.. list-table:: Loop (loopgain and loopgain_open)
   :header-rows: 1

   * - Crossing
     - PM no load (deg)
     - PM 10 uA (deg)
     - PM 200 uA (deg)
     - PM 2 mA (deg)
     - Least gain margin (dB)
     - PM no load, no comparator (deg)
     - PM 10 uA, no comparator (deg)
   * - ss_hot_low
     - 57.8
     - 61.6
     - 78.3
     - 96.2
     - 15.6
     - 58.7
     - 62.4
   * - ff_cold_high
     - 59.9
     - 62.6
     - 75.7
     - 79.2
     - 11.3
     - 61.0
     - 63.6
   * - ff_hot_low
     - 55.0
     - 58.1
     - 74.1
     - 90.8
     - 15.1
     - 56.0
     - 59.1
   * - ff_cold_low
     - 60.9
     - 63.4
     - 75.9
     - 87.1
     - 12.9
     - 64.1
     - 64.5
   * - sf
     - 59.7
     - 62.9
     - 77.8
     - 84.2
     - 12.1
     - 60.7
     - 63.9
   * - fs
     - 58.7
     - 61.8
     - 76.8
     - 81.5
     - 12.0
     - 59.6
     - 62.8
   * - ss_passives_bcs
     - 60.6
     - 63.1
     - 75.1
     - 86.0
     - 14.0
     - 67.3
     - 69.2
   * - ff_passives_wcs
     - 56.8
     - 60.7
     - 78.7
     - 86.2
     - 12.3
     - 57.7
     - 61.6

The phase_margin row, run here at no external load as well, is met by all 32 values, the least
55.0 degrees at ff_hot_low with no load, so the design aim of 52 degrees at no load and 10 uA holds
at every crossing on the schematic. The least gain margin is 11.3 dB, at ff_cold_high and 2 mA.
Every operating point of the sign-off deck read VOUT between 1.7978 and 1.8017 V. Without the
comparator the margins at light load read 0.8 to 6.7 degrees higher, the most at ss_passives_bcs.

Start-up, load step, supply rejection and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Start-up, load step, supply rejection and comparator
   :header-rows: 1

   * - Crossing
     - VOUT after a 10 us ramp (V)
     - Start-up (us)
     - Start-up overshoot (mV)
     - Undershoot (mV)
     - Release overshoot (mV)
     - Least PSR 10 kHz (dB)
     - Least PSR 100 kHz (dB)
     - PSR runs
     - Comparator offset (mV)
   * - ss_hot_low
     - 1.7999
     - 4.01
     - 2.1
     - 116.8
     - 111.1
     - 61.2
     - 36.5
     - 6 of 6
     - 0.04
   * - ff_cold_high
     - 1.7994
     - 0.80
     - 0.0
     - 80.8
     - 89.0
     - 62.5
     - 40.6
     - 6 of 6
     - 0.02
   * - ff_hot_low
     - 1.8007
     - 1.46
     - 0.3
     - 105.8
     - 92.4
     - 62.5
     - 40.6
     - 6 of 6
     - 0.04
   * - ff_cold_low
     - 1.7989
     - 3.81
     - 13.6
     - 84.5
     - 84.4
     - 62.5
     - 40.6
     - 6 of 6
     - 0.02
   * - sf
     - 1.7995
     - 1.65
     - 0.1
     - 95.4
     - 97.1
     - 61.9
     - 38.5
     - 6 of 6
     - 0.03
   * - fs
     - 1.7997
     - 1.42
     - 0.3
     - 95.6
     - 90.8
     - 61.9
     - 38.6
     - 6 of 6
     - 0.03
   * - ss_passives_bcs
     - 1.7984
     - 5.27
     - 17.9
     - 88.8
     - 94.3
     - 62.6
     - 40.1
     - 6 of 6
     - 0.02
   * - ff_passives_wcs
     - 1.8010
     - 1.25
     - 0.1
     - 109.2
     - 91.4
     - 61.2
     - 37.0
     - 5 of 6
     - 0.04

Every crossing meets function, function_typical, startup and undershoot. The release overshoot of
the schematic lies between 84.4 and 111.1 mV, under the 150 mV of the project's release rows. The
start-up overshoots by 13.6 mV at ff_cold_low and 17.9 mV at ss_passives_bcs, which the release
shunt brought, as at slow (design notes, Error amplifier and pass device). The comparator's offset
without mismatch is at most 0.04 mV.

One psr run failed. At ff_passives_wcs, -20 C and 3.6 V its operating point from the supply ramp
stopped with "timestep too small", so psr_10k, psr_100k and psr_1meg were not measured there. The
other five psr runs of that crossing read at least 61.2 and 37.0 dB. psr_1meg stays missed at every
crossing.

Open cases
----------

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - psr at ff_passives_wcs, -20 C, 3.6 V
     - Open. The supply-ramp operating point stopped with "timestep too small". Not traced, and no
       other setting was tried.
   * - Start-up overshoot of 13.6 to 17.9 mV at ff_cold_low and ss_passives_bcs
     - Open. It came with the release shunt, whose part in the start-up was not traced.
