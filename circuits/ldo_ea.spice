* ldo_ea: two-stage error amplifier with load-tracking tail

.subckt ldo_ea VIN VSS VREF VFB GATE VOUT ISNS NBIAS NCASC PCASC HOLD

* Input pair, weak inversion
* 20u/1u keeps gm/Id near 20 up to 2.5 uA per side, and 20 um2 each for offset
xm1 OUT1 VREF TAIL VSS sg13_hv_nmos w=20u l=1u
xm2 OUT2 VFB TAIL VSS sg13_hv_nmos w=20u l=1u

* Diode loads
* 4u/2u, strong enough that A1 = gm1/gm3 stays near 1
xm3 OUT1 OUT1 VIN VIN sg13_hv_pmos w=4u l=2u
xm4 OUT2 OUT2 VIN VIN sg13_hv_pmos w=4u l=2u

* Fixed tail
* 0.6 of the bias unit, 0.3 uA at tt, keeps the light-load f_u under p2 at ff and 85 C
xtail TAIL NBIAS VSS VSS sg13_hv_nmos w=1.2u l=4u

* Load-tracking tail
* eight fingers take the sense current, one finger's worth mirrors 1/8 into the tail
xsd ISNS ISNS VSS VSS sg13_hv_nmos w=32u l=1u ng=8
xst TAIL ISNS VSS VSS sg13_hv_nmos w=4u l=1u

* Second stage, source side, K = 2
* two units of M4, cascoded from PCASC
xm5a PSRC OUT2 VIN VIN sg13_hv_pmos w=4u l=2u
xm5b PSRC OUT2 VIN VIN sg13_hv_pmos w=4u l=2u
xm5c GATE PCASC PSRC VIN sg13_hv_pmos w=8u l=1u

* Second stage, sink side, K = 2
* M7 copies M3 into the M8 diode
xm7 OUT3 OUT1 VIN VIN sg13_hv_pmos w=4u l=2u
xm8 OUT3 OUT3 VSS VSS sg13_hv_nmos w=4u l=2u
* two units of M8, cascoded from NCASC
xm6a NSRC OUT3 VSS VSS sg13_hv_nmos w=4u l=2u
xm6b NSRC OUT3 VSS VSS sg13_hv_nmos w=4u l=2u
xm6c GATE NCASC NSRC VSS sg13_hv_nmos w=8u l=1u

* Transient pull-down
* A fast fall of VOUT pulls the detector's source down through the coupling capacitor, and
* ten times the detector current joins the tail, so the M6 side pulls the gate down. The rest
* current only adds to the tail, which keeps it out of the gate node's offset.
xcc VOUT DSRC cap_cmim w=36.5u l=36.5u
* 10 nA leak
xleak DSRC NBIAS VSS VSS sg13_hv_nmos w=0.5u l=48u
* Clamp the detector's source from above. Without it a rise of VOUT, at start-up or after
* a load release, leaves DSRC near 2.4 V for hundreds of microseconds and the pull-down dead.
* 1u/4u, a copy of the replica's clamp below, so that its rest current follows the bias.
xclamp DSRC DSRC VSS VSS sg13_hv_nmos w=1u l=4u
* detector, common gate on the replica's level
xdet DDRN DGATE DSRC VSS sg13_hv_nmos w=4u l=1u
* PMOS mirror, times 10
xpa DDRN DDRN VIN VIN sg13_hv_pmos w=1u l=1u
xpb0 PDRN DDRN VIN VIN sg13_hv_pmos w=5u l=1u
xpb1 PDRN DDRN VIN VIN sg13_hv_pmos w=5u l=1u
* NMOS mirror into the tail
xna PDRN PDRN VSS VSS sg13_hv_nmos w=4u l=1u
xnb TAIL PDRN VSS VSS sg13_hv_nmos w=4u l=1u

* Release shunt
* The pair drives a shunt on VOUT that carries nothing at rest. Above the set point M4 takes
* nearly the whole tail, and once a quarter of I4 exceeds half of I3 the excess flows in XHD
* and XHS drains VOUT until the gate has cut the pass device. With I4/I3 = 2 the comparator
* trips about 35 mV above the set point, never while VOUT is low.
* a quarter of M4, 2 um2 on OUT2
xha SXA OUT2 VIN VIN sg13_hv_pmos w=1u l=2u
* cascode, keeps XHA's gate-drain voltage under 3.3 V at VIN 3.6 V
xhac SX PCASC SXA VIN sg13_hv_pmos w=1u l=1u
* half of M8, 4 um2 on OUT3
xhb SX OUT3 VSS VSS sg13_hv_nmos w=2u l=2u
* takes the excess
xhd SX SX VSS VSS sg13_hv_nmos w=1u l=1u
* twenty times the excess
xhm SYM SX VSS VSS sg13_hv_nmos w=20u l=1u ng=4
* cascode, keeps XHM's gate-drain voltage under 3.3 V while SY rests near VIN
xhmc SY NCASC SYM VSS sg13_hv_nmos w=20u l=1u ng=4
* Keep about 40 nA in XHMC, XHY and XHQ at rest. Left to leakage, SY, SYM and SZQ moved
* between the solver's iterations, and the trim search's operating point stopped on too many
* analog and event-driven alternations at slow.
* 1/12 of the bias unit
xhbl SYM NBIAS VSS VSS sg13_hv_nmos w=0.5u l=12u
xhy SY SY VIN VIN sg13_hv_pmos w=2u l=1u
* 1.5 times XHY, 3000 times the excess in XHS in all. With 4 times XHY the release rang (tt).
xhq SZQ SY VIN VIN sg13_hv_pmos w=3u l=1u
* cascode, keeps XHQ's gate-drain voltage under 3.3 V while SZ rests at VSS
xhqc SZ PCASC SZQ VIN sg13_hv_pmos w=6u l=1u
xhn SZ SZ VSS VSS sg13_hv_nmos w=2u l=0.5u
* 100 times XHN, short for speed, in forty 5 um fingers to fit the amplifier's row
xhs VOUT SZ VSS VSS sg13_hv_nmos w=200u l=0.5u ng=40
* Hold SZ at VSS at rest. Without it the VIN ramp at start-up left SZ at 0.46 V through XHQ
* while XHY lagged, and the shunt still leaked 10 us later (tt).
xhoff SZ NBIAS VSS VSS sg13_hv_nmos w=1u l=4u

* Detector gate from a replica stack
* With its gate on NCASC the stack's rest current rose fivefold from 27 to 85 C, and ten times
* it went into the tail. The replica sets the rest current from the bias current instead.
* 1/24 of the bias unit, about 20 nA
xdref DREF NBIAS VSS VSS sg13_hv_nmos w=0.5u l=24u
* unity mirror into the replica
xdpa DREF DREF VIN VIN sg13_hv_pmos w=1u l=4u
xdpb DGATE DREF VIN VIN sg13_hv_pmos w=1u l=4u
* replicas of the detector and the clamp
xrdet DGATE DGATE RSRC VSS sg13_hv_nmos w=4u l=1u
xrclamp RSRC RSRC VSS VSS sg13_hv_nmos w=1u l=4u

* VIN slew feedforward
* At light load the class-A second stage cannot slew the gate with a fast VIN edge. FFG follows
* VIN through XFD on a rise and through XFC on a fall, each then carrying Cff times the slew, and
* six times that current drives the cascodes. At rest XFD and XFC carry the same current, so push
* and pull cancel.
* 1/10 of the bias unit, about 50 nA, through the VB stack
xfr VB NBIAS VSS VSS sg13_hv_nmos w=1u l=20u
* VB two gate-source voltages below VIN, so that XFC carries the stack's current
xfs1 VB1 VB1 VIN VIN sg13_hv_pmos w=8u l=1u
xfs2 VB VB VB1 VIN sg13_hv_pmos w=8u l=1u
* keeps VB on VIN during an edge, which the 50 nA alone cannot
xfboot VB VIN cap_cmim w=10u l=10u
* 8u/1u stays near weak inversion at 1.2 uA, so FFG lags VIN by little during an edge
xfd FFG FFG VIN VIN sg13_hv_pmos w=8u l=1u
xfc FFD VB FFG VIN sg13_hv_pmos w=8u l=1u
xfn FFD FFD VSS VSS sg13_hv_nmos w=4u l=1u
* 1 pF, six times it about the gate's 5 pF of Cm plus the pass array's gate-drain capacitance
xfcap FFG VSS cap_cmim w=26u l=26u
* six fingers of XFD and of XFN
xfp PSRC FFG VIN VIN sg13_hv_pmos w=48u l=1u ng=6
xfq NSRC FFD VSS VSS sg13_hv_nmos w=24u l=1u ng=6

* Current limit
* The limit acts only while VOUT sits below the threshold of XLK, far below the set point, so
* the saturated sense unit never clamps the gate while the pass array is in triode near dropout.
* 2u/2u holds 1/28 of XSD within 3% over the corners, where 1u/1u moved by 30%
xln LSP ISNS VSS VSS sg13_hv_nmos w=2u l=2u
xlsp LSP LSP VIN VIN sg13_hv_pmos w=2u l=1u
xlsq LSQ LSP VIN VIN sg13_hv_pmos w=2u l=1u
* cascode, keeps XLSQ's gate-drain voltage under 3.3 V while LK rests at VSS
xlsqc LK PCASC LSQ VIN sg13_hv_pmos w=4u l=1u

* Limit reference, about 4 uA into LK at tt
* The bias current rises by 70% from slow to fast while LK falls by 0.18 V, so the sum of the two
* sinks holds the limit within 10% over the corners. Both carry nothing while XLK holds LK at VSS.
* 3.8 bias units
xlr LK NBIAS VSS VSS sg13_hv_nmos w=7.6u l=4u
* about 315 kOhm
xlres LK VSS VSS rppd w=0.5u l=630u
* enable, holds LK at VSS while VOUT is above about 0.7 V
xlk LK VOUT VSS VSS sg13_hv_nmos w=2u l=1u

* Excess into the amplifier
* takes the excess over the reference
xld LK LK VSS VSS sg13_hv_nmos w=1u l=4u
* sixteen times the excess pulls OUT2 down, and M5 lifts the gate by twice that
xlm LMC LK VSS VSS sg13_hv_nmos w=16u l=4u
* cascode, keeps XLM's gate-drain voltage under 3.3 V while OUT2 rests near VIN
* LMC floats between two devices that are off at rest. With the cascode at 8u or narrower, the
* dropout sweep at slow and 85 C fell back to transient operating points at up to 56 of its
* points. Two fingers keep the drain junction on OUT2 small.
xlmc OUT2 NCASC LMC VSS sg13_hv_nmos w=12u l=1u ng=2

* Tail feedback cut while limiting
* With VOUT shorted the load-tracking tail is a positive feedback on the gate, about 1.3 at 7 mA
* above the zero of Cm and R_Z, and the limit rang or latched at 44 mA against it. While LK is
* up, XLE takes about three quarters of M7's current beside M8, so M6 sinks only the rest.
* W/L 15 in 3 um2, so that OUT3 carries little more capacitance in regulation
xle OUT3 OUT3 LSW VSS sg13_hv_nmos w=6.75u l=0.45u
xlsw LSW LK VSS VSS sg13_hv_nmos w=20u l=0.5u

* Power-down
* HOLD low holds the pass gate at VIN while the bias, and with it every tail, is off
* Wide, since at 2 mA the sense unit keeps up to about 20 uA of sink on the gate until the gate
* rises, and HOLD sits only 0.9 V below VIN at 2.1 V. At 2u/0.5u the loop won at ss, 2.1 V,
* -20 C and 2 mA, and the output stayed at 1.9 V with PD high.
xhold GATE HOLD VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2
.ends ldo_ea
