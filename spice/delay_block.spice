.subckt delay_block in tap node tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss

* inverter
* 1.5 times the retune's width, for supply sensitivity at the slow corners (Design notes, RC delay
* stage against its budgets); drawn as two fingers each with a shared drain, so the extraction stays small
* hvt pmos at 0.08 nA/um off at ff, 1.9 V and 85 C (currents table), two fingers of 36 um
xinvp tap in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=72 l=0.15 ad=10.44 as=20.88 pd=72.58 ps=145.16
* lvt nmos for 28 uA/um at half of 1.7 V at ss and -20 C, against 9 uA/um for svt (currents table)
* two fingers of 3.6 um, which leak 10 nA together at ff, 1.9 V and 85 C; a 3 um finger leaks twice that per um
xinvn tap in vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 ad=1.044 as=2.088 pd=7.78 ps=15.56

* stage resistor
* three 1.41 um wide, 3.8 um long; the narrow bodies keep most of the poly's own capacitance
* off the tap and the node, which the 5.73 um width did not
xres0 tap node vss sky130_fd_pr__res_high_po_1p41 l=3.8
xres1 tap node vss sky130_fd_pr__res_high_po_1p41 l=3.8
xres2 tap node vss sky130_fd_pr__res_high_po_1p41 l=3.8

* bank of fifteen 2 x 2 um units, no fixed unit
* lvt switches of 0.42 um per unit at the lengths 0.25 (n) and 0.5 um (p), so that a unit is partly
* hidden during an edge; this holds the step at ss under 6% while code 15 keeps its range at ff
* bit 0 is 0.5 um, because the narrowest device hid its unit more than the others and left the
* step from code 1 to 2 above the step from 0 to 1
* a bank node has no dc path, so the lvt devices cost no idle current
xsw0n bank0 tune0 node vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 ad=0.2075 as=0.2075 pd=1.83 ps=1.83
xsw0p bank0 tune0_b node vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap0_0 bank0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw1n bank1 tune1 node vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.3486 as=0.3486 pd=2.51 ps=2.51
xsw1p bank1 tune1_b node vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap1_0 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap1_1 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw2n bank2 tune2 node vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.6972 as=0.6972 pd=4.19 ps=4.19
xsw2p bank2 tune2_b node vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcap2_0 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_1 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_2 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_3 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw3n bank3 tune3 node vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.25 ad=1.3944 as=1.3944 pd=7.55 ps=7.55
xsw3p bank3 tune3_b node vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcap3_0 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_1 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_2 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_3 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_4 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_5 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_6 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_7 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends
