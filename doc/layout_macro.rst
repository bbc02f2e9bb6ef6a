Macro layout
============

The macro ``ldo`` is drawn by ``layout/ldo.py``, a klayout.db script that reads the GDS of the
five drawn blocks, places them, and joins their ports on the two top metals. It writes
``build/layout/ldo.gds`` with the top cell ``ldo`` and the LEF abstract ``build/layout/ldo.lef``
beside it. You build both with ``make layout macro``, or with ``make``, which builds every view.
The macro measures 382.6 by 793.4 um.

Floor plan
----------

The 200 pF output capacitor ``ldo_cout`` fills the bottom, 382.2 by 393.0 um. Above it lies
channel A, 40 um high, and then a row with the core ``ldo_core`` on the left and the comparator
``ldo_comparator`` on its right. Channel B, 52 um high, separates that row from the top row,
which holds the bias block ``ldo_bias`` on the left and the divider ``ldo_divider`` on the right.
The bias block sits over the core, so the bias nets run straight down, and the divider sits over
the comparator and the gap beside the core.

Wiring
------

Every connection leaves a block through a via stack from its port up to TopMetal2. The script
searches the port's own shapes, and the upper shapes that the block's vias already join to them,
for the spot nearest a point given in its tables where every pad clears the block's other metal
and vias. It fails when a port has no such spot. From each stack a TopMetal2 riser, 2 um wide,
runs vertically to the net's track in a channel, a TopMetal1 line 2 um wide that runs
horizontally and joins the risers with TopVia2. Channel A carries VOUT, 6 um wide, and VSS.
Channel B carries one track for each of VSS, VIN, NBIAS, NCASC, PCASC, HOLD, VREF, VFB, VDD_DIG,
CMP, CLK and VTRIM. A riser at x = 200 um joins the two VSS tracks through the core's VSS port, and
the divider's VOUT riser comes down through the gap between the core and the comparator. The
leaves use no TopMetal2, so risers may cross them. Before writing, the script checks that no two
nets come closer than their metal's spacing and that no TopMetal1 track comes near a block's own
TopMetal1, and fails otherwise.

The benches of ``signoff/ldo.toml`` simulate the core from its extraction and the other blocks
from their schematics, with estimated loads for the wiring between the blocks in
``circuits/ldo.spice``. The macro's configuration ``signoff/ldo_macro.toml`` extracts the whole
macro, wiring included, checks it against ``circuits/ldo_macro.spice``, the same blocks without the
estimated loads, and runs the function bench on it at tt, slow and fast.

Ports
-----

Every port is labelled on the metal of its pin, in the schematic's order. The LEF gives each pin
the same rectangle, 2 by 2 um, and an obstruction over the whole macro on every metal.

.. list-table::
   :header-rows: 1
   :widths: 18 14 18 50

   * - Port
     - Direction
     - Layer
     - Place (x, y in um)
   * - VIN
     - inout
     - TopMetal1
     - 1.0, 611.3, left edge
   * - VSS
     - inout
     - TopMetal1
     - 1.0, 607.3, left edge
   * - VOUT
     - output
     - TopMetal1
     - 1.0, 401.0, left edge
   * - VREF
     - input
     - TopMetal1
     - 1.0, 631.3, left edge
   * - VDD_DIG
     - input
     - TopMetal1
     - 381.6, 639.3, right edge
   * - TRIM0 to TRIM4
     - input
     - TopMetal2
     - 211.1 to 235.1 in steps of 6, 792.4, top edge
   * - TRIM_HALF
     - input
     - TopMetal2
     - 205.1, 792.4, top edge
   * - CLK
     - input
     - TopMetal1
     - 381.6, 647.3, right edge
   * - VTRIM
     - input
     - TopMetal1
     - 381.6, 651.3, right edge
   * - CMP
     - output
     - TopMetal1
     - 381.6, 643.3, right edge
   * - PD
     - input
     - TopMetal2
     - 122.1, 792.4, top edge

The supply pins and straps are narrow for a first cut. VIN and VSS run on 2 um lines and VOUT on
a 6 um line, each joined to its blocks by single vias.

Matching
--------

Each block carries the matching that its figures need, and the block's own guide says how:
the comparator's input pair, latch, integration capacitors and filters (``doc/layout_comparator.rst``),
the divider's unit array and tap rows (``doc/layout_divider.rst``), and the bias block's mirrors and
RS (``doc/layout_bias.rst``). The macro adds no matched device. Extraction carries capacitance and
no process gradient, so no simulation here shows what a gradient across the macro would do to
the comparator's offset, the divider's tap ratio or the bias current. What the layout does for
matching is read from each script against its schematic.
