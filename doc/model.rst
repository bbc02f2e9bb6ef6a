Real-number model
=================

``model/ldo_model.sv`` is a real-number SystemVerilog model of the regulator for testbenches of
the trim logic and for runs too long for the transistors. It holds the divider and its trim, the
loop with a load-dependent bandwidth and output pole, the dropout, the supply rejection, the
transient pull-down that carries the load step, the trim comparator, the power-down mode with its
wake-up, and the output current limit. It runs in Icarus Verilog 13 (``iverilog -g2012``). Its
state advances every 10 ns in ten Euler steps of 1 ns, so your testbench only drives the inputs.
Apart from the core's design sizes, the model's own time constants and the power-down and limit
parameters, every parameter comes from a block simulation that the model bench
(``benches/model.py``) makes at the same corner, and the bench compares the model's load-step
undershoot with the transistors'.

Ports
-----

The ports are declared as ``input real`` and ``output real``, which Icarus 13 accepts in this
form.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Unit
     - Use
   * - vin
     - input real
     - V
     - Input rail
   * - vref
     - input real
     - V
     - Reference, 1.2 V nominal
   * - vtrim
     - input real
     - V
     - Tester reference for the comparator, 1.8 V nominal
   * - iload
     - input real
     - A
     - External load current
   * - trim
     - input logic [4:0]
     -
     - Tap code. An unknown code reads as 10000, the divider's default without VDD_DIG
   * - trim_half
     - input logic
     -
     - High selects the tap half a step lower
   * - cmp_clk
     - input logic
     -
     - Comparator clock
   * - pd
     - input logic
     -
     - High powers the regulator down. Low or unknown (VDD_DIG absent) runs it
   * - vout
     - output real
     - V
     - Regulated output, valid from the first update at 10 ns
   * - iin
     - output real
     - A
     - Current from VIN: the pass device's current while running, PD_CURRENT in power-down. The
       bias and amplifier's own current is left out while running
   * - cmp
     - output logic
     -
     - High when VOUT was above VTRIM at the last rising edge of cmp_clk, low until the first edge.
       High from PD rising until the first rising edge of cmp_clk after PD falls

Equations
---------

The model starts settled at its set point, with the gate where the pass device carries the
present load. Each step then applies these equations in order:

#. Divider: beta = BETA_CODE0 + (BETA_CODE31 - BETA_CODE0) (code - h/2) / 31, with h = 1 while
   trim_half is high. beta falls as the code rises, so a higher code gives a higher VOUT.
#. Set point: VOUT_set = VREF / beta.
#. Dropout limit: VOUT <= VIN - V_drop(I_load), with V_drop interpolated in log(I_load).
#. Loop bandwidth: Gm = 2 pi f_u Cm / beta, with f_u interpolated in log(I_pass) between its
   values at 10 uA, 200 uA and 2 mA of load (plus the divider current), ends held.
#. Output pole: gm_p = 2 pi p2 Cout, interpolated the same way. Below the lightest load gm_p / I
   is held, an exponential characteristic.
#. Pass device: I_pass = I(VSG), tabulated once by integrating d(ln I) = (gm_p / I) dVSG from the
   regulator deck's operating point at 10 uA, so that the current is a function of VSG alone.
   Above the heaviest load gm_p rises as the square root of I, so that the device can reach the
   current limit.
#. Pull-down: the detector's extra tail current I_pd follows PULLDOWN_GAIN times the fall rate
   of VOUT with a first-order lag PULLDOWN_TAU, and is zero while VOUT rises.
#. Amplifier: i = (Gm V_lin + K I_pd) tanh(beta (VOUT - VOUT_set) / V_lin), a weak-inversion
   pair with its tail steered into the gate through the K = 2 mirrors.
#. Miller network: Cm dV_cm/dt = i, and the gate sits at VOUT + V_cm + R_Z i, held between VSS and
   VIN, where the amplifier's output saturates and i is zero.
#. Supply: VSG = VIN - gate + (k - 1) times the supply ripple. The ripple is VIN less its 1 ms
   average, so slow supply changes move VSG one to one.
#. Current limit: where I(VSG) would exceed CURRENT_LIMIT, the gate is held where the pass
   device carries CURRENT_LIMIT, and the amplifier's current is zero.
#. Output node: Cout dVOUT/dt = I_pass + i - I_load - I_divider, with I_divider proportional to
   VOUT.
#. Supply rejection: k is set once so that the loop's own supply gain at 2 mA,
   \|VOUT/VIN\| = gm_p k / \|jw Cout + gm_p + Gm beta (gm_p R_Z - 1) + Gm beta gm_p / (jw Cm)\|,
   meets the three PSR figures on average in dB.
#. Comparator: on each rising edge of cmp_clk, cmp takes (VOUT > VTRIM) and holds it.

While pd is high the loop is replaced by the power-down equations:

#. Pass device off: I_pass = 0, the gate at VIN, the detector's tail current zero.
#. Discharge: Cout dVOUT/dt = -(I_load + I_divider + VOUT / MINIMUM_LOAD), with VOUT held at or
   above 0.
#. VIN current: iin = PD_CURRENT.
#. Comparator: cmp is high, as the transistors' output is with VOUT at 0 V, and stays high until
   the first clock edge after pd falls.

When pd falls, VOUT rises at VOUT_set / WAKE_TIME, so that from 0 V it reaches its set point
WAKE_TIME after PD falls and is within 1% of it from 0.99 WAKE_TIME. The pass device then carries
Cout VOUT_set / WAKE_TIME on top of the load and the divider. Once VOUT reaches the set point, or
the dropout limit below it, the loop starts settled there as it does at time 0. A model that
starts with pd high starts at 0 V.

The loop is the integrator and zero of the loop design with one output pole,
T(s) = beta Gm / (s Cm) (1 + s Cm (R_Z - 1/gm_p)) / (1 + s Cout / gm_p). The bench fits Gm and
gm_p at each load so that T has the simulated unity-gain frequency and phase margin. The
parameters FU_* are therefore the integrator's bandwidth beta Gm / (2 pi Cm), and differ from the
simulated f_u where p2 and the zero lie near it.

Parameters
----------

The defaults come from ``signoff sim signoff/ldo.toml model --corner tt -j 1 --out
build/scratch/model`` with the extracted core and the bias, divider, comparator and output
capacitor as schematics. The bench passes its own figures to the model on every run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Run
   * - BETA_CODE0, BETA_CODE31
     - 0.68741, 0.64716
     -
     - Divider deck: divider on a forced 1.8 V, VFB/VOUT at codes 0 and 31
   * - BLEED
     - 19.83
     - uA
     - Divider deck: current at code 10000. It leaves out the minimum load xrmin of ldo_pass,
       about 15.6 uA at tt, which the loop runs see and the fitted p2 carries, but which the
       model's release decay and dropout interpolation do not
   * - COUT
     - 201.35
     - pF
     - Divider deck: AC of the output capacitor and its wire load at 100 kHz
   * - DROPOUT_10U, DROPOUT_200U, DROPOUT_2M
     - 1.25, 9.22, 84.40
     - mV
     - Dropout deck: VIN swept from 3.4 to 1.7 V, output 18 mV below its value at 3.3 V
   * - FU_10U, FU_200U, FU_2M
     - 390.9, 680.1, 3567.0
     - kHz
     - Regulator deck: fitted to f_u of 298.8, 621.1 and 3618.6 kHz
   * - P2_10U, P2_200U, P2_2M
     - 348.4, 1148.1, 2216.9
     - kHz
     - Regulator deck: fitted to phase margins of 56.2, 77.2 and 90.5 degrees
   * - GATE_10U, GATE_VIN
     - 2.7158, 3.3
     - V
     - Regulator deck: pass gate at the operating point at 10 uA, at the corner's VIN
   * - PSR_10K_DB, PSR_100K_DB, PSR_1MEG_DB
     - 47.55, 27.60, 9.52
     - dB
     - Regulator deck: AC on VIN at 2 mA, loop closed
   * - PULLDOWN_GAIN, PULLDOWN_TAU
     - 15.35, 562
     - pF, ns
     - Detector deck: tail mirror current against the fall rate of a forced VOUT
   * - CM, RZ, MIRROR, V_LIN
     - 5 pF, 15 kOhm, 2, 67.2 mV
     -
     - Not a run: the core's Cm, R_Z and mirror ratio K, and 2 n U_T with n of 1.3 at 27 C
   * - SUPPLY_TAU, STEP_NS, SUBSTEPS
     - 1 ms, 10, 10
     -
     - Not a run: the model's own time constants
   * - WAKE_TIME
     - 8.194
     - us
     - Powerdown bench at 10 uA, run by the model bench at tt. The model bench passes the wake-up
       time of its own corner
   * - PD_CURRENT
     - 37.59
     - nA
     - Powerdown bench at 10 uA, VIN current in power-down, run by the model bench at tt
   * - CURRENT_LIMIT
     - 6.679
     - mA
     - Short bench, settled current with VOUT shorted, run by the model bench at tt
   * - MINIMUM_LOAD
     - 115
     - kOhm
     - Not a run: the design value of the minimum load xrmin of ldo_pass

The three defaults WAKE_TIME, PD_CURRENT and CURRENT_LIMIT come from ``signoff sim
signoff/ldo.toml model --corner tt`` (extracted core, the bias block without its start-up
capacitor, before HOLD had its capacitor to VIN). The model bench in the CI run on commit 08dd0e9,
with that capacitor, gives 8.263 us, 37.60 nA and 6.679 mA. The model bench runs the project's powerdown bench at 10 uA and its short bench at the same
corner as block simulations, passes their wake-up time, power-down current and short-circuit
current to the model, and prints them as wake_us, pd_current_ua and short_current_ma. A run of the
model outside the bench, such as the logic bench, uses the defaults.

Running the bench
-----------------

You run the bench at tt with:

.. code-block:: sh

   make model

which calls ``signoff sim signoff/ldo.toml model --corner tt -j 1 --out build/scratch/model``.
Draw the core first with ``make layout``, so that the bench simulates its extracted netlist.
CI runs it through ``signoff run`` for the row model_agreement. The bench makes every
simulation that it reads on each run, in ``$SIGNOFF_DIR``, and fails when a simulation fails. It
takes 2 to 3 minutes of one core (149 s in the CI run below), most of it
in the load step of the transistors, and reports each deck's time as it goes.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - model_divider
     - Divider on a forced 1.8 V, and the output capacitor alone
     - Tap ratios, divider current, Cout
   * - model_regulator
     - Regulator opened at VFB as in the loop-gain bench at 10 uA, 200 uA and 2 mA, then closed
       at 2 mA with AC on VIN
     - f_u, phase margin, operating VOUT and gate, PSR at 10 kHz, 100 kHz and 1 MHz
   * - model_dropout
     - Regulator at each load, VIN swept down
     - Dropout at each load
   * - model_detector
     - Regulator at 10 uA with VOUT forced at 2.15 V through 1 Ohm, then stepped down by 100 mV
       at 0.05, 0.15 and 0.5 V/us, each ramp 9 us after the last
     - Pull-down gain and lag
   * - model_loadstep
     - Regulator with the sources of the loadstep bench, 10 uA to 2 mA with a 1 us edge at 60 us
     - The transistors' undershoot
   * - model_powerdown
     - The powerdown bench at 10 uA, its own sources and measures on the corner's netlists
     - WAKE_TIME and PD_CURRENT
   * - model_short
     - The short bench, its own sources and measures on the corner's netlists
     - CURRENT_LIMIT
   * - model_loadstep.sv
     - The model in Icarus on the same step at the corner's VIN
     - The model's undershoot

The forced VOUT of the detector deck stays above regulation, so the pass device stays off and
the ramps reach only the detector. The fit reads the current of the detector's mirror into the
amplifier's tail (xnb, found in the extracted core by its nets), and the bench fails when that
current still moves by more than 5 nA in the microsecond before a ramp. No fit reads the
load-step run.
The regulator deck takes each operating point from a supply ramp, ngspice's transient operating
point on purpose, because Newton can land on the comparator latch's metastable point. The divider
deck's operating point and the two transients must converge without ngspice's transient fallback.
The dropout deck accepts one, because its reference is read at 3.3 V after the sweep has started
from 3.4 V.

Comparison at tt
----------------

The figures below come from the CI run of 2026-12-25 on commit dd39220.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Transistors' undershoot (extracted core)
     - 104.1 mV
   * - Model's undershoot
     - 95.1 mV
   * - undershoot_error_pct (row model_agreement, at most 15)
     - 8.7%
   * - Model's undershoot without the pull-down term
     - 168.6 mV
   * - Gate travel from 10 uA to 2 mA, model against operating points
     - 0.95 V against 0.48 V
   * - Supply coupling k
     - 0.48

Without the pull-down term the model reads 169 mV, the class-A figure that the design review
expected, so the detector term carries the agreement. k fell from 1.45 to 0.48 when the slew
feedforward was added, since it moves the pass gate with VIN. In the first run of the bench, on the
core before the feedforward, both waveforms reached their lowest point
0.19 to 0.22 us into the edge, while the load was still below 450 uA, and both were back within
1 mV of their final level 1.5 us after the edge began. The model ended 1.2 mV higher, since it
has no load regulation.

Limits
------

The bench is meant for tt, where its row stands. It once stopped at the slow corner on a fallback
operating point, and it has not been run there since its regulator deck took its operating points
from a supply ramp.

The power-down, the wake-up and the current limit have been checked only against their own
equations (``tests/test_model.py``) and in the logic bench, not against the transistors. The
wake-up is a ramp from the moment PD falls, with no delay for the bias to start, and the comparator
reads high at once when PD rises, where the transistors' output does so only once VOUT has fallen.

The model's pass device reaches the current limit only with enough VSG. With the gate at VSS it
carries 3.9 mA at VIN 2.1 V, 5.1 mA at 2.4 V and the full 7.5 mA at 3.3 V (the defaults before
the limit came from a run, with CURRENT_LIMIT at 7.5 mA),
because its fitted gm_p at 2 mA is about half the device's (see below). A short at low VIN therefore
draws less than CURRENT_LIMIT in the model. The square-law part of the characteristic above 2 mA
leaves the load step's undershoot and its rest gates unchanged to every printed digit, and moves
the output after its lowest point by at most 22 uV (default parameters at 3.3 V).

The model leaves out the load regulation (1.2 mV from 10 uA to 2 mA in the transistors), the
amplifier's offset and the comparator's offset, and the start-up from 0 V. Its gate travels about
twice as far as the transistors' over the whole load range, because the fitted p2 at 2 mA also
carries the loss of phase from the first stage's pole and the sense mirror's pole. Expect too much
undershoot in the model for a load step with a slow edge, where the whole gate travel happens
before the lowest point.
