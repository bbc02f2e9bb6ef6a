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
the sign-off bench the comparator's latch can sit midway in the operating point and load VOUT with
about 22 uA, and at 10 uA the sign-off bench read 64.5 degrees at 325 kHz in that state.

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

The sensitivity table of phase margin and undershoot for +/-30% in the tail current, the sense ratio,
pass width, input pair width, Cm and R_Z has not been run yet. It stays in the pending list.
