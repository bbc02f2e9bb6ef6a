* ldo macro: the drawn blocks as the macro places them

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
.ends ldo
