* ldo_cout: output capacitor

.subckt ldo_cout VOUT VSS

* Four 50 pF plates, 183u square at 1.5 fF/um2
xcout0 VOUT VSS cap_cmim w=183u l=183u
xcout1 VOUT VSS cap_cmim w=183u l=183u
xcout2 VOUT VSS cap_cmim w=183u l=183u
xcout3 VOUT VSS cap_cmim w=183u l=183u
.ends ldo_cout
