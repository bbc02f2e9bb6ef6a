vielle-rail datasheet
=====================

vielle-rail is a capacitor-less 1.8 V low-dropout regulator on IHP SG13G2. It supplies the pixel
column bias and readout amplifiers of an image sensor from a noisy 2.1 to 3.6 V rail over -20 to
85 C, and drives 10 uA to 2 mA into 200 pF of on-chip cap_cmim. A five-bit tap trim of the feedback
divider, found once in production by an on-chip successive-approximation search, sets the output
within 1% of 1.8 V. Every device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor,
and the trim search is synthesisable SystemVerilog that runs on VDD_DIG.

The loop is a two-stage error amplifier driving a PMOS pass array, compensated by Cm in series with
a nulling resistor R_Z from VOUT to the pass gate. The amplifier's tail follows the load through a
sense unit of the pass array, and a detector coupled to VOUT adds tail current during a fast fall of
the output, so the loop speeds up as the load rises and during a load step. A feedforward of VIN's
slew moves the pass gate with VIN during supply edges. A resistor of about 115 kOhm keeps 15.6 uA in
the pass array with no external load, which holds the phase margin where a column bank is switched
off, and a shunt driven by the amplifier's input pair drains VOUT after a load release while VOUT
stands more than about 35 mV above its set point.

Block diagram
-------------

::

    VIN ─┬──────────────┬──────────────────────────────────────┐
         │              │               ldo_core               │
    ┌────┴─────┐  bias  ┌┴──────────────────┐ gate ┌───────────┴──────┐
PD ►│ ldo_bias ├───────►│ ldo_ea            ├─────►│ ldo_pass         ├──┬── VOUT ── 200 pF
    └──────────┘ VREF ─►│ input pair,       │◄─────┤ 50 units, sense  │  │
                        │ load-tracking tail│ isns │ Cm ─ R_Z to VOUT │  │
                        └────────▲──────────┘      └──────────────────┘  │
                                 │ VFB                                   │
                        ┌────────┴──────────────────────────────┐        │
    TRIM[4:0] ─────────►│ ldo_divider: rppd string, 64 taps,    │◄───────┤
    TRIM_HALF ─────────►│ PMOS tree and level shifters on VOUT  │        │
                        └───────────────────────────────────────┘        │
    CLK, VTRIM ───────► ldo_comparator (StrongARM on VOUT) ◄─────────────┘
                             │ CMP
                        ┌────┴─────────────────────────────┐
    clk, rst_n, start ─►│ trim_sar (VDD_DIG)               ├──► TRIM[4:0], TRIM_HALF, CLK
    load, code_in, pd ─►│                                  ├──► done
                        └──────────────────────────────────┘

Ports
-----

.. list-table:: Regulator
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VIN
     - supply
     - 2.1 to 3.6 V
     - Input rail
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.8 V
     - 10 uA to 2 mA into 200 pF
   * - VREF
     - input
     - 1.2 V
     - Reference for the input pair's gate, and the low level of the power-down drive, which draws
       current from it only while PD changes, and while VIN is below VREF, when VREF forward-biases
       the wells of the pull-downs to VREF
   * - VDD_DIG
     - supply
     - 1.08 to 1.32 V
     - Trim logic and level-shifter inputs, may come up after VIN
   * - TRIM[4:0]
     - input
     - VDD_DIG logic
     - Tap code, 10000 nominal, a higher code gives a higher VOUT
   * - TRIM_HALF
     - input
     - VDD_DIG logic
     - Selects the tap half a step lower while the comparator decides
   * - CLK
     - input
     - VDD_DIG logic
     - Comparator clock, low outside trim
   * - VTRIM
     - input
     - 1.8 V
     - Tester reference for the comparator
   * - CMP
     - output
     - VDD_DIG logic
     - High when VOUT is above VTRIM
   * - PD
     - input
     - VDD_DIG logic
     - High powers the regulator down. Reads low while VDD_DIG is absent

.. list-table:: Trim search (trim_sar)
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - Search clock, 1 MHz at most
   * - rst_n
     - input
     - Asynchronous reset, active low. Puts 10000 on the search's code register
   * - start
     - input
     - A rising edge starts the search
   * - cmp
     - input
     - CMP of the comparator
   * - load
     - input
     - While high, TRIM is code_in and TRIM_HALF is low, with or without a clock
   * - pd
     - input
     - The regulator's PD, synchronised by two flip-flops. Holds off and aborts a search
   * - code_in[4:0]
     - input
     - The stored production code
   * - trim[4:0]
     - output
     - To TRIM[4:0]
   * - trim_half
     - output
     - To TRIM_HALF
   * - cmp_clk
     - output
     - To CLK, from a register, one clock period high for each decision
   * - done
     - output
     - High once the search has ended, until the next start or reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VIN
     - 2.1
     - 3.3
     - 3.6
     - V
   * - VDD_DIG
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Load current
     - 0
     -
     - 2
     - mA
   * - Output capacitance (on chip, cap_cmim)
     -
     - 200
     -
     - pF
   * - Search clock
     -
     - 1
     - 1
     - MHz

Normal operation
----------------

You can bring up VIN and VDD_DIG in either order. With VDD_DIG already up when VIN ramps, the bias
starts on its start-up device alone, and the start-up takes several times longer, most at the slow
corner. While VDD_DIG is absent the divider's level shifters hold code 10000 with TRIM_HALF low,
so the output regulates near 1.8 V. Once VDD_DIG is up, hold ``load`` high with the stored code on
``code_in``. TRIM takes the code at once, without a clock edge, and keeps it through every reset of
trim_sar. If trim_sar is in reset when VDD_DIG rises and ``load`` comes later, TRIM first holds the
reset code 10000, the divider's default too. Raising ``load`` then moves the output by the
difference between 10000 and the stored code, at most 16 trim steps. The supply-order bench
measures 27.6 mV for eight steps (code 01000).

CLK stays low outside trim. The comparator is then reset and draws no current.

Power-down and wake-up
----------------------

Raise PD to power the regulator down, for example while the column banks are off between frames.
A level shifter on VIN turns PD into HOLD, which turns on two PMOS holds. One holds the bias block's
mirror gate at VIN, which stops every bias current and with it the amplifier. The other holds the
pass gate at VIN, so the pass array stays off whatever the amplifier's nodes do. The divider and the
115 kOhm minimum load then discharge VOUT to below 1 mV, and the supply current falls to leakage.
There is no switch in the divider's string, since any device there would sit inside the trimmed
ratio.

Lower PD to wake the regulator. A short kick restarts the bias, and the loop brings VOUT back at
the slew of the amplifier's light-load tail, with at most 35 mV of overshoot (slow, 2 mA) with a
resistive load, on the netlist with the bias block and the divider as schematics. Start a trim
search only once the output is back. trim_sar ignores ``start`` while PD is high and for 25 clock
cycles after it falls, and PD rising during a search aborts it with ``done`` low and TRIM at
code_in (``load`` high) or 10000.

Supply order with PD
~~~~~~~~~~~~~~~~~~~~

PD is VDD_DIG logic. While VDD_DIG is absent PD reads low whatever its pin does, so the regulator
runs at code 10000, as it does without power-down. Once VDD_DIG is up, PD high powers the part
down. If you want the regulator off from the start, hold PD high while VDD_DIG rises. The output
then regulates at code 10000 until VDD_DIG is up and then falls.

Current limit
~~~~~~~~~~~~~

A short from VOUT to VSS is held at 5 to 10 mA. The limit compares a copy of the pass current with
a reference and lifts the pass gate through the amplifier. It acts only while VOUT is below about
0.7 V, so it never clamps the gate near dropout, in a load step or in normal operation. Once the
short ends, VOUT returns to within 1% in a few microseconds with no measurable overshoot. The
limit protects the regulator and the rail; a short that lasts longer heats the pass array by about
25 mW at 3.6 V.

Trim procedure
--------------

You trim each part once, at VIN 3.3 V, 200 uA and 27 C, with the tester's 1.8 V on VTRIM:

1. Hold ``load`` low and run the search clock at 1 MHz or slower.
2. Give ``start`` a rising edge. For each bit from the top, trim_sar sets the bit and raises
   TRIM_HALF, waits five clock cycles for VOUT to settle, clocks the comparator for one cycle and
   clears the bit if CMP is high. The decision taps lie half a step below the code under test, so
   the search ends on the code nearest to VTRIM.
3. Wait for ``done`` (30 clock cycles). TRIM_HALF is low again and the code holds.
4. Read trim[4:0] and store it in your non-volatile storage. trim_sar keeps no code over a power
   cycle by itself.
5. In use, hold ``load`` high with the stored code on ``code_in``.

Electrical characteristics
--------------------------

Every figure below comes from the CI sign-off run of 2026-12-26 on commit 7d91974 (``signoff run
signoff/ldo.toml``), except where the source says otherwise. Minimum and maximum are
taken over the tt, slow and fast corners and the conditions of each row, and the typical figure is
the tt corner at 3.3 V and 27 C. The source column says where a figure comes from:

1. the whole regulator on transistors, with the core (ldo_ea and ldo_pass) extracted from its layout
   and the bias, the divider, the comparator and the output capacitor as schematics;
2. the same, for the rows that the specification sets on the extracted core;
3. the model bench at tt in the same run, whose block simulations use the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 8 10 8 8 22 10

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Condition or limit
     - Source
   * - Output voltage after trim, error over VIN, temperature and load
     -
     -
     - 0.35
     - %
     - within 1%, 30 samples at tt, slow and fast
     - (1)
   * - Output error before trim, at 3.3 V, 200 uA and 27 C
     - -0.52
     -
     - 0.44
     - %
     - 30 samples at tt, slow and fast
     - (1)
   * - Trim step
     -
     - 0.195
     -
     - % of VOUT
     - model bench at tt
     - (3)
   * - Trim codes found with VTRIM 2.5% low and high
     -
     - 3 and 29
     -
     - code
     - tt
     - (1)
   * - Phase margin, no load
     - 52.0
     - 57.3
     - 61.9
     - deg
     - at least 45
     - (2)
   * - Phase margin, 10 uA
     - 55.0
     - 60.4
     - 64.9
     - deg
     - at least 45
     - (2)
   * - Phase margin, 200 uA
     - 71.1
     - 74.9
     - 77.7
     - deg
     - at least 45
     - (2)
   * - Phase margin, 2 mA
     - 77.5
     - 77.5
     - 85.2
     - deg
     - at least 45
     - (2)
   * - Phase margin, no load and 10 uA at VIN 2.1 V and 85 C
     - 53.0
     -
     - 59.8
     - deg
     - fast and slow
     - (2)
   * - Gain margin, 2 mA
     - 10.6
     - 10.6
     - 11.8
     - dB
     - at least 10
     - (2)
   * - Gain margin, no load to 200 uA
     - 23.2
     -
     - 32.8
     - dB
     - at least 10
     - (2)
   * - Unity-gain frequency at 10 uA, 200 uA and 2 mA
     -
     - 337, 645, 3858
     -
     - kHz
     - model bench at tt
     - (3)
   * - Undershoot, 10 uA to 2 mA in 1 us
     - 104.3
     - 105.3
     - 112.6
     - mV
     - at most 150
     - (2)
   * - Overshoot on a release, 2 mA to 10 uA in 1 us
     - 113.6
     - 134.8
     - 136.8
     - mV
     - at most 150, also at slow and 85 C (117.9)
     - (2)
   * - Largest output excursion after VIN steps of 1.2 V in 1 us, 10 uA
     -
     - 87.5
     - 114.8
     - mV
     - 3.6 to 2.4 V and back, at most 150
     - (2)
   * - Largest output excursion after VIN steps of 1.2 V in 1 us, 2 mA
     -
     - 32.9
     - 34.8
     - mV
     - 3.6 to 2.4 V and back, at most 150
     - (2)
   * - Dropout at 2 mA
     - 89.3
     -
     - 111.1
     - mV
     - slow corner, -20 and 85 C, at most 250
     - (1)
   * - PSR at 10 kHz, 2 mA, VIN 2.4 to 3.6 V
     - 59.0
     -
     - 64.2
     - dB
     - at least 40
     - (1)
   * - PSR at 100 kHz, 2 mA, VIN 2.4 to 3.6 V
     - 35.7
     -
     - 42.1
     - dB
     - at least 20
     - (1)
   * - PSR at 1 MHz, 2 mA, VIN 2.4 to 3.6 V
     - 9.3
     -
     - 12.9
     - dB
     - stretch aim 30, missed
     - (1)
   * - Output noise, 10 Hz to 100 kHz, 10 uA
     - 69.7
     - 71.8
     - 75.1
     - uV rms
     - VREF noiseless
     - (2)
   * - Output noise, 10 Hz to 100 kHz, 200 uA
     - 54.4
     - 58.0
     - 62.8
     - uV rms
     - VREF noiseless, aim 40, missed
     - (2)
   * - Output noise, 10 Hz to 100 kHz, 2 mA
     - 42.9
     - 44.6
     - 48.1
     - uV rms
     - VREF noiseless
     - (2)
   * - Output noise density at 10 kHz, 200 uA
     - 171.9
     - 183.4
     - 198.5
     - nV/rtHz
     - VREF noiseless
     - (2)
   * - Quiescent current from VIN, no load
     -
     - 42.4
     -
     - uA
     - tt, at most 120, 15.6 of it in the minimum load
     - (1)
   * - Start-up after a 10 us VIN ramp, to within 1%
     - 0.63
     - 0.77
     - 3.76
     - us
     - VDD_DIG rising with VIN, at most 100
     - (1)
   * - Output with the default code, after VIN ramps
     - 1.798
     - 1.800
     - 1.801
     - V
     -
     - (1)
   * - Highest output while VDD_DIG is absent or rising
     -
     - 1.811
     - 1.820
     - V
     - at most 1.854
     - (1)
   * - Handover from code 10000 to 01000
     - 27.6
     - 27.6
     - 30.6
     - mV
     - 20 to 35
     - (1)
   * - Comparator input offset, sigma
     -
     - 1.39
     -
     - mV
     - 30 samples at tt, at most 3
     - (1)
   * - Current from VIN in power-down
     - 0.005
     - 0.038
     - 0.066
     - uA
     - output discharged, also at 3.6 V and 85 C, at most 1
     - (2)
   * - Wake-up from PD falling to within 1%, 10 uA
     - 4.89
     - 8.28
     - 14.74
     - us
     - at most 20, aim 10 missed at slow
     - (2)
   * - Wake-up from PD falling to within 1%, 2 mA
     - 2.58
     - 3.70
     - 6.39
     - us
     - at most 20
     - (2)
   * - Wake-up overshoot
     -
     - 4.2
     - 34.3
     - mV
     - resistive load, at most 54, largest at slow and 2 mA
     - (2)
   * - Pass array gate-drain voltage in power-down
     -
     - 3.309
     - 3.611
     - V
     - at most 3.3, missed at 3.3 and 3.6 V
     - (2)
   * - Current into a 1 Ohm short with 200 uA load
     - 6.68
     - 6.68
     - 7.31
     - mA
     - 5 to 10
     - (2)
   * - Recovery after the short, to within 18 mV
     - 1.69
     - 2.41
     - 3.13
     - us
     - at most 20
     - (2)
   * - Overshoot after the short
     -
     - 0.27
     - 0.88
     - mV
     - at most 54
     - (2)
   * - Model undershoot against the transistors
     -
     - 13.5
     -
     - %
     - tt, at most 15
     - (3)

The corners are tt (3.3 V, 27 C), slow (ss, 2.1 V, -20 C, passives at their high end) and fast
(ff, 3.6 V, 85 C, passives at their low end). The trim logic through the kit's OpenROAD flow has no
routing or timing violation and a worst setup slack of 398.7 ns and hold slack of 0.091 ns at the
slow and fast corners with a 5% derate, from the same run.

Curves
------

The curves come from ``make plots``, which runs copies of the sign-off benches. ``tools/plots.py``
generates the pictures. They were last made on 2026-12-26 on commit 9066b2e, the same circuits as
the CI run on commit 27a2276, with the core extracted from its layout and the other blocks as
schematics, before the power-down, the current limit and the other blocks' layouts. They were not
remade since.

.. figure:: datasheet_loopgain.png

   Loop gain and phase at tt (3.3 V, 27 C) for 10 uA, 200 uA and 2 mA, from a voltage and a
   current injection at VFB. The phase margin is 180 degrees plus the phase at the crossing, and
   the gain margin is the gain below 0 dB where the phase falls through -180 degrees.

.. figure:: datasheet_noise.png

   Output noise density at tt for 10 uA, 200 uA and 2 mA with a noiseless VREF. From 10 Hz to
   100 kHz it integrates to 71.8, 58.0 and 44.6 uV rms.

.. figure:: datasheet_loadstep.png

   Output for a load step from 10 uA to 2 mA at 60 us and back at 100 us, 1 us edges, at tt,
   slow and fast. At fast the release shunt switches on and off a few times in the first 2 us
   after the release before the output settles.

.. figure:: datasheet_powerdown.png

   Output at 10 uA with PD high from 30 to 110 us, at tt, slow and fast. The divider and the
   minimum load discharge the output, and after PD falls the loop brings it back, slowest at the
   slow corner. This curve was made with ``python3 tools/plots.py powerdown`` on the circuits of
   commit 45c7276 (extracted core), before the bias start-up capacitor was removed and HOLD got
   its capacitor to VIN. It was not remade after those changes, and the wake-up at slow is now
   14.7 us against about 16 us in the curve (table above).

.. figure:: datasheet_psr.png

   Supply rejection at 2 mA, VIN 2.4 V and 85 C, at tt, slow and fast.

.. figure:: datasheet_dropout.png

   Output against VIN at 2 mA, slow corner, -20 and 85 C. Near dropout the output rises by up to
   24 mV at -20 C before it falls, as the pass array leaves saturation.

Layout
------

The macro ``ldo`` measures 382.6 by 793.4 um. The 200 pF capacitor fills its lower half, the core
and the comparator sit above it, and the bias block and the divider form the top row. Its pins are
2 by 2 um squares, VIN, VSS, VOUT and VREF on TopMetal1 at the left edge, VDD_DIG, CLK, VTRIM
and CMP on TopMetal1 at the right edge, and PD, TRIM_HALF and TRIM0 to TRIM4 on TopMetal2 at the
top edge. ``make layout macro`` writes the GDS and a LEF abstract into ``build/layout``, and the
macro's layout guide gives every pin's place.

.. figure:: ldo_layout.png
   :width: 60%

   The macro as drawn by ``layout/ldo.py`` (``make layout-plot``).

Known limits
------------

These are figures that no row of the specification gates, and open items that you should know
before you place the regulator.

* PSR at 1 MHz is a stretch row and is missed. It reads 9.4 to 13.0 dB at 2 mA against the aim of
  30 dB, because the loop has no gain left at 1 MHz and the slew feedforward's node no longer
  follows VIN there.
* A load release from 2 mA to 10 uA in 1 us overshoots by 108 to 131 mV, where the release shunt
  takes the pass device's excess current. At fast the shunt switches on and off a few times within
  2 us of the release (load-step curve), and how far it rings at other crossings has not been
  simulated. With 100 ns edges the release overshoots by 258 to 294 mV
  on the schematic, since the shunt needs about 0.25 us to switch on (loop design, Load release and
  line transients).
* A VIN edge of 1.2 V in 1 us moves the output by at most 115 mV (above), at 10 uA and the fast
  corner. How slow a VIN edge keeps the excursions small has not been simulated.
* In power-down the devices whose gates are held at VIN, the pass array with its sense unit and the
  bias block's PMOS mirror, see nearly VIN between gate and drain, more than 3.3 V when VIN is above
  3.3 V. The pass gate is held at VIN while VOUT falls to 0 V, and a gate held lower leaks up to
  about 1.1 uA through the W/L 500 array at 85 C, more than the power-down current allows. When PD
  falls the gate also rises about 9 mV above VIN for a few tens of nanoseconds.
* The wake-up takes up to about 15 us at the slow corner and 10 uA, against a design aim of 10 us,
  since the amplifier's light-load tail slews the pass gate slowly there.
* The start-up and wake-up figures come from the netlist with the bias block and the divider as
  schematics. On the drawn macro, extracted whole, both take longer, and the wake-up with a
  constant-current load of 2 mA overshoots by more than the 54 mV of the wake-up overshoot row at
  tt and at slow.
* The output noise from 10 Hz to 100 kHz is 54 to 63 uV rms at 200 uA with a noiseless reference,
  mostly the input pair's thermal noise at its light-load tail times 1/beta. Add your reference's
  noise times 1.5.
* With a 10 us VIN ramp at slow the output overshoots its final level by 12.1 mV, where it did not
  before the release shunt was built. Why the shunt shortens the start-up and adds this overshoot
  has not been traced.
* With a 1 ms VIN ramp at ss and -20 C the output reaches 1 V at VIN of 1.50 V (schematic), with
  VREF and VDD_DIG rising with VIN. With them up before VIN, the output reaches 1 V only near the
  bottom of the VIN range.
* Near dropout at -20 C the output rises by up to 24 mV before it falls (dropout curve above).
* ngspice's DC solver can fail on the divider's tree or land on the comparator latch's metastable
  point, which draws about 20 uA from VOUT. The sign-off benches take their operating point from a
  supply ramp (``optran 0 0 0 200n 150u 50u``), and you should do the same in your own
  simulations, or start the regulator with a supply ramp in a transient.
* The trim logic's final GDS passes the kit's DRC deck after the flow stretches the bare
  landings that the router leaves between stacked vias. The density rules were not run on it,
  since your top level's fill sets density.
* The macro's supply straps are narrow for a first cut. VIN and VSS run on 2 um lines and VOUT on
  a 6 um line, each joined to its blocks by single vias, and the wiring between the blocks is
  simulated only in the macro's own configuration.
* Before its first reset, trim_sar's cmp_clk and done are unknown. Hold rst_n low while VDD_DIG
  comes up.
* The 100 ns release figures come from the schematic (release study bench, commit b881065). The
  model leaves out load regulation, the amplifier's and comparator's offsets, start-up from 0 V,
  and the minimum load's 15.6 uA in its bleed.
