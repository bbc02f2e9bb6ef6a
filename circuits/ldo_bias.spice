* ldo_bias: cascode constant-gm bias

.subckt ldo_bias VIN VSS NBIAS NCASC PCASC PD VDD_DIG VREF HOLD

* Mirror the core current
* 0.5 uA units, moderate inversion for matching, long L for output resistance
xmp2 PGATE PGATE VIN VIN sg13_hv_pmos w=8u l=4u
xmp3 PMID PGATE VIN VIN sg13_hv_pmos w=8u l=4u
* Same unit without a cascode, so that the loop can start before PCASC exists. The core
* current sees this device's drain voltage only through ln(8), about 0.2 % per volt of VIN.
xmp1 NGATE PGATE VIN VIN sg13_hv_pmos w=8u l=4u
* two units, 1 uA into the NCASC string
xmp4a NSHIFT PGATE VIN VIN sg13_hv_pmos w=8u l=4u
xmp4b NSHIFT PGATE VIN VIN sg13_hv_pmos w=8u l=4u
* one unit for the reference of the PCASC sink
xmp5 NSINK PGATE VIN VIN sg13_hv_pmos w=8u l=4u

* Set the core current
* weak inversion at 0.5 uA, so the current is n UT ln(8) / RS and rises with T
xmn1 NGATE NGATE VSS VSS sg13_hv_nmos w=10u l=2u
* eight units of MN1, K = 8
xmn2a NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2b NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2c NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2d NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2e NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2f NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2g NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
xmn2h NDRAIN NGATE NSOURCE VSS sg13_hv_nmos w=10u l=2u
* 125 kOhm, 0.5 uA at tt, 27 C
xrs NSOURCE VSS VSS rppd w=0.5u l=243u
* wide, so that MN2 keeps about 0.4 V of VDS under NCASC
xmnc2 PGATE NCASC NDRAIN VSS sg13_hv_nmos w=10u l=2u

* Copy the current into NBIAS
* wide cascode, brings the VSD of MP3 close to that of MP2
xmpc3 NBIAS PCASC PMID VIN sg13_hv_pmos w=8u l=2u
* the error amplifier's sink unit, so that the mirror is exact
xmnb NBIAS NBIAS VSS VSS sg13_hv_nmos w=2u l=4u

* Generate NCASC
* 0.5 V at tt, lifts the source of the start-up device in operation
xr3 NSHIFT NCASC VSS rppd w=0.5u l=940u
* 0.26 V above the replica at tt
xrn NCASC NREPLICA VSS rppd w=0.5u l=500u
* replica of 4u/2u at 10 uA, scaled to 1 uA
xmnr NREPLICA NREPLICA NRSOURCE VSS sg13_hv_nmos w=1u l=5u
* The string is closed only while the part runs. In power-down the start-up device charges
* NSHIFT and NCASC to near VIN and then carries nothing, and NCASC there keeps the oxide of
* the NCASC cascodes under 1 V while their drains sit at VIN.
* PDB_DIG closes it once VDD_DIG is up, NODIG before that. RUN, 0.66 V above VSS at ss,
* -20 C, left 0.55 V across the cut there, NCASC 0.7 V high and a 1.2 V fall of VIN lifted the
* output by 256 mV at 2 mA.
xmnrc NRSOURCE NODIG VSS VSS sg13_hv_nmos w=20u l=0.5u
xmnrd NRSOURCE PDB_DIG VSS VSS sg13_hv_nmos w=20u l=0.5u

* Generate PCASC
* replica of 4u/2u at 8 uA, scaled to 1 uA
xmpr PREPLICA PREPLICA VIN VIN sg13_hv_pmos w=1u l=4u
* 0.18 V below the replica at tt, so that M5C keeps its VSD with the pass gate at VIN - 0.65 V
xrp PREPLICA PCASC VSS rppd w=0.5u l=340u
* 0.15 V at tt, lowers the gate of the start-up device in operation
xrq PCASC PSHIFT VSS rppd w=0.5u l=290u
* The sink has its own reference diode fed from PGATE. Mirrored from NREPLICA, it would
* carry the start-up current and pull the start-up gate down before the loop runs.
xmnd NSINK NSINK VSS VSS sg13_hv_nmos w=2u l=4u
* two units of MND, 1 uA
xmnsa PSHIFT NSINK VSS VSS sg13_hv_nmos w=2u l=4u
xmnsb PSHIFT NSINK VSS VSS sg13_hv_nmos w=2u l=4u

* Start the loop
* The start-up device conducts while PSHIFT sits near VIN and NSHIFT near VSS, which is
* the zero-current state. In operation its VGS stays 0.3 V or more below threshold.
* wide, so that it pulls PGATE down within microseconds at ss, -20 C
xmst PGATE PSHIFT NSHIFT VSS sg13_hv_nmos w=10u l=1u
* No capacitor holds PGATE to VSS. One did so while VIN ramped, but it also held PGATE when VIN
* fell in operation, and the bias current then collapsed for about 2 us.

* Hold the bias off in power-down
* PGATE at VIN turns every PMOS mirror off, and the NMOS side then carries nothing
* wide, since HOLD sits only 0.9 V below VIN at 2.1 V
xpgh PGATE HOLD VIN VIN sg13_hv_pmos w=20u l=0.5u
xnbh NBIAS SLEEP VSS VSS sg13_hv_nmos w=1u l=0.5u

* Restart when PD falls
* The rise of PDB_DIG kicks KICK up through 0.2 pF, and XKICK pulls PGATE down for a few
* hundred nanoseconds. The start-up device alone took over 20 us at 2.1 V, ss, -20 C. PD
* returns KICK to VSS after the fall of PDB_DIG has taken it below.
xckick PDB_DIG KICK cap_cmim w=11.5u l=11.5u
xkickd KICK KICK VSS VSS sg13_hv_nmos w=0.5u l=20u
xkickr KICK PD VSS VSS sg13_hv_nmos w=0.5u l=1u
* cascode on VREF, keeps XKICK's drain under VREF
xkickc PGATE VREF KICKMID VSS sg13_hv_nmos w=2u l=0.5u
* weak, a few microamps at most. An 8u/0.5u device drove PGATE to 0.5 V and the output to
* 3.4 V at ff, 3.6 V, 85 C.
xkick KICKMID KICK VSS VSS sg13_hv_nmos w=1u l=4u

* Power-down level shifter on VIN
* PD and its complement on VDD_DIG
xpdinvp PDB_DIG PD VDD_DIG VDD_DIG sg13_hv_pmos w=1u l=0.4u
xpdinvn PDB_DIG PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* Detect missing VDD_DIG, so that PD then reads low and the string closes
* On VREF, which is up whenever the part runs. A detector on VOUT, as in the divider, reads
* nothing until the output is up, and at ss, -20 C the supply ramp without VDD_DIG then left
* LATCHB floating and stopped with "timestep too small" in supply_order. With VDD_DIG at
* 1.08 V the PMOS has 0.12 V of VSG and draws nanoamps at most.
xnodigp NODIG VDD_DIG VREF VREF sg13_hv_pmos w=0.5u l=20u
xnodign NODIG VDD_DIG VSS VSS sg13_hv_nmos w=1u l=0.45u
* Inputs: set with PD while VDD_DIG is present, reset with PD low or VDD_DIG missing
xset RUN PD SETMID VSS sg13_hv_nmos w=4u l=0.45u
xsetdig SETMID VDD_DIG VSS VSS sg13_hv_nmos w=4u l=0.45u
xreset SLEEP PDB_DIG VSS VSS sg13_hv_nmos w=4u l=0.45u
xnodig SLEEP NODIG VSS VSS sg13_hv_nmos w=4u l=0.45u
* LATCH and LATCHB swing from VSS to VIN. Every device on them is cascoded from VREF or has
* its other terminals at VREF or above, so no oxide sees more than VIN less VREF.
* RUN and SLEEP, below the NMOS cascodes, stay under VREF.
xsetc LATCH VREF RUN VSS sg13_hv_nmos w=2u l=0.5u
xresetc LATCHB VREF SLEEP VSS sg13_hv_nmos w=2u l=0.5u
* weak pull-ups, so that the inputs win
xlatchup LATCHU HOLDB VIN VIN sg13_hv_pmos w=0.5u l=2u
xlatchcasc LATCH VREF LATCHU LATCHU sg13_hv_pmos w=1u l=0.5u
xlatchbup LATCHBU HOLD VIN VIN sg13_hv_pmos w=0.5u l=2u
xlatchbcasc LATCHB VREF LATCHBU LATCHBU sg13_hv_pmos w=1u l=0.5u
* HOLD and HOLDB swing from VREF to VIN and drive every PMOS on VIN. Each pull-down is a PMOS
* to VREF gated from the full-swing pair, so it carries nothing once there. Its well sits on VIN:
* in a well tied to HOLD the loop-gain bench's operating point from a supply ramp went to NaN at
* tt. The cascodes above keep wells of their own, since on VIN the powerdown bench stopped with
* "timestep too small" as PD rose at tt, 2 mA.
* The pull-ups hold HOLD at VIN against the hold's gate-drain capacitance to the pass gate.
* At 0.5u/2u the start-up edge of the gate pulled HOLD down, and the loop-gain bench's supply
* ramp stopped with "timestep too small" at tt, 2 mA.
* The pull-downs are no wider than the pull-ups, so that HOLD falls over tens of nanoseconds. At
* 8u/0.5u the holds closed so fast as PD rose at 3.6 V and 2 mA that the run stopped with
* "timestep too small" (ff, 85 C, and ss, 85 C).
xholdup HOLD HOLDB VIN VIN sg13_hv_pmos w=2u l=0.5u
xholddown VREF LATCH HOLD VIN sg13_hv_pmos w=2u l=0.5u
xholdbup HOLDB HOLD VIN VIN sg13_hv_pmos w=2u l=0.5u
xholdbdown VREF LATCHB HOLDB VIN sg13_hv_pmos w=2u l=0.5u
* Power up in run: LATCHB held low while VIN ramps
xpwrup LATCHB VSS cap_cmim w=6u l=6u
* HOLDB held to VREF while VIN ramps. Without it the loop-gain bench's operating point from a
* supply ramp stopped with "timestep too small" at tt.
xpwrupb HOLDB VREF cap_cmim w=6u l=6u
* HOLD held to VIN, which slows the flip of the HOLD and HOLDB pair. Without it the supply-ramp
* operating points of the loop-gain, PSR and trim decks went to NaN at some corners, and the
* supply-order bench stopped with "timestep too small" as PD took effect. 96 fF still went to
* NaN in the PSR deck at fast, 3.6 V.
xholdc HOLD VIN cap_cmim w=16u l=16u
.ends ldo_bias
