* ldo_pass: PMOS pass array with Miller network

* Ten pass units sharing gate and drain
.subckt ldo_pass_row VIN GATE VOUT
* 4u/0.4u unit, 50 units give W/L 500 for 180 mV dropout at 2 mA (ss, gate 0.5 V)
xu0 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu1 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu2 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu3 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu4 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu5 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu6 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu7 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu8 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
xu9 VOUT GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2
.ends ldo_pass_row

.subckt ldo_pass VIN VSS GATE VOUT ISNS

* Pass device, five rows of ten units
xrow0 VIN GATE VOUT ldo_pass_row
xrow1 VIN GATE VOUT ldo_pass_row
xrow2 VIN GATE VOUT ldo_pass_row
xrow3 VIN GATE VOUT ldo_pass_row
xrow4 VIN GATE VOUT ldo_pass_row

* Sense unit, 1/50 of the pass current into the amplifier's tail mirror
xsense ISNS GATE VIN VIN sg13_hv_pmos w=4u l=0.4u ng=2

* Miller network from VOUT to the gate
* 5 pF sets f_u with the amplifier's Gm, about ten times the gate capacitance
xcm MILLER VOUT cap_cmim w=57.7u l=57.7u
* 15 kOhm keeps R_Z Cg near 5 ns, zero near 2.1 MHz
xrz GATE MILLER VSS rppd w=1u l=57u

* Minimum load
* about 115 kOhm, 15.6 uA at tt, raises the output pole at no load
xrmin VOUT VSS VSS rppd w=0.5u l=233u
.ends ldo_pass
