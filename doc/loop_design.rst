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
   * - Minimum pass current
     - xrmin, rppd 0.5u/233u from VOUT to VSS, about 115 kOhm
     - 15.6 uA at tt lifts p2 at no external load, flat over temperature (Minimum pass current,
       below)
   * - Output capacitor
     - 200 pF cap_cmim
     - Specification

Equations and figures
---------------------

``tools/loop_prediction.py`` evaluates the equations of the architecture with the sizes above, the
pass array's gm from an EKV interpolation (k' of 30 uA/V2, n of 1.3), a gate capacitance of 0.35 pF,
and a tail of 0.29 uA fixed, 0.23 uA of detector rest current and 1/400 of the pass current. The
pass current is the load plus 20 uA of divider and comparator and the 15.6 uA of the minimum load.
The fixed tail and the rest current are the ones that an operating point of the whole regulator
gives at tt, 3.3 V, 27 C (0.294 uA through xtail and 0.233 uA through xnb).

* f_u = beta K gm1 / (2 pi Cm), gm1 = I_tail / (2 n U_T)
* p2 = gm_p / (2 pi Cout (1 + Cg/Cm))
* z = 1 / (2 pi Cm (R_Z - 1/gm_p))
* p3 = 1 / (2 pi R_Z Cg)
* PM = 90 - atan(f_u/p2) - atan(f_u/p3) + atan(f_u/z)

The simulated figures are the tt figures of the loopgain bench in the CI run of 2026-12-26 on
commit 27a2276, on the whole regulator with the core extracted from its layout and the loop gain
read from two injections at VFB.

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
     - 0.63
     - 0.71
     - 515
     - 2.34
     - 30.3
     - 403
     - 61.0
     - 338
     - 60.7
   * - 200 uA
     - 1.11
     - 1.98
     - 1435
     - 2.20
     - 30.3
     - 704
     - 80.3
     - 646
     - 75.4
   * - 2 mA
     - 5.61
     - 6.48
     - 4701
     - 2.14
     - 30.3
     - 3563
     - 105.1
     - 3883
     - 78.7

With the measured tail the equations place f_u 19% high at 10 uA, 9% high at 200 uA and 8% low at
2 mA. The simulated f_u per microampere of tail is lower than the equation's at light load. A pair
short of weak inversion or a first-stage gain gm1/gm3 below 1 would each do that, and neither is
traced yet, so take the equation's f_u as an upper bound at light load. At 2 mA the equations
overestimate the phase margin by 26 degrees, because the first stage's pole and the sense
mirror's pole come closer to f_u as the tail grows, and the equations leave both out.

Since the loop-gain benches read the loop gain from two injections at VFB, a series voltage source
and a shunt current source combined by Tian's method, they also print the gain margin. A series
source alone reads the gate's capacitance against the divider's tap impedance as loop gain. At
10 uA its phase leaves the true one by 7 degrees at 1 MHz, and above 100 MHz it flattens near
-4 dB with its phase past -340 degrees, while the true loop gain falls through -180 degrees at 3.6 MHz. The tables compare the decks of commit 24cb4ab, run from a scratch
configuration, with the new ones on the extracted core, from ``signoff sim signoff/ldo.toml
loopgain --corner tt,slow,fast --at iload=0,10u,200u,2m`` and the same command for
``signoff/ldo_core.toml core_loopgain``. At tt the two agree within 0.4 degrees at 10 uA, but at
2 mA the new margin is 9.4 degrees lower (80.8 against 90.2), since f_u has moved out to 3.9 MHz
where the single source is already wrong. A probe at the divider's top, where VOUT drives the
string's high impedance, reads 80.78 degrees at f_u 3.885 MHz and a gain margin of 11.64 dB at
12.6 MHz at tt and 2 mA, from one source and from both alike, so the new figure is the true one.
Take the simulated 2 mA margins of the table above, which came from a single source, as about
9 degrees high. The worst phase margin on the sign-off rows is now 49.9 degrees (fast, 10 uA), and
45.37 degrees at fast, 2.1 V, 85 C with no load against 45.61 before. The gain margin is least at
2 mA, 11.4 to 12.8 dB, where the phase crosses -180 degrees at 11.7 to 13.0 MHz. Every crossing lies
far below the sweep's end at 1 GHz.

.. list-table:: Loop gain of the regulator (loopgain, extracted core)
   :header-rows: 1

   * - Corner
     - Load
     - PM, one source (deg)
     - PM, two injections (deg)
     - Gain margin (dB)
     - Read at (MHz)
   * - tt
     - 0
     - 50.09
     - 49.81
     - 37.1
     - 3.19
   * - tt
     - 10 uA
     - 56.08
     - 55.71
     - 35.3
     - 3.61
   * - tt
     - 200 uA
     - 76.85
     - 75.84
     - 25.1
     - 6.21
   * - tt
     - 2 mA
     - 90.17
     - 80.77
     - 11.6
     - 12.6
   * - slow
     - 0
     - 55.41
     - 55.07
     - 37.9
     - 2.93
   * - slow
     - 10 uA
     - 61.39
     - 60.95
     - 35.8
     - 3.30
   * - slow
     - 200 uA
     - 79.74
     - 78.54
     - 24.8
     - 5.76
   * - slow
     - 2 mA
     - 97.97
     - 87.73
     - 12.8
     - 11.8
   * - fast
     - 0
     - 44.60
     - 44.36
     - 35.1
     - 3.12
   * - fast
     - 10 uA
     - 50.20
     - 49.88
     - 34.1
     - 3.61
   * - fast
     - 200 uA
     - 72.88
     - 71.97
     - 25.1
     - 6.30
   * - fast
     - 2 mA
     - 88.92
     - 82.42
     - 12.5
     - 13.0

.. list-table:: Loop gain of the core alone (core_loopgain, extracted core)
   :header-rows: 1

   * - Corner
     - Load
     - PM, one source (deg)
     - PM, two injections (deg)
     - Gain margin (dB)
     - Read at (MHz)
   * - tt
     - 0
     - 51.02
     - 50.72
     - 36.2
     - 3.07
   * - tt
     - 10 uA
     - 57.03
     - 56.65
     - 34.7
     - 3.51
   * - tt
     - 200 uA
     - 77.65
     - 76.61
     - 24.7
     - 6.14
   * - tt
     - 2 mA
     - 89.85
     - 80.17
     - 11.4
     - 12.6
   * - slow
     - 0
     - 56.30
     - 55.95
     - 37.2
     - 2.84
   * - slow
     - 10 uA
     - 62.28
     - 61.83
     - 35.3
     - 3.22
   * - slow
     - 200 uA
     - 80.45
     - 79.23
     - 24.5
     - 5.71
   * - slow
     - 2 mA
     - 98.06
     - 87.44
     - 12.6
     - 11.7
   * - fast
     - 0
     - 45.50
     - 45.24
     - 34.0
     - 2.95
   * - fast
     - 10 uA
     - 51.15
     - 50.82
     - 33.2
     - 3.47
   * - fast
     - 200 uA
     - 73.75
     - 72.81
     - 24.7
     - 6.22
   * - fast
     - 2 mA
     - 88.91
     - 82.15
     - 12.3
     - 12.9

Sensitivity
-----------

``make sensitivity`` (``tools/sensitivity.py``) copies the schematics, scales one size by 0.7 or 1.3,
and runs the loopgain bench at 10 uA and 2 mA and the loadstep bench at tt through
``studies/studies.toml``, four variants at a time. Beside each simulated figure stands the one that
``tools/loop_prediction.py`` gives for the same change. The tail current is the fixed tail alone
(xtail), the sense ratio scales xst, the pass width scales every pass unit with the sense unit (so
N stays 50), Cm scales the plate area and R_Z the resistor's length. The undershoot column on the
right is the class-A bound dVg / (1 + 2 pi f_u T) with f_u at 10 uA and the gate travel from the
EKV interpolation. It leaves out the transient pull-down, so it lies above the simulation.

The table comes from ``make sensitivity`` run on 2026-12-26 on commit 9066b2e, with the minimum
load, the release shunt and the two-injection probe, on the schematic of every block with no
mismatch. The equations count the minimum load's 15.6 uA in the pass current. One variant failed:
with the input pair 1.3 times wider the loadstep deck stopped with "timestep too small" at 9.15 us
of its supply ramp, at node VIN, and the table says so. The same variant ran clean on commit
2093672, before XHBL, and gave 62.0 and 78.7 degrees and 95.1 mV.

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
     - 62.4
     - 61.0
     - 82.9
     - 105.1
     - 95.5
     - 148.9
   * - tail current
     - 0.7
     - 64.6
     - 63.8
     - 83.5
     - 105.2
     - 96.5
     - 165.1
   * - tail current
     - 1.3
     - 60.5
     - 58.6
     - 82.4
     - 105.0
     - 94.5
     - 135.6
   * - sense ratio
     - 0.7
     - 63.2
     - 62.1
     - 90.5
     - 106.6
     - 97.1
     - 154.9
   * - sense ratio
     - 1.3
     - 61.6
     - 60.0
     - 74.9
     - 102.2
     - 93.9
     - 143.3
   * - pass width
     - 0.7
     - 60.8
     - 58.3
     - 82.1
     - 102.9
     - 101.6
     - 175.3
   * - pass width
     - 1.3
     - 63.4
     - 62.6
     - 83.0
     - 106.0
     - 92.0
     - 132.5
   * - input pair width
     - 0.7
     - 63.0
     - 61.0
     - 88.3
     - 105.1
     - 97.0
     - 148.9
   * - input pair width
     - 1.3
     - failed
     - 61.0
     - failed
     - 105.1
     - failed
     - 148.9
   * - Cm
     - 0.7
     - 52.7
     - 50.0
     - 68.6
     - 91.6
     - 93.0
     - 113.9
   * - Cm
     - 1.3
     - 69.0
     - 68.4
     - 92.3
     - 113.8
     - 97.0
     - 178.4
   * - R_Z
     - 0.7
     - 60.0
     - 58.0
     - 81.5
     - 97.3
     - 101.3
     - 148.9
   * - R_Z
     - 1.3
     - 64.8
     - 63.9
     - 70.5
     - 109.4
     - 91.2
     - 148.9

Cm is the strongest lever at both ends. At 10 uA it moves the phase margin by 7 to 10 degrees for
30% in either direction, and the equations now follow it within 3 degrees. At 2 mA it moves the
margin by 9 to 14 degrees. The fixed tail comes next at 10 uA, 2 degrees for 30%, with the sign
that the equations give. At 2 mA a sense ratio 30% higher costs 8 degrees and 30% lower gains 7.6,
and R_Z 30% longer costs 12 degrees, which the equations do not show because they leave out the
first stage's pole and the sense mirror's pole, and the two-injection probe reads them. The pass
width moves the margin at 10 uA by 1 to 1.6 degrees. The undershoot hardly moves with
any of these sizes (91 to 102 mV), because the pull-down, not the linear loop, carries the load
step.

The sizes stay as they are. Cm of 5 pF keeps 52.7 degrees at 10 uA even at -30%, and a larger Cm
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

Minimum pass current
--------------------

With no external load the pass array carries only what the divider and the comparator draw. Its
gm_p in weak inversion then puts p2 close to f_u, and the margin at the fast corner was 45.6
degrees on the schematic. xrmin, an rppd resistor of 0.5u/233u (about 115 kOhm) from VOUT to VSS
in ldo_pass, adds a fixed 15.6 uA to the pass current at tt. It raises gm_p, and with it p2, and
leaves the amplifier's Gm and Cm as they are, so the light-load slew that a wake-up relies on does
not fall. f_u rises a little instead, from 312 to 373 kHz at fast with no load, because p2 no
longer bends the gain below f_u and the load-tracking tail takes 1/400 of the added current.

A resistor on the regulated output draws a current that moves with rppd alone. The added supply
current at tt is 15.7 uA at -20 C, 15.6 uA at 27 C and 15.5 uA at 85 C. A copy of NBIAS would rise
with temperature as the bias current does, and the quiescent current with it. At the fast corner, with bcs
passives, the resistor takes 17.2 uA. The bias resistor is low there too and raises the tail, so
f_u and p2 move together. The resistor needs no bias, adds no node and no pole, and conducts before
the bias starts. It does not hand over, so at 2 mA it still takes about 0.8% of the load. A current
that turns off as the load rises needs a comparison against the sense current, which is a second
loop around the pass device. One such handover was tried and not kept (design notes, Error
amplifier and pass device).

You choose the size from the phase margin against the pass current. A load sweep at fast gives
45.6, 51.2, 53.4, 55.2, 56.8 and 58.2 degrees at 0, 10, 15, 20, 25 and 30 uA of external load, so
the last microamperes buy about 0.35 degree each. About 10 uA would leave near 52 degrees on the
schematic, where the extraction has cost about 1 degree at this point, so the resistor is sized for
15 uA at tt. The quiescent current rises from 26.5 to 42.2 uA at tt, and each added microampere
buys 0.56 degree at tt and 0.53 degree at fast with no load.

The figures below come from ``signoff sim signoff/ldo.toml loopgain --schematic --corner
tt,slow,fast --at iload=0,10u,200u,2m`` and ``signoff sim crossings/crossings.toml loopgain --at
iload=0,10u`` at the crossings, run on 2026-12-25 on the schematic of every block, before and
after commit 2baef45, which adds xrmin. The locked corners' runs include the project's points at
VIN 2.1 V and 85 C. ss_passives_bcs at 85 C is that crossing with ``--at temp=85``. Every
operating point read VOUT between 1.7977 and 1.8019 V with the comparator's latch resolved. The
loop-gain bench then read the loop gain from one series source at VFB, which at these loads reads
0.2 to 0.4 degrees above the two-injection probe. The drawn core carries xrmin as five rppd
segments in series, and the extracted figures stand in the results of the sign-off run.

.. list-table:: Phase margin in degrees, schematic
   :header-rows: 1

   * - Point
     - No load, before
     - No load, after
     - 10 uA, before
     - 10 uA, after
   * - tt
     - 51.0
     - 59.8
     - 57.1
     - 63.1
   * - slow
     - 56.3
     - 64.4
     - 62.3
     - 67.5
   * - fast
     - 45.6
     - 54.6
     - 51.2
     - 57.8
   * - tt, 2.1 V, 85 C
     - 47.9
     - 57.1
     - 54.2
     - 60.6
   * - slow, 2.1 V, 85 C (ss_hot_low)
     - 49.1
     - 58.4
     - 56.0
     - 62.2
   * - fast, 2.1 V, 85 C (ff_hot_low)
     - 46.5
     - 55.6
     - 52.2
     - 58.7
   * - ff_cold_low
     - 53.5
     - 61.6
     - 58.6
     - 64.1
   * - ff_cold_high
     - 52.4
     - 60.6
     - 57.6
     - 63.3
   * - sf
     - 51.5
     - 60.3
     - 57.5
     - 63.5
   * - fs
     - 50.5
     - 59.3
     - 56.5
     - 62.5
   * - ss_passives_bcs
     - 53.4
     - 61.4
     - 58.5
     - 64.0
   * - ss_passives_bcs, 85 C
     - 46.6
     - 55.7
     - 52.3
     - 58.9
   * - ff_passives_wcs
     - 48.0
     - 57.3
     - 54.9
     - 61.2

The other figures of the regulator hardly move. The rows below come from the same schematic
before and after, through ``signoff sim signoff/ldo.toml`` with ``--schematic`` and the bench
named, at tt, slow and fast (dropout at slow, -20 and 85 C). Each gives the worst value over those
runs and where it fell.

.. list-table:: Other figures, schematic
   :header-rows: 1

   * - Bench and figure
     - Before
     - After
   * - iq, tt (uA)
     - 26.5
     - 42.2
   * - loopgain at 200 uA, least phase margin (deg)
     - 74.1 (fast)
     - 74.9 (fast)
   * - loopgain at 2 mA, least phase margin (deg)
     - 90.4 (fast)
     - 90.5 (fast)
   * - loadstep undershoot (mV)
     - 110.3 (fast)
     - 101.7 (fast)
   * - loadstep release overshoot (mV)
     - 193.8 (slow)
     - 180.5 (slow)
   * - linestep deviation at 10 uA (mV)
     - 87.0 (fast)
     - 86.1 (slow)
   * - linestep deviation at 2 mA (mV)
     - 111.6 (slow)
     - 112.0 (slow)
   * - psr at 10 kHz, 2 mA (dB)
     - 61.19 (slow, 85 C, 3.6 V)
     - 61.23 (slow, 85 C, 3.6 V)
   * - psr at 100 kHz, 2 mA (dB)
     - 36.43 (slow, 85 C, 3.6 V)
     - 36.48 (slow, 85 C, 3.6 V)
   * - dropout at 2 mA (mV)
     - 110.35 (slow, 85 C)
     - 111.09 (slow, 85 C)
   * - function start-up (us)
     - 11.91 (slow)
     - 11.90 (slow)

The dropout grows by 0.74 mV because the pass array, in triode at about 55 Ohm, carries 15.6 uA
more. The line deviation at 2 mA grows by 0.5 mV, and at 10 uA the added load damps the rise after
a VIN step, which takes the fast corner from 87.0 to 63.2 mV.

Load release and line transients
--------------------------------

When the load falls from 2 mA, the pass device keeps its current until the gate has risen by up
to 0.6 V, and the load-tracking tail shrinks with the pass current, so the second stage lifts the
last part of the gate on a light-load current while VOUT takes the excess. The release shunt in
ldo_ea drains that excess from VOUT. It takes its drive from the input pair and carries nothing
at rest, so it adds no current to the tail.

At rest the pair splits the tail evenly between M3 and M4. While VOUT is above its set point, M4
takes most of the tail and M3 little, and in weak inversion I4/I3 = exp(beta dVOUT / (n U_T)).
XHA, a quarter of M4, sources I4/4 into SX, and XHB, half of M8, sinks I3/2 from it. At rest XHB
wins and holds SX near VSS. Once I4/I3 passes 2, about 35 mV above the set point, the excess flows
in the diode XHD. XHM and the PMOS mirror XHY and XHQ pass 30 times that excess to the diode XHN,
and XHS, 100 times XHN, drains VOUT. During a start-up or a load step VOUT sits low, M3 carries the
tail and the shunt stays off. Since the tail follows the pass current, the drive scales with the
current that the shunt has to take, and it ends when the gate has cut the pass device and VOUT is
back within 35 mV of its set point.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Nets (drain, gate, source, bulk)
     - Reason
   * - XHA
     - 1u/2u PMOS
     - SXA, OUT2, VIN, VIN
     - A quarter of M4, 2 um2 more on OUT2
   * - XHAC
     - 1u/1u PMOS
     - SX, PCASC, SXA, VIN
     - Cascode, keeps XHA's gate-drain voltage under 3.3 V
   * - XHB
     - 2u/2u NMOS
     - SX, OUT3, VSS, VSS
     - Half of M8, which carries I3 through M7, 4 um2 more on OUT3. With I4/4 against I3/2 the
       comparator trips at I4/I3 = 2
   * - XHD
     - 1u/1u NMOS diode
     - SX, SX, VSS, VSS
     - Takes the excess of XHA over XHB
   * - XHM
     - 20u/1u NMOS
     - SYM, SX, VSS, VSS
     - Twenty times the excess
   * - XHMC
     - 20u/1u NMOS
     - SY, NCASC, SYM, VSS
     - Cascode, keeps XHM's gate-drain voltage under 3.3 V while SY rests near VIN
   * - XHY
     - 2u/1u PMOS diode
     - SY, SY, VIN, VIN
     - Turns the excess back towards VSS
   * - XHQ
     - 3u/1u PMOS
     - SZQ, SY, VIN, VIN
     - 1.5 times XHY, 30 times the excess into SZ. With four times XHY the release rang
   * - XHQC
     - 6u/1u PMOS
     - SZ, PCASC, SZQ, VIN
     - Cascode, keeps XHQ's gate-drain voltage under 3.3 V while SZ rests at VSS
   * - XHN
     - 2u/0.5u NMOS diode
     - SZ, SZ, VSS, VSS
     - Sets the shunt's gate
   * - XHS
     - 200u/0.5u NMOS, forty fingers
     - VOUT, SZ, VSS, VSS
     - Shunt of 100 times XHN, 3000 times the excess, short for speed
   * - XHOFF
     - 1u/4u NMOS
     - SZ, NBIAS, VSS, VSS
     - Holds SZ at VSS at rest and through the VIN ramp at start-up, about 0.25 uA when SZ rises
   * - XHBL
     - 0.5u/12u NMOS
     - SYM, NBIAS, VSS, VSS
     - Keeps about 40 nA in XHMC, XHY and XHQ at rest, so that no node of the chain rests on
       leakage (design notes, Error amplifier and pass device)

No device of the shunt sees more than 2.26 V between gate and source or drain at VIN 3.6 V (ff,
85 C, loadstep deck from its supply ramp through the release). Without the cascodes XHA, XHM and
XHQ saw up to 3.47 V between gate and drain (design notes, Error amplifier and pass device).

On the extracted core the CI run of 2026-12-26 on commit 27a2276, with XHBL, gives a release
overshoot of 128.3, 107.9 and 130.8 mV at tt, slow and fast and 113.5 mV at slow and 85 C, against
184.5, 192.4, 186.3 and 230.6 mV before (commit 24cb4ab). The undershoot reads 99.6, 97.8, 107.4
and 122.3 mV against 104.1, 101.4, 113.1 and 126.7 mV. The largest line excursion reads 79.4, 135.6
and 77.8 mV at 10 uA and 48.3, 118.6 and 36.0 mV at 2 mA, against at most 125.4 and 112.4 mV before.
The extracted core overshoots by 11 to 18 mV more than the schematic of commit b881065 below, and
the cause was not traced. The aim of 100 mV is missed.

The figures below compare the regulator before the change (commit 24cb4ab, no release circuit)
with the release shunt and the minimum load of ldo_pass (commit b881065). Every figure comes from
the schematic of the whole regulator, with every block as transistors, simulated on 2026-12-25.
The overshoot and undershoot rows come from the loadstep bench of ``signoff/ldo.toml``. The other
rows come from the release study bench (``benches/release.spice`` in ``studies/studies.toml``),
which steps the load from 10 uA to 2 mA and releases it with an edge of ``tedge`` to ``ilow``,
and prints the overshoot over the level just before the release and the time from the release
until VOUT stays within 1% of its final level.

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
     - 109.9
     - 193.8
     - 94.9
     - 187.7
     - 114.5
     - 231.7
     - 102.9
   * - Undershoot, 10 uA to 2 mA in 1 us, loadstep (mV)
     - 102.2
     - 95.5
     - 100.6
     - 94.7
     - 110.3
     - 102.3
     - 124.3
     - 116.8
   * - Overshoot, 2 mA to no load in 1 us (mV)
     - 197.7
     - 110.8
     - 205.6
     - 98.5
     - 200.5
     - 116.3
     - 244.7
     - 107.1
   * - Overshoot, 2 mA to 10 uA in 100 ns (mV)
     - 344.2
     - 286.9
     - 286.8
     - 258.3
     - 358.3
     - 289.8
     - 289.4
     - 262.7
   * - Overshoot, 2 mA to no load in 100 ns (mV)
     - 355.6
     - 290.7
     - 291.2
     - 260.9
     - 369.6
     - 293.1
     - 292.9
     - 264.8
   * - Settling to 1%, 2 mA to 10 uA in 1 us (us)
     - 4.02
     - 2.87
     - 4.59
     - 3.29
     - 3.67
     - 2.58
     - 5.25
     - 3.63
   * - Settling to 1%, 2 mA to no load in 1 us (us)
     - 5.27
     - 3.06
     - 6.16
     - 3.53
     - 4.67
     - 2.72
     - 7.22
     - 3.90
   * - Settling to 1%, 2 mA to no load in 100 ns (us)
     - 6.55
     - 2.33
     - 7.76
     - 2.76
     - 5.28
     - 2.13
     - 7.55
     - 3.40

With 1 us edges the shunt holds the overshoot at 95 to 117 mV at the four corners, against 186 to
245 mV before. With 100 ns edges it still reaches 258 to 294 mV, since the chain from the trip to
the shunt's gate took about 0.25 us on a 1 us release at tt. The settling times show no ringing
after the shunt lets go. The minimum load alone (commit 24cb4ab with it added, loadstep bench)
gives 171.9, 180.5, 172.7 and 217.8 mV of overshoot and 95.0, 94.2, 101.7 and 116.3 mV of
undershoot at tt, slow, fast and ss, 2.1 V, 85 C. Against it the shunt adds 0.5 mV of undershoot
at every corner, through XHA and XHB on OUT2 and OUT3.

The loop-gain figures below come from the schematic, with the release shunt built in its first
state at commit b881065. The phase margin outside brackets was read by the loop-gain bench as it
then stood, with one series source at VFB. The phase margin in brackets and the gain margin come
from the two-injection bench (section Equations and figures), run on a copy of the same circuits.
The margins at light load rise with the minimum load, which lifts the output pole.
With the minimum load alone the two-injection bench reads 54.33 and 57.46 degrees and 36.2 and 34.9 dB at
no load and 10 uA at ff, 3.6 V, 85 C. Against it XHA and XHB, 6 um2 more on OUT2 and OUT3, which
carry the amplifier's inner poles, cost 0.3 degrees and 0.8 dB there, and the margin at 2 mA and
tt falls by 0.9 degrees against the circuit before.

.. list-table::
   :header-rows: 1

   * - Load and corner
     - Phase margin before (deg)
     - Phase margin after (deg)
     - Gain margin before (dB)
     - Gain margin after (dB)
   * - No load, ff, 3.6 V, 85 C
     - 45.55 (45.35)
     - 54.36 (54.05)
     - 38.9
     - 35.4
   * - 10 uA, ff, 3.6 V, 85 C
     - 51.23 (50.96)
     - 57.52 (57.17)
     - 37.1
     - 34.3
   * - No load, ff, 2.1 V, 85 C
     - 46.54 (46.33)
     - 55.31 (55.00)
     - 38.6
     - 35.3
   * - 10 uA, ff, 2.1 V, 85 C
     - 52.20 (51.92)
     - 58.42 (58.06)
     - 37.0
     - 34.2
   * - No load, ss, 2.1 V, 85 C
     - 49.14 (48.91)
     - 58.17 (57.84)
     - 42.9
     - 38.9
   * - 10 uA, ss, 2.1 V, 85 C
     - 55.98 (55.68)
     - 61.97 (61.58)
     - 40.2
     - 37.2
   * - 200 uA, tt
     - 77.99 (77.13)
     - 78.25 (77.36)
     - 26.4
     - 25.7
   * - 2 mA, tt
     - 91.62 (83.83)
     - 90.75 (82.92)
     - 12.4
     - 12.0

Every operating point of these runs lies between 1.7988 and 1.8019 V with the comparator latch
split by more than 1.79 V. The circuit without the cascodes (commit 7520dae) gave the same
margins within 0.01 degrees and 0.01 dB.

The other figures of the regulator moved as follows (schematic). With the minimum load alone the
start-up takes 5.23 and 11.90 us at tt and slow with 0.10 and 0.04 mV of overshoot, so the shorter
start-up and the 14 mV at slow come with the shunt. Why they do is not yet known, since XHS's gate
stays below 0.25 V through the start-up of the loadstep deck at slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Largest line excursion at 10 uA, tt, slow, fast (mV)
     - 82, 84, 87
     - 54.5, 85.6, 63.3
   * - Largest line excursion at 2 mA, tt, slow, fast (mV)
     - 42, 112, 33
     - 44.5, 114.1, 33.1
   * - Quiescent current, tt (uA)
     - 26.55
     - 42.28
   * - Start-up time with a 10 us ramp, tt, slow, fast (us)
     - 5.28, 11.91, 1.72
     - 1.54, 5.29, 0.83
   * - Start-up overshoot with a 10 us ramp, tt, slow, fast (mV)
     - 0.10, 0.04, 0.28
     - 0.09, 14.0, 0.16
   * - PSR at 2 mA, tt, 10 kHz, 100 kHz, 1 MHz, worst of 2.4 and 3.6 V and -20 to 85 C (dB)
     - 61.8, 38.5, 10.6
     - 61.9, 38.5, 10.6
   * - Dropout at 2 mA, slow, -20 C and 85 C (mV)
     - 88.7, 110.4
     - 89.3, 111.1

The quiescent current rises by 15.6 uA in the minimum load and by 0.09 uA in the shunt, which is
XHA's share of half the tail from VIN (42.19 uA with the minimum load alone). The PSR at 1 MHz
misses its row both before and after.

The first cut of this change copied the pull-down detector's clamp current against a threshold
and fed the excess into the tail and into a shunt. It gave 62 to 85 mV of overshoot with 1 us
edges and 179 to 210 mV with 100 ns edges, without the minimum load, but the loop-gain bench
found no operating point at ff, 3.6 V, 85 C and 10 uA, the line excursion at slow and 2 mA rose
to 143.8 mV, the undershoot rose by about 4 mV, and its threshold followed the bias through the
bias collapse on a VIN fall (design notes, Error amplifier and pass device). The shunt driven from
the pair overshoots by 18 to 48 mV more, but it keeps the operating point and the margins at
light load, loads no detector node, and its threshold is a ratio of the pair's currents. It costs
0.9 degrees at 2 mA, 2.5 mV of line excursion at slow and 2 mA through its cascodes, and 14 mV of
start-up overshoot at slow (design notes, Error amplifier and pass device).

The figures that follow predate the release shunt. The line transient has a project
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
light-load phase margin at 85 C. At 2 mA the largest excursion followed the falling edge, when the
bias block's start-up capacitor held PGATE and the bias current collapsed for about 2 us, so PCASC
cut M5C off (design notes, Bias). On the extracted core the CI run of 2026-12-25 on commit
dd39220 gives 98 to 125 mV at 10 uA and 35 to 112 mV at 2 mA. The capacitor is now removed, and
``signoff sim`` of linestep at slow on the extracted core reads 60.9 mV at 10 uA and 30.5 mV at
2 mA, against 135.6 and 118.6 mV in the CI run on commit 27a2276.

Power-down, the current limit and the bias changes moved the binding rows as the table shows. The
worst figure of each row comes from the CI run on commit 27a2276, before power-down, and from the
CI run on commit 08dd0e9, after power-down, the current limit, the removal of the bias start-up
capacitor and the HOLD capacitor. Both runs simulated the extracted core. The runs do not separate
which of those changes moved which figure.

.. list-table::
   :header-rows: 1

   * - Row, worst point
     - Before
     - After
   * - Phase margin, no load (fast)
     - 52.28 deg
     - 51.99 deg
   * - Phase margin, 10 uA to 2 mA (fast, 10 uA)
     - 55.33 deg
     - 55.02 deg
   * - Phase margin at VIN 2.1 V and 85 C (fast, no load)
     - 53.26 deg
     - 52.97 deg
   * - Gain margin (tt, 2 mA)
     - 11.00 dB
     - 10.62 dB
   * - Undershoot, 10 uA to 2 mA (fast)
     - 107.4 mV
     - 111.1 mV
   * - Release overshoot, 2 mA to 10 uA (fast)
     - 130.8 mV
     - 137.3 mV
   * - Release overshoot at slow and 85 C
     - 113.5 mV
     - 118.3 mV
   * - Line transient (slow, 10 uA, then fast, 10 uA)
     - 135.6 mV
     - 114.6 mV
   * - PSR at 10 kHz (slow, 85 C, 3.6 V)
     - 60.34 dB
     - 59.00 dB
   * - PSR at 100 kHz (slow, 85 C, 3.6 V)
     - 35.55 dB
     - 35.68 dB
   * - Dropout at 2 mA (slow, 85 C)
     - 111.08 mV
     - 111.06 mV

Every row stays met, but the phase margins, the gain margin, the undershoot, the release and the
10 kHz PSR lost margin, which stands in the pending list.
