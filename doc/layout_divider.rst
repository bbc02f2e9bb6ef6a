Divider layout
==============

The feedback divider is drawn by ``layout/ldo_divider.py``, a klayout.db script that places the
kit's PCells from the SG13_dev library one at a time and wires them with straight lines. It
writes ``build/layout/ldo_divider.gds`` with the top cell ``ldo_divider``. You draw it with
``make layout`` and check the project's own rules on it with ``make rules``. The block measures
197.5 by 138.1 um (27,279 um2).

Floor plan
----------

The rppd string lies at the top as one array of 780 equal units of 2.5u/2u in 12 rows of 65. A
channel of Metal3 tracks, one for each of the 64 taps and one for VOUT, runs below the array.
Below the channel the six levels of the PMOS tap tree sit in six rows in one NWell on VOUT, level
0 first, each level's switch placed midway between the two it selects from. The six level
shifters and the VDD_DIG detector lie below the tree, their PMOS in one row above a channel and
their NMOS in one row below it. The 5 um cap_cmim on VFB sits right of them.

Every unit of the string is the generator's unit. A step of the two outer sections is one unit,
so those sections are units in series, 250 from VSS to STR1000 and 120 from STR1065 to VOUT. A
tap step is four units in parallel, and the double step from STR1063 to STR1065 is two units in
parallel. LVS merges the series units of each outer section into one resistor and the parallel
units of each step into one device, which matches the schematic's one resistor per step.

.. list-table:: Rows of the array, bottom to top
   :header-rows: 1
   :widths: 20 80

   * - Rows
     - Contents
   * - Bottom row
     - dummies
   * - S0, S1
     - the double step at the right end of S1, then 120 units in series to VOUT at S0's
       column 58, and four dummies
   * - T0 to T3
     - one unit of every tap step in each row, from STR1000 at the left in T0 and T2 and at the
       right in T1 and T3
   * - U0 to U3
     - 250 units in series from STR1000 at U0's left end to VSS in U3, and two dummies
   * - Top row
     - dummies

The left and right columns of the array are dummies too. Every dummy has both heads on a Metal1
ring that is tied to VSS, so that LVS drops it as a shorted device.

Each tap node rises on two Metal2 lines. One leaves the unmirrored rows T0 and T2 at the node's
own column boundary and continues through the channel down to the node's level-0 switch, and the
other leaves the mirrored rows T1 and T3 at the mirrored boundary. Both land on the node's track
in the channel. The tree's gate tracks run on Metal3 below each level, and each shifter's two
outputs reach their level's tracks on Metal4 columns at the left edge of the tree.

Ports
-----

Every port is labelled on metal in the top cell, in the schematic's order.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Where
   * - VOUT
     - Metal3
     - the VOUT track at the bottom of the tap channel
   * - VSS
     - Metal1
     - the substrate tie line below the NMOS row, which also reaches the array's ring
   * - VFB
     - Metal3
     - the output segment of the tree's last level
   * - VDD_DIG
     - Metal3
     - its track in the shifters' channel, at the left end
   * - TRIM0 to TRIM4, TRIM_HALF
     - Metal3
     - their tracks in the shifters' channel, at the left end

Matching
--------

The tap ratio rests on the tap steps being equal to one another and to a quarter of the outer
sections' unit. The layout serves this in three ways:

* Every resistor in the string is the same 2.5u/2u unit in the same orientation, so the heads,
  the contact resistance and the width bias are common to every step and cancel in the ratio.
* Each tap step has one unit in each of the four tap rows. The rows T1 and T3 run the steps in
  the opposite direction to T0 and T2, so the four units of every step share the same centroid
  in both directions. A linear gradient across the array therefore moves every tap step by the
  same amount and leaves their ratios alone.
* The tap rows sit in the middle of the array, with the outer sections' rows above and below
  them and dummies at both ends of every row and in a row at the top and bottom. No tap unit
  lies at the edge of the array, where etch and implant differ.

Each interior tap unit carries two of the Metal2 risers, one over its left and one over its right
edge. The units at the row ends carry three, since the risers of the end boundaries stand over
them.

The units of the outer sections are not interleaved with the taps. A gradient between the two
outer sections shifts the untrimmed ratio, which the trim corrects, but not the step size.

Checks and results
------------------

``signoff run signoff/ldo_divider.toml`` runs the kit's KLayout deck, LVS through Magic and
netgen, a capacitance-only extraction and the tap-ratio row at the tt, slow and fast corners.
The row holds the ratio VFB/VOUT at code 10000 with TRIM_HALF low within 0.66 to 0.6733, two
thirds within 1%. The trim spans 3% either side of two thirds, so a default within 1% leaves at
least 2% of trim on each side for the rest of the loop's error.

.. list-table:: Sign-off of the drawn divider
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS
     - match
   * - ``make rules`` (LU.b reach, wide-line spacing)
     - no violation
   * - divider_default_ratio at tt, slow and fast
     - 0.66667 at every corner, extracted layout

The bench deck ``benches/divider_ratio.spice`` places the divider alone with VOUT at 1.8 V from a
source, VDD_DIG at the corner's level and the code bits through 1 kOhm. It takes every operating
point from a supply ramp, because the level shifters are latches, and prints the ratio at codes
0, 16 and 31 with TRIM_HALF low. The table gives the extracted layout from ``signoff sim
signoff/ldo_divider.toml divider_ratio --corner tt,slow,fast`` and the schematic from the same
command with ``--schematic``. Both read the same at all three corners.

.. list-table:: Tap ratio VFB/VOUT with TRIM_HALF low
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Code
     - Tap
     - Extracted layout
     - Schematic
     - Tap in 1545 steps
   * - 0
     - STR1062
     - 0.68738
     - 0.68741
     - 0.687379
   * - 16
     - STR1030
     - 0.66667
     - 0.66664
     - 0.666667
   * - 31
     - STR1000
     - 0.64725
     - 0.64716
     - 0.647249

Code 10000 with TRIM_HALF low selects STR1030, which is exactly two thirds of the string, and
TRIM_HALF high selects STR1031 above it. The extracted layout reads the tap's share of the
string to five places. The schematic writes each tap step as one rppd of 10u/2u, and the kit's
model widens every rppd by 6 nm, so its tap steps are slightly more resistive than four 2.5u
units in parallel. It therefore reads 0.005% high at code 0 and 0.014% low at code 31.

What no simulation here shows
-----------------------------

The extraction gives every unit the kit's resistance at the corner. It carries no process
gradient, no stress from the metal over the array and no mismatch, so the runs above show that
the string is wired as the schematic and that each code selects the right tap, but not what the
common-centroid order of the tap rows buys. Only a measured gradient or the kit's mismatch data
applied unit by unit would show that.

The extraction is capacitance only, so the Metal1 straps that carry the string current are not
in the ratio. Each strap is a few squares of Metal1 against about 236 Ohm for a unit. The tracks
and the tree carry no current at rest, since VFB drives only a gate.
