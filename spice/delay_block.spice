.subckt delay_block in tap node tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss

* inverter
* hvt pmos at 0.08 nA/um off at ff, 1.9 V and 85 C (currents table), drawn as 8 fingers of 12 um
* 96 um holds the two edges within 9 ps of each other at tt, ss_hot and ff, and its gate is most of the node's fixed part
xinvp tap in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=96 l=0.15 ad=13.92 as=17.4 pd=98.32 ps=122.9
* lvt nmos for 28 uA/um at half of 1.7 V at ss and -20 C, against 9 uA/um for svt (currents table), 2 fingers of 4 um
xinvn tap in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16

* stage resistor
* two 5.73 um wide with two squares each, 361 ohm together, the lowest that the kit's widths allow
xres0 tap node vss sky130_fd_pr__res_high_po_5p73 l=11.46
xres1 tap node vss sky130_fd_pr__res_high_po_5p73 l=11.46

* bank of fifteen 2 x 2 um units, no fixed unit
* lvt switches of 0.52 um per unit, about 1.3 kohm at full drive (790 and 4540 ohm um, gm/id tables), so that
* a unit is partly hidden during an edge, which holds the step to 5.1% at ss and code 8 to 127 ps at tt
* switches of 1 um per unit gave 6.8% at ss and 152 ps at tt (Design notes, RC delay stage against its budgets)
* a bank node has no dc path, so the lvt devices cost no idle current
xsw0n node tune0 bank0 vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xsw0p node tune0_b bank0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.52 l=0.35 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
xcap0_0 bank0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw1n node tune1 bank1 vss sky130_fd_pr__nfet_01v8_lvt w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xsw1p node tune1_b bank1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.04 l=0.35 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
xcap1_0 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap1_1 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw2n node tune2 bank2 vss sky130_fd_pr__nfet_01v8_lvt w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
xsw2p node tune2_b bank2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.08 l=0.35 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
xcap2_0 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_1 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_2 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap2_3 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

xsw3n node tune3 bank3 vss sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.15 ad=1.206 as=1.206 pd=8.9 ps=8.9
xsw3p node tune3_b bank3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.16 l=0.35 ad=1.206 as=1.206 pd=8.9 ps=8.9
xcap3_0 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_1 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_2 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_3 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_4 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_5 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_6 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap3_7 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends
