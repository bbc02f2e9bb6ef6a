Bias and output capacitor layout
================================

The bias block and the output capacitor are drawn like the core, by two klayout.db scripts that
place the kit's PCells from the SG13_dev library one at a time and wire them with straight lines.
``layout/ldo_bias.py`` writes ``build/layout/ldo_bias.gds`` and ``layout/ldo_cout.py`` writes
``build/layout/ldo_cout.gds``. You draw both with ``make layout``, measure the project's own rules
with ``make rules``, and sign each block off with ``signoff run signoff/ldo_bias.toml`` and
``signoff run signoff/ldo_cout.toml``.

Bias block
----------

The bias block sits in two rows, PMOS above and NMOS below, with a channel of Metal3 tracks above,
between and below them. Every source, gate and drain rises on Metal2 to its net's track, and a net
with tracks in more than one channel joins them with a Metal4 column beside its pins. Nets whose
tracks do not overlap along the row share one track. In the middle channel the NMOS sources take
the lower tracks and the PMOS sources the upper ones, so that no riser from one row crosses a
riser from the other. The rppd resistors and the four cap_cmim capacitors lie below the lower
channel and rise to it on Metal4.

Most PMOS devices share one well on VIN. The latch cascodes xlatchcasc and xlatchbcasc, the
power-down inverter's xpdinvp and the VDD_DIG detector's xnodigp each have a well of their own on
their body net (LATCHU, LATCHBU, VDD_DIG and VREF). Every well and the NMOS row have a tie strip
along their source side, which keeps every device within the 20 um of LU.a and LU.b.

.. list-table:: Matching in the bias block
   :header-rows: 1
   :widths: 20 45 35

   * - Group
     - Drawn as
     - Effect on matching
   * - MP1 to MP5
     - Each 8u/4u unit as two 4u/4u halves, in the order 4a 5 1 3 2 4a 4b 2 3 1 5 4b between two
       dummies, in one row
     - Every mirror has its centroid at the middle of the row, so a linear gradient along the
       row cancels in each current ratio to MP2
   * - MN1 and MN2
     - The eight 10u/2u units of MN2, four on each side of MN1, between two dummies
     - MN1 sits at the centroid of MN2, so a linear gradient leaves K at 8
   * - RS
     - Six rppd segments of 40.5 um in the middle of the resistor array, with a dummy segment of
       the same length on each side
     - Every segment of RS has the same neighbours, and none sits at the edge of the array
   * - MND and MNS
     - xmnsa, xmnd and xmnsb side by side
     - The reference diode sits between the two halves of the PCASC sink
   * - NCASC and PCASC strings
     - xr3 and xrn at the left of the array, xrp and xrq at the right, in segments of 34 to
       39.2 um, with a dummy segment at each end of the array
     - The strings set cascode voltages and need no matching, but they shield RS from the edges

LVS merges each pair of halves and each string of segments back into the schematic's device, so
``circuits/ldo_bias.spice`` is unchanged. The extracted netlist keeps the halves as two 4 um
devices and adds the resistance of the rppd heads between segments. Together they put the NBIAS
current about 0.6 % below the schematic's at every corner.

.. list-table:: Ports of ldo_bias, in the schematic's order
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Label
   * - VIN, VSS, NBIAS, NCASC, PCASC, PD, VDD_DIG, VREF, HOLD
     - On the net's Metal3 track in the channel below the NMOS row

Output capacitor
----------------

``ldo_cout`` holds the four 183 um cap_cmim plates of the regulator, 200 pF at 1.5 fF/um2, between
VOUT and VSS. The layout draws them as one array of six by six units of 61 um, nine units to each
plate of the schematic. The kit's deck allows at most 5625 um2 of MIM in one device (MIM.g), and a
183 um plate has 33489 um2, so the plates cannot be drawn whole. LVS adds the units' areas back
into the four plates. The units have three times the plates' edge, which adds about 0.2 pF of
fringe capacitance.

The bottom plates are one Metal5 sheet, which continues below the array as the VSS strap over a
substrate tie. The top plates are joined by a grid of 10 um TopMetal1 straps along every row and
column of units, which continues above the array as the VOUT strap. Matching does not matter for
this capacitor. Its value follows the kit's MIM corner, 0.9 times typical at the fast corner and
1.1 times at the slow corner.

.. list-table:: Ports of ldo_cout
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Label
   * - VOUT
     - On the TopMetal1 strap above the array
   * - VSS
     - On the Metal5 strap below the array

What the extraction cannot show
-------------------------------

The extracted netlist gives every device its drawn size and every net its wiring capacitance.
It carries no process gradient, no mismatch and no layout-dependent effect such as well proximity
or the edge of a row, and the sign-off runs here simulate no mismatch. No figure in this project
therefore shows what the common centroid, the interdigitation or the dummies buy. An extracted
device behaves the same wherever it is placed, and a mirror drawn in any order would read the same
current. The matching above rests on the arrangement alone.

Sizes and results
-----------------

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 20 30 25 25

   * - Block
     - Size
     - DRC
     - LVS
   * - ldo_bias
     - 161.1 by 89.4 um, 14401 um2
     - no violation
     - 59 devices and 9 ports match
   * - ldo_cout
     - 382.2 by 393.0 um, 150205 um2
     - no violation
     - 4 devices and 2 ports match

Each block has one row at every corner. The NBIAS current is copied into a 2u/4u sink unit, the
error amplifier's, whose drain follows NBIAS. The band is the schematic's range over the three
corners on the same bench, 0.388 to 0.668 uA, widened by 5 %. It rises with temperature, since the
core current is n UT ln(8) / RS. The capacitance row holds the output capacitor to 180 pF, which is
200 pF less the kit's MIM spread at the fast corner.

.. list-table:: Rows on the extracted layout (``signoff run``), with the schematic on the same bench (``signoff sim --schematic``)
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Row
     - Limit
     - Netlist
     - tt
     - slow
     - fast
   * - NBIAS current (uA)
     - 0.37 to 0.70
     - extracted
     - 0.5015
     - 0.3853
     - 0.6641
   * -
     -
     - schematic
     - 0.5047
     - 0.3876
     - 0.6684
   * - Capacitance VOUT to VSS (pF)
     - at least 180
     - extracted
     - 201.76
     - 221.82
     - 181.71
   * -
     -
     - schematic
     - 201.05
     - 221.11
     - 181.00
