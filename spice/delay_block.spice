.subckt delay_block in tap node tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss

* inverter
* hvt, because an svt pmos this wide leaks about 0.4 uA at ff, 1.9 V and 85 C
* wp/wn of 8 evens out the two edges' stage delays, which alternated at 108 and 135 ps with 5
xinvp tap in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
* ron 210 ohm (845 ohm um, gmid table) against 670 ohm keeps the gate's share of tau near a third
xinvn tap in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage resistor
* 670 ohm, 1 um wide for matching, head 299 ohm plus 325 ohm/sq body
xres tap node vss sky130_fd_pr__res_high_po w=1 l=0.9

* bank, one 2.6 fF unit for the lsb
* the next inverter's gate and the switches' junctions form the fixed part, so no fixed mim is placed
xsw0n node tune0 bank0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw0p node tune0_b bank0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap0_0 bank0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

xsw1n node tune1 bank1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1p node tune1_b bank1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1_0 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap1_1 bank1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* switch width follows the weight, so every unit sees about 900 ohm
xsw2n node tune2 bank2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2p node tune2_b bank2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2_0 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap2_1 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap2_2 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap2_3 bank2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

xsw3n node tune3 bank3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3p node tune3_b bank3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap3_0 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_1 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_2 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_3 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_4 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_5 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_6 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcap3_7 bank3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends
