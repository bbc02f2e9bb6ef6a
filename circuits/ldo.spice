* ldo: vielle-rail top level

.include ldo_bias.spice
.include ldo_core.spice
.include ldo_divider.spice
.include ldo_comparator.spice

.subckt ldo VIN VSS VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP PD
xbias VIN VSS NBIAS NCASC PCASC PD VDD_DIG VREF HOLD ldo_bias
xcore VIN VSS VREF VFB VOUT NBIAS NCASC PCASC HOLD ldo_core
xdivider VOUT VSS VFB VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF ldo_divider
xcomparator VOUT VSS VDD_DIG CLK VTRIM CMP ldo_comparator

* Output capacitor, four 50 pF plates
* 183u square at 1.5 fF/um2, kept schematic
xcout0 VOUT VSS cap_cmim w=183u l=183u
xcout1 VOUT VSS cap_cmim w=183u l=183u
xcout2 VOUT VSS cap_cmim w=183u l=183u
xcout3 VOUT VSS cap_cmim w=183u l=183u

* Estimated wire loads
cvfb VFB VSS 15f
cnbias NBIAS VSS 30f
cncasc NCASC VSS 30f
cpcasc PCASC VSS 30f
chold HOLD VSS 30f
cvout VOUT VSS 300f
.ends ldo
