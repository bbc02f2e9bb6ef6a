Trim comparator layout
======================

``layout/ldo_comparator.py`` draws ``ldo_comparator`` (``circuits/ldo_comparator.spice``) from
the kit's PCells, placed one at a time in five kinds of row, and writes
``build/layout/ldo_comparator.gds`` (``make layout``). The block is about 92 by 170 um. It passes
the kit's DRC and LVS, and ``signoff/ldo_comparator.toml`` judges its decision for a 1 mV input on
the extracted netlist at tt, slow and fast.

Rows and matching
-----------------

The rows run from the bottom up, each mirror-symmetric about one vertical axis, the axis of the
input pair. The p side (VOUT's input, ``drain_p``, ``out_m``, ``set_in``, ``held_n``) lies left of
it and the n side (VTRIM's) right of it.

- **Filter capacitors.** XFCP and XFCN, 420 um by 5 um each, are three rows of one 8-finger unit a
  side, XFCP left and XFCN right, so that both filters have the same shape and tie.
- **Input pair.** XIP and XIN are four units of two 12 um fingers each, in the common-centroid
  order ABBAABBA, with a dummy of the same size at each end. No unit is mirrored, so every
  finger of XIP has a finger of XIN drawn the same way round.
- **Latch NMOS row.** The integration capacitors XCP and XCN, then the latch NMOS XNP and XNN, and
  the tail on the axis, drawn as two mirrored halves of 0.5 um each so that each latch device
  sees the same tail. The power-up capacitors of the hold latch stand at the row's ends.
- **PMOS row.** The filter resistors XFRP and XFRN at the ends, each in a well of its own (VOUT's
  and VTRIM's), then the NOR pull-ups, the output inverters, the latch PMOS and the reset devices,
  every one the mirror image of its partner. The clock shifter and the output driver (in its own
  VDD_DIG well) follow on the right, outside the symmetric part.
- **NMOS logic row.** The NOR pull-downs and the inverters' NMOS, mirrored, then the clock's NMOS.

Each row has a channel of Metal3 tracks below and above it, risers on Metal2, and Metal4 columns
that join a net's tracks. The routing keeps the two halves electrically mirrored:

- A mirrored pair whose pins stay on their own sides shares one track, split at the axis, and
  gets columns at mirrored places.
- A pair whose pins cross the axis (the pair's gates and drains, the cross-coupled latch outputs,
  the hold latch) gets two tracks of equal span between VSS shields. Each riser runs on to the
  farther of the pair's two tracks, so that the risers of both nets are mirror images.
- The tail has its column on the axis. The reset clock, VSS and VOUT get one column on each side,
  and their tracks span the same length on both sides.

The first cut routed the same rows with one track a net, in order of appearance. On the extracted
netlist it read a systematic offset of -3.85 mV at tt, with no mismatch. Most of it came from
2.8 fF more coupling between ``drain_p`` and ``out_m`` (3.8 fF) than between ``drain_n`` and
``out_p`` (1.0 fF): deleting those two capacitors from the extracted netlist moved the offset to
+0.82 mV, about 1.7 mV for each fF of difference.
The mirrored routing reads 0.17 mV at tt, 0.17 mV at slow and 0.16 mV at fast (the offset bench
on the extracted comparator, with no mismatch). The schematic reads below 0.1 mV.

What no simulation here can show
--------------------------------

The extracted netlist carries the drawn sizes and the wiring's capacitance, and nothing about
where a device lies. The kit's mismatch model draws each device's deviation at random and
independently of its neighbours, and no process gradient across the die enters any bench. So:

- The offset bench's sigma depends on the devices' areas alone. A pair drawn side by side would
  read the same sigma as the common-centroid pair; the benefit of ABBAABBA against linear
  gradients of oxide thickness, doping or stress, and against the heat of a neighbouring block,
  is not in any figure here.
- The same holds for the mirrored latch, reset devices, integration capacitors and filters: the
  benches see that their wiring is symmetric, which the systematic offset above shows, but not
  that the devices would drift alike.
- The extraction gives no stress parameters (no diffusion lengths to the devices' ends) and no
  well proximity, so the dummies at the pair's ends, and the equal distance of each half to its
  well edge and tie, change nothing in simulation.

Those choices rest on practice, not on a figure of this project.
