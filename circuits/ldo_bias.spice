* ldo_bias: cascode constant-gm bias

.subckt ldo_bias VIN VSS NBIAS NCASC PCASC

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
xmnr NREPLICA NREPLICA VSS VSS sg13_hv_nmos w=1u l=5u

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
* 0.25 pF holds PGATE low while VIN ramps, so the mirror turns on early in the ramp. It also
* holds PGATE when VIN falls in operation, and the bias current then collapses for about 2 us.
* 0.5 pF started the 1 ms ramp at 1.23 V and let a 1.2 V fall at 2 mA lift VOUT by 208 mV
* (ss, -20 C), 0.25 pF gives 1.64 V and 112 mV, and 0.1 pF 2.01 V and 78 mV.
xcst PGATE VSS cap_cmim w=13u l=13u
.ends ldo_bias
