* cout_capacitance: capacitance of ldo_cout between VOUT and VSS

.include circuits/ldo_cout.spice

* Drive VOUT at its operating level, with the small signal on top
vdrive VOUT 0 dc 1.8 ac 1

xdut VOUT 0 ldo_cout

.control
* Read the capacitance from the drive current at 100 kHz
ac lin 1 100k 100k
let cout_pf = 1e12 * imag(-i(vdrive)) / (2 * pi * real(frequency))
print cout_pf
.endc
.end
