Loop design
===========

The regulator's loop has three gain stages and one Miller network. The error amplifier's input
pair (M1, M2) runs in weak inversion on diode loads (M3, M4), so its first stage has a gain near 1
and adds no low-frequency pole. The second stage mirrors M4 into M5 and M3 into M6 (through M7 and
M8), both times K = 2, and drives the gate of the pass array. Cm in series with R_Z runs from VOUT to
the gate, so the gate is the dominant node and the output pole is split away from it. The divider
gives beta = VREF/VOUT = 2/3.

The tail has three parts. A fixed 0.29 uA comes from the bias unit. A load-tracking part is 1/8 of
the sense unit's current, which is 1/50 of the pass current, so Gm and f_u rise with load. A
transient part comes from the pull-down detector, which is coupled to VOUT through 2 pF and adds ten
times its current to the tail while VOUT falls fast. At rest it adds ten times the detector's rest
current, which a replica stack sets from the bias current (26 nA at tt), so it follows the bias over
temperature.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Pass array
     - 50 units of 4u/0.4u, W/L 500
     - About 2.6 mA at 200 mV of VSD with the gate at 0.5 V (ss, 85 C, VIN 2.0 V)
   * - Sense unit
     - One pass unit, 1/50
     - Tail current that tracks the load
   * - K
     - 2
     - Sets Gm = K gm1 with a small input pair current
   * - Cm
     - 5 pF cap_cmim
     - About ten times the pass gate capacitance (0.35 pF)
   * - R_Z
     - 15 kOhm rppd
     - beta Gm R_Z stays near 1 at 2 mA, and R_Z Cg is about 5 ns
   * - Fixed tail
     - 1.2u/4u on NBIAS, 0.29 uA at tt
     - Keeps f_u below p2 at no external load at ff, 2.1 V and 85 C
   * - Detector rest current
     - 26 nA at tt, times 10 into the tail
     - Set by a replica of the detector and clamp fed 1/24 of the bias unit (0.5u/24u), so it
       follows the bias current instead of rising fivefold from 27 to 85 C
   * - Detector coupling
     - 2 pF cap_cmim
     - Undershoot at most 130 mV at every corner and crossing
   * - Output capacitor
     - 200 pF cap_cmim
     - Specification

Equations and figures
---------------------

``tools/loop_prediction.py`` evaluates the equations of the architecture with the sizes above, the
pass array's gm from an EKV interpolation (k' of 30 uA/V2, n of 1.3), a gate capacitance of 0.35 pF,
and a tail of 0.29 uA fixed, 0.23 uA of detector rest current and 1/400 of the pass current. The
fixed tail and the rest current are the ones that an operating point of the whole regulator gives
at tt, 3.3 V, 27 C (0.294 uA through xtail and 0.233 uA through xnb).

* f_u = beta K gm1 / (2 pi Cm), gm1 = I_tail / (2 n U_T)
* p2 = gm_p / (2 pi Cout (1 + Cg/Cm))
* z = 1 / (2 pi Cm (R_Z - 1/gm_p))
* p3 = 1 / (2 pi R_Z Cg)
* PM = 90 - atan(f_u/p2) - atan(f_u/p3) + atan(f_u/z)

The simulated figures come from ``signoff sim crossings/crossings.toml loopgain_idle loopgain_open
--corner tt,slow,fast --at iload=0,10u,200u,2m -j 3``, started on 2026-12-25 at 08:29, on the schematic
of the whole regulator with every block as transistors and the loop opened at VFB by a series
source. The table gives the tt figures of ``loopgain_open``, which leaves the comparator out. In
those runs the sign-off bench's operating point could leave the comparator's latch midway, loading
VOUT with about 22 uA, and at 10 uA it read 64.5 degrees at 325 kHz in that state. The sign-off
benches now take their operating point from a supply ramp, which resolves the latch.

.. list-table::
   :header-rows: 1

   * - Load
     - Tail (uA)
     - gm_p (mS)
     - p2 (kHz)
     - z (MHz)
     - p3 (MHz)
     - f_u predicted (kHz)
     - PM predicted (deg)
     - f_u simulated (kHz)
     - PM simulated (deg)
   * - 10 uA
     - 0.59
     - 0.53
     - 386
     - 2.43
     - 30.3
     - 378
     - 53.7
     - 301
     - 57.7
   * - 200 uA
     - 1.07
     - 1.90
     - 1379
     - 2.20
     - 30.3
     - 680
     - 79.7
     - 623
     - 78.6
   * - 2 mA
     - 5.57
     - 6.45
     - 4682
     - 2.14
     - 30.3
     - 3538
     - 105.0
     - 3718
     - 90.2

With the measured tail the equations place f_u 26% high at 10 uA, 9% high at 200 uA and 5% low at
2 mA. The earlier agreement at 10 uA rested on an assumed rest current of 0.1 uA, about half of the
one that the operating point gives. The simulated f_u per microampere of tail is about 500 kHz at
light load against the 640 kHz of the equation. A pair short of weak inversion or a first-stage
gain gm1/gm3 below 1 would each do that, and neither is traced yet, so take the equation's f_u as
an upper bound at light load. At 2 mA the equations overestimate the phase margin by 15 degrees, because the first stage's pole and
the sense mirror's pole come closer to f_u as the tail grows, and the equations leave both out.

Sensitivity
-----------

The table below predates the VIN slew feedforward and the benches' operating points from a supply
ramp, and it has not been run again since. The feedforward sits outside the loop and left the
margin at fast, 2.1 V, 85 C with no load within 0.5 degrees (VIN slew feedforward, below).

``make sensitivity`` (``tools/sensitivity.py``) copies the schematics, scales one size by 0.7 or 1.3,
and runs the loopgain bench at 10 uA and 2 mA and the loadstep bench at tt through
``studies/studies.toml``. Beside each simulated figure stands the one that ``tools/loop_prediction.py``
gives for the same change. The tail current is the fixed tail alone (xtail), the sense ratio scales
xst, the pass width scales every pass unit with the sense unit (so N stays 50), Cm scales the plate
area and R_Z the resistor's length. The undershoot column on the right is the class-A bound
dVg / (1 + 2 pi f_u T) with f_u at 10 uA and the gate travel from the EKV interpolation. It leaves
out the transient pull-down, so it lies 45 to 90% above the simulation. The table comes from the run
of 2026-12-25 on the schematic (all blocks as transistors, no mismatch).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Factor
     - PM 10 uA sim
     - PM 10 uA eq
     - PM 2 mA sim
     - PM 2 mA eq
     - Undershoot sim (mV)
     - Undershoot bound (mV)
   * - nominal
     - 1
     - 59.4
     - 53.7
     - 91.9
     - 105.0
     - 101.9
     - 162.2
   * - tail current
     - 0.7
     - 62.8
     - 57.0
     - 92.3
     - 105.2
     - 102.8
     - 180.8
   * - tail current
     - 1.3
     - 54.9
     - 51.0
     - 91.5
     - 104.9
     - 100.9
     - 147.1
   * - sense ratio
     - 0.7
     - 57.7
     - 54.5
     - 97.1
     - 106.6
     - 103.2
     - 166.6
   * - sense ratio
     - 1.3
     - 58.7
     - 53.0
     - 85.1
     - 102.2
     - 100.4
     - 158.0
   * - pass width
     - 0.7
     - 62.8
     - 51.2
     - 90.2
     - 102.8
     - 107.7
     - 190.4
   * - pass width
     - 1.3
     - 60.3
     - 55.1
     - 92.6
     - 105.9
     - 98.5
     - 144.8
   * - input pair width
     - 0.7
     - 57.5
     - 53.7
     - 94.4
     - 105.0
     - 102.9
     - 162.2
   * - input pair width
     - 1.3
     - 56.7
     - 53.7
     - 90.4
     - 105.0
     - 101.4
     - 162.2
   * - Cm
     - 0.7
     - 50.0
     - 42.8
     - 76.9
     - 91.5
     - 99.1
     - 124.6
   * - Cm
     - 1.3
     - 67.8
     - 61.5
     - 101.5
     - 113.7
     - 103.4
     - 193.6
   * - R_Z
     - 0.7
     - 57.4
     - 50.9
     - 87.4
     - 97.2
     - 108.0
     - 162.2
   * - R_Z
     - 1.3
     - 59.2
     - 56.5
     - 81.9
     - 109.4
     - 97.3
     - 162.2

Cm is the strongest lever at both ends. At 10 uA it moves the phase margin by about 9 degrees for
30% in either direction, and the equations follow it with an offset of 6 to 7 degrees. At 2 mA it
moves the margin by 12 to 15 degrees. The fixed tail comes next at 10 uA, 3 to 5 degrees for 30%,
with the sign that the equations give. At 2 mA a sense ratio 30% higher costs 7 degrees, and R_Z
lowers the margin in both directions (87.4 and 81.9 degrees), which the equations do not show
because they leave out the first stage's pole and the sense mirror's pole. The pass width and the
input pair width move the margin by at most 3.4 degrees, with no consistent sign, which is within
the scatter between the operating points that the solver reached in those runs, before the
benches took their operating point from a supply ramp. Changes under about
2 degrees in this table are therefore not significant. The undershoot hardly moves with any of
these sizes (97 to 108 mV), because the pull-down, not the linear loop, carries the load step.

The sizes stay as they are. Cm of 5 pF keeps 50 degrees at 10 uA even at -30%, and a larger Cm
would cost f_u, and with it PSR at 2 mA, in proportion.

VIN slew feedforward
--------------------

When VIN moves, the pass gate must move with it, or the pass current changes with the gate-source
voltage. The gate's capacitance to VIN moves with VIN by itself, but Cm and the pass array's
gate-drain capacitance, about 5.3 pF to VOUT, must be charged through the second stage. A 1.2 V edge
in 1 us needs 6 to 8 uA there, and at 10 uA the class-A second stage has 2.8 uA at most, so before
the feedforward a VIN rise lifted VOUT by 627 to 707 mV.

The feedforward measures VIN's slew S on a 1 pF capacitor Cff from FFG to VSS. FFG sits one
gate-source voltage below VIN between XFD, a diode from VIN, and XFC, whose gate VB sits two
gate-source voltages below VIN. When VIN rises, XFD carries Cff S and XFP copies six times it into
PSRC, the source of the cascode M5C. When VIN falls, XFC carries Cff S and XFN and XFQ copy six
times it out of NSRC, the source of M6C. Six times Cff is 6 pF, a little above the 5.3 pF that the
gate needs, and both track the cmim capacitance. At rest XFD and XFC carry the same current, set
to the stack's 50 nA by the translinear loop of XFS1, XFS2, XFD and XFC, so the push of XFP and the
pull of XFQ cancel exactly, and only the mirrors' mismatch reaches the gate. The feedforward sits
outside the loop: FFG follows VIN alone, so the loop gain is unchanged, and at frequencies where
FFG follows VIN it moves the gate with VIN, which raises PSR at 2 mA by 17 to 20 dB at 10 kHz and by
9 dB at 100 kHz. Above 2 gm/Cff, about 470 kHz at 50 nA, FFG no longer follows, and PSR at 1 MHz
gains only about 1 dB.

Load release and line transients
--------------------------------

When the load falls from 2 mA, the pass device keeps its current until the gate has risen by up
to 0.6 V, and the load-tracking tail shrinks with the pass current, so the second stage lifts the
last part of the gate on a light-load current. The release boost and shunt in ldo_ea carry that
part. A rise of VOUT lifts the pull-down detector's source, and XCLAMP's current grows with it.
XRM, eight copies of XCLAMP, compares that current with XRTH, twelve copies of the replica's
XDPA. At rest XRTH wins, RTHR sits within about 50 to 75 mV of VIN, and XRD, XRP, XSP and the
shunt carry nothing. Above the threshold the excess flows in XRD, and two mirrors copy it.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - XRM
     - 8u/4u NMOS, gate on DSRC
     - Eight copies of XCLAMP, so the threshold is passed a few n U_T after the detector's
       source starts to rise
   * - XRTH
     - 12u/4u PMOS, gate on DREF
     - Threshold, twelve copies of XDPA, so it follows the bias current like the detector
   * - XRD
     - 1u/1u PMOS diode on RTHR
     - Takes the excess above the threshold
   * - XRP
     - 10u/1u PMOS into PDRN
     - Ten times the excess joins the tail through XNA and XNB. The pair sends it to M4 while
       VOUT is above its set point, so M5 lifts the gate, and to M3 during a start-up
   * - XSP, XSN
     - 10u/1u PMOS into a 2u/0.5u NMOS diode
     - Ten times the excess drives the shunt's gate
   * - XSH
     - 200u/0.5u NMOS, ten fingers, VOUT to VSS
     - Shunt of 100 times XSN, 1000 times the excess, drains the pass current that the gate
       has not yet cut
   * - XSOFF
     - 1u/4u NMOS on NBIAS, 0.25 uA
     - Holds SDRN at VSS at rest, and is a second threshold for the shunt

The table below compares the circuit before and after the change. Every figure comes from the
schematic of the whole regulator (every block as transistors) at the commit of this branch that
added the boost and shunt, simulated on 2026-12-25. The overshoot row is the loadstep bench
(``signoff sim studies/studies.toml loadstep --schematic``). The other rows come from the release
study bench (``benches/release.spice`` in ``studies/studies.toml``), which steps the load from
10 uA to 2 mA and releases it with an edge of ``tedge`` to ``ilow``, and prints the overshoot
over the level just before the release and the time from the release until VOUT stays within 1%
of its final level.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
     - ss, 2.1 V, 85 C before
     - ss, 2.1 V, 85 C after
   * - Overshoot, 2 mA to 10 uA in 1 us, loadstep (mV)
     - 185.8
     - 61.9
     - 193.8
     - 68.3
     - 187.7
     - 65.7
     - 231.7
     - 84.9
   * - Overshoot, 2 mA to no load in 1 us (mV)
     - 197.7
     - 63.5
     - 205.6
     - 69.6
     - 200.5
     - 68.3
     - 244.7
     - 86.9
   * - Overshoot, 2 mA to 10 uA in 100 ns (mV)
     - 344.2
     - 179.1
     - 286.8
     - 188.6
     - 358.3
     - 179.4
     - 289.4
     - 209.2
   * - Overshoot, 2 mA to no load in 100 ns (mV)
     - 355.6
     - 179.9
     - 291.2
     - 189.4
     - 369.6
     - 179.9
     - 292.9
     - 210.1
   * - Settling to 1%, 2 mA to 10 uA in 1 us (us)
     - 4.02
     - 2.42
     - 4.59
     - 2.62
     - 3.67
     - 2.27
     - 5.25
     - 3.02
   * - Settling to 1%, 2 mA to no load in 1 us (us)
     - 5.27
     - 2.66
     - 6.16
     - 2.91
     - 4.67
     - 2.47
     - 7.22
     - 3.40
   * - Undershoot, 10 uA to 2 mA in 1 us, loadstep (mV)
     - 102.2
     - 106.1
     - 100.6
     - 104.3
     - 110.3
     - 114.6
     - 124.3
     - 128.9

The undershoot rises by about 4 mV because XRM's gate loads the detector's source beside the 2 pF
coupling capacitor (design notes, Error amplifier and pass device). With 100 ns edges the release
still overshoots by 179 to 210 mV, since the detector first has to rise before the threshold is
passed. The quiescent current at tt rises from 26.55 to 26.72 uA (iq bench, schematic).

The light-load phase margins did not fall: 45.76 degrees at no load and ff, 3.6 V, 85 C (45.55
before), 46.67 and 52.33 degrees at no load and 10 uA at ff, 2.1 V, 85 C (46.54 and 52.20), and
49.17 and 56.01 degrees at ss, 2.1 V, 85 C (49.14 and 55.98), from the loopgain bench of
``signoff/ldo.toml`` on the schematic. At ff, 3.6 V, 85 C and 10 uA the bench found no operating
point with the change, so that margin is not measured. The line transient after the change
reads 70.4, 79.2 and 78.7 mV at 10 uA and 42.9, 143.8 and 32.9 mV at 2 mA (tt, slow, fast,
linestep, schematic), and the 143.8 mV at slow and 2 mA against 111.6 mV before is an open
item of the design notes (Error amplifier and pass device).

The figures that follow predate the release boost and shunt. The line transient has a project
row, line_transient, on the extracted core. ``make transients`` runs the loadstep bench and the
linestep bench (``benches/linestep.spice``, VIN from 3.6 to 2.4 V and
back with 1 us edges) through ``studies/studies.toml``. The figures below come from the run of
2026-12-25 on the schematic of this release. The largest excursion is the largest swing either
way after either edge, which the row judges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release overshoot, 2 mA to 10 uA (mV)
     - Line dip at 10 uA (mV)
     - Line rise at 10 uA (mV)
     - Largest excursion at 10 uA (mV)
     - Line dip at 2 mA (mV)
     - Line rise at 2 mA (mV)
     - Largest excursion at 2 mA (mV)
   * - tt
     - 186
     - 31
     - 39
     - 82
     - 26
     - 30
     - 42
   * - slow
     - 194
     - 84
     - 30
     - 84
     - 24
     - 28
     - 112
   * - fast
     - 188
     - 29
     - 48
     - 87
     - 29
     - 33
     - 33

At slow and 85 C the release overshoot is 232 mV. After a release the output decays at the 30 uA
that the load and the divider draw, about 6 us for the first 100 mV.

Before the slew feedforward the same bench gave a rise at 10 uA of 627 to 707 mV and a dip of 270
to 324 mV. The detector's gate on NCASC had kept the rise at 69 mV, because a fast VIN rise made
NCASC jump and the detector put a burst of tail current into the amplifier, but that gate cost the
light-load phase margin at 85 C. At 2 mA the largest excursion follows the falling edge, when the
bias block's start-up capacitor holds PGATE and the bias current collapses for about 2 us, so PCASC
cuts M5C off (design notes, Bias). On the extracted core the CI run of 2026-12-25 on commit
dd39220 gives 98 to 125 mV at 10 uA and 35 to 112 mV at 2 mA.
