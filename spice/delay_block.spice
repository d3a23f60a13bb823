.subckt delay_block in tap node tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss

* inverter
* sized against the extraction: half the width of the first drawn cut, because its gate and its
* tap wiring were most of the energy outside the bank (Design notes, RC delay stage against its budgets)
* hvt pmos at 0.08 nA/um off at ff, 1.9 V and 85 C (currents table), drawn as 4 fingers of 12 um
xinvp tap in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=6.96 as=10.44 pd=49.16 ps=73.74
* lvt nmos for 28 uA/um at half of 1.7 V at ss and -20 C, against 9 uA/um for svt (currents table), 4 fingers of 1 um
xinvn tap in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=0.87 pd=5.16 ps=7.74

* stage resistor
* four 1.41 um wide with two squares each, 232 ohm together; the narrow bodies keep most of the
* poly's own capacitance off the tap and the node, which the 5.73 um width did not
xres0 tap node vss sky130_fd_pr__res_high_po_1p41 l=2.82
xres1 tap node vss sky130_fd_pr__res_high_po_1p41 l=2.82
xres2 tap node vss sky130_fd_pr__res_high_po_1p41 l=2.82
xres3 tap node vss sky130_fd_pr__res_high_po_1p41 l=2.82

* bank of fifteen 2 x 2 um units, no fixed unit
* lvt switches of 0.42 um per unit at the lengths 0.25 (n) and 0.5 um (p), so that a unit is partly
* hidden during an edge; this holds the step at ss under 6% while code 15 keeps its range at ff
* a bank node has no dc path, so the lvt devices cost no idle current
xsw0n bank0 tune0 node vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0p bank0 tune0_b node vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0_0 bank0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw1n bank1 tune1 node vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw1p bank1 tune1_b node vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap1_0 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap1_1 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw2n bank2 tune2 node vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.25 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xsw2p bank2 tune2_b node vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xcap2_0 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_1 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_2 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_3 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw3n bank3 tune3 node vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.25 ad=0.4872 as=0.7308 pd=4.52 ps=6.78
xsw3p bank3 tune3_b node vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.4872 as=0.7308 pd=4.52 ps=6.78
xcap3_0 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_1 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_2 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_3 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_4 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_5 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_6 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_7 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends
