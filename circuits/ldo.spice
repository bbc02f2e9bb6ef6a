* ldo: vielle-rail top level

.include ldo_bias.spice
.include ldo_core.spice
.include ldo_divider.spice
.include ldo_comparator.spice
.include ldo_cout.spice

.subckt ldo VIN VSS VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP PD
xbias VIN VSS NBIAS NCASC PCASC PD VDD_DIG VREF HOLD ldo_bias
xcore VIN VSS VREF VFB VOUT NBIAS NCASC PCASC HOLD ldo_core
xdivider VOUT VSS VFB VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF ldo_divider
xcomparator VOUT VSS VDD_DIG CLK VTRIM CMP ldo_comparator
xcout VOUT VSS ldo_cout

* Estimated wire loads between the blocks
* The regulator's benches keep them, since they simulate the blocks other than the core from their
* schematics. The macro's LVS reads circuits/ldo_macro.spice, which has none.
cvfb VFB VSS 15f
cnbias NBIAS VSS 30f
cncasc NCASC VSS 30f
cpcasc PCASC VSS 30f
chold HOLD VSS 30f
cvout VOUT VSS 300f
.ends ldo
