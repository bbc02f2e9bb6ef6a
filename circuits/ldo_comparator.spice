* ldo_comparator: StrongARM trim comparator on VOUT

.subckt ldo_comparator VOUT VSS VDD_DIG CLK VTRIM CMP

* invert clock on VDD_DIG
XCIP clk_n CLK VDD_DIG VDD_DIG sg13_hv_pmos w=2u l=0.4u $ drives one shifter pull-down
XCIN clk_n CLK VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives one shifter pull-down

* shift clock to VOUT
XLN1 shift_a CLK VSS VSS sg13_hv_nmos w=2u l=0.45u $ wins over the PMOS with 1.08 V gate drive at ss
XLN2 shift_b clk_n VSS VSS sg13_hv_nmos w=2u l=0.45u $ wins over the PMOS with 1.08 V gate drive at ss
XLP1 shift_a shift_b VOUT VOUT sg13_hv_pmos w=0.5u l=0.8u $ weak cross-coupled load
XLP2 shift_b shift_a VOUT VOUT sg13_hv_pmos w=0.5u l=0.8u $ weak cross-coupled load
XLDP shift_load shift_a VOUT VOUT sg13_hv_pmos w=2u l=0.4u $ copy of the first buffer, balances the shifter
XLDN shift_load shift_a VSS VSS sg13_hv_nmos w=1u l=0.45u $ copy of the first buffer, balances the shifter

* buffer shifted clock
XB1P clk_hn shift_b VOUT VOUT sg13_hv_pmos w=2u l=0.4u $ small load on the shifter
XB1N clk_hn shift_b VSS VSS sg13_hv_nmos w=1u l=0.45u $ small load on the shifter
XB2P clk_h clk_hn VOUT VOUT sg13_hv_pmos w=3u l=0.4u $ drives the tail and four reset gates
XB2N clk_h clk_hn VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ drives the tail and four reset gates

* isolate inputs from kickback
* The pair's gate charge would kick VTRIM (10 pF) twenty times harder than VOUT (200 pF),
* about 3 mV of offset. Equal local RC on both inputs makes the kick common mode.
* When the reset recharges the drains and the tail, the pair's channel charge lifts both
* gates. With 3 pF they rose 0.11 V above VOUT at fast, with 9 pF they rise 0.04 V.
XFRP sense_p VSS VOUT VOUT sg13_hv_pmos w=3u l=1u $ about 7 kOhm, 60 ns with the 9 pF
XFRN sense_n VSS VTRIM VTRIM sg13_hv_pmos w=3u l=1u $ about 7 kOhm, own well on VTRIM
XFCP VSS sense_p VSS VSS sg13_hv_nmos w=420u l=5u ng=42 $ 9 pF holds the gate while the pair turns on
XFCN VSS sense_n VSS VSS sg13_hv_nmos w=420u l=5u ng=42 $ 9 pF holds the gate while the pair turns on

* sense inputs
XTAIL tail clk_h VSS VSS sg13_hv_nmos w=1u l=2u $ weak tail, slow integration for gain
XIP drain_p sense_p tail VSS sg13_hv_nmos w=96u l=1u ng=8 $ 96 um2 per side, 1.0 mV offset sigma
XIN drain_n sense_n tail VSS sg13_hv_nmos w=96u l=1u ng=8 $ 96 um2 per side, 1.0 mV offset sigma

* regenerate
* At 1.8 V common mode the pair leaves saturation as the NMOS latch turns on, so the
* latch offset reaches the input almost unscaled. Caps on the pair's drains hold the
* integrated difference and cut the latch's share to 0.12 of its own offset.
XCP VSS drain_p VSS VSS sg13_hv_nmos w=100u l=2u ng=10 $ 0.87 pF integration cap
XCN VSS drain_n VSS VSS sg13_hv_nmos w=100u l=2u ng=10 $ 0.87 pF integration cap
XNP out_m out_p drain_p VSS sg13_hv_nmos w=3u l=1u $ latch NMOS, 0.7 mV share at the input
XNN out_p out_m drain_n VSS sg13_hv_nmos w=3u l=1u $ latch NMOS, 0.7 mV share at the input
XPP out_m out_p VOUT VOUT sg13_hv_pmos w=2u l=1u $ latch PMOS, share below 0.01 mV
XPN out_p out_m VOUT VOUT sg13_hv_pmos w=2u l=1u $ latch PMOS, share below 0.01 mV

* reset to VOUT
XRP1 out_m clk_h VOUT VOUT sg13_hv_pmos w=1u l=0.4u $ precharges within 15 ns at ss
XRP2 out_p clk_h VOUT VOUT sg13_hv_pmos w=1u l=0.4u $ precharges within 15 ns at ss
XRP3 drain_p clk_h VOUT VOUT sg13_hv_pmos w=1u l=0.4u $ recharges the integration cap within 60 ns at ss
XRP4 drain_n clk_h VOUT VOUT sg13_hv_pmos w=1u l=0.4u $ recharges the integration cap within 60 ns at ss

* buffer latch outputs
XIMP set_in out_m VOUT VOUT sg13_hv_pmos w=1u l=0.4u $ equal light load on each latch output
XIMN set_in out_m VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ equal light load on each latch output
XIPP reset_in out_p VOUT VOUT sg13_hv_pmos w=1u l=0.4u $ equal light load on each latch output
XIPN reset_in out_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ equal light load on each latch output

* hold decision
XSP1 set_mid set_in VOUT VOUT sg13_hv_pmos w=2u l=0.4u $ NOR pull-up stack, minimum L
XSP2 held_n held set_mid VOUT sg13_hv_pmos w=2u l=0.4u $ NOR pull-up stack, minimum L
XSN1 held_n set_in VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum NOR pull-down
XSN2 held_n held VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum NOR pull-down
XSP3 reset_mid reset_in VOUT VOUT sg13_hv_pmos w=2u l=0.4u $ NOR pull-up stack, minimum L
XSP4 held held_n reset_mid VOUT sg13_hv_pmos w=2u l=0.4u $ NOR pull-up stack, minimum L
XSN3 held reset_in VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum NOR pull-down
XSN4 held held_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ minimum NOR pull-down

* set power-up state
* While VOUT ramps, the StrongARM's outputs sit at mid-rail and the NOR latch resolved from
* near balance as VOUT crossed 0.6 V, which stopped transients with "timestep too small".
* Coupling held_n to VOUT and held to VSS starts the latch with CMP low.
XHC held VSS cap_cmim w=6u l=6u $ 54 fF, several times the node's own capacitance
XHNC held_n VOUT cap_cmim w=6u l=6u $ 54 fF, pulls held_n up with VOUT

* drive output on VDD_DIG
XOP CMP held_n VDD_DIG VDD_DIG sg13_hv_pmos w=2u l=0.4u $ gate at VOUT turns it fully off
XON CMP held_n VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives the logic input

.ends ldo_comparator
