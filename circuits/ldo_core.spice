* ldo_core: error amplifier and pass device

.include ldo_ea.spice
.include ldo_pass.spice

.subckt ldo_core VIN VSS VREF VFB VOUT NBIAS NCASC PCASC HOLD
xea VIN VSS VREF VFB GATE VOUT ISNS NBIAS NCASC PCASC HOLD ldo_ea
xpass VIN VSS GATE VOUT ISNS ldo_pass
.ends ldo_core
