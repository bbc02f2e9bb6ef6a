* ldo_ea: two-stage error amplifier with load-tracking tail

.subckt ldo_ea VIN VSS VREF VFB GATE VOUT ISNS NBIAS NCASC PCASC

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

* Release boost and shunt
* A rise of VOUT lifts the detector's source, and XCLAMP's current grows with it. XRM copies
* that current against XRTH, so that at rest XRD, the boost and the shunt carry nothing. Above
* the threshold the excess joins the tail through XNA and XNB, where the pair steers it to M4
* while VOUT is above its set point and to M3 during a start-up, and it opens the shunt XSH.
* eight copies of XCLAMP
xrm RTHR DSRC VSS VSS sg13_hv_nmos w=8u l=4u
* twelve copies of XDPA, about 240 nA, above eight times XCLAMP's rest current
xrth RTHR DREF VIN VIN sg13_hv_pmos w=12u l=4u
* takes the excess above the threshold
xrd RTHR RTHR VIN VIN sg13_hv_pmos w=1u l=1u
* ten times the excess into PDRN, as strong as the pull-down detector's mirror
xrp PDRN RTHR VIN VIN sg13_hv_pmos w=10u l=1u
* ten times the excess into XSN
xsp SDRN RTHR VIN VIN sg13_hv_pmos w=10u l=1u
xsn SDRN SDRN VSS VSS sg13_hv_nmos w=2u l=0.5u
* 100 times XSN, short for speed, its gate reached 0.69 V on a release at ss, 2.1 V, 85 C
xsh VOUT SDRN VSS VSS sg13_hv_nmos w=200u l=0.5u ng=10
* Hold SDRN at VSS at rest. Without it SDRN rested at 0.26 V and still stood at 0.36 V 10 us
* after a release (ss, 2.1 V, 85 C). Its 0.25 uA is a second threshold for the shunt.
xsoff SDRN NBIAS VSS VSS sg13_hv_nmos w=1u l=4u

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
.ends ldo_ea
