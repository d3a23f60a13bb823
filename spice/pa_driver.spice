.subckt pa_driver slot en gate vdd vss

* slot enable
* slot pin 2.3 um of gate in all, 3.0 fF with miller at tt, for the 1-2 kohm slot source behind it
xnand_pslot slot_n slot vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* on at rest and the enable is static, so small and regular vt
xnand_pen slot_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* slot pin 2.3 um of gate in all
xnand_nslot slot_n slot stack vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* nearly four times the slot device, so the stack falls fast at ss_hot
xnand_nen stack en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taper to the finger gate
* five inverters rather than three, because three would need a fanout near 5 behind
* the 3 fF slot pin and lose the slot at ss_hot.
* the p/n ratios are skewed on purpose. the hvt stages narrow the slot and the nand and
* regular stages widen it, so retune them together and recheck the width at tt and ss_hot.
* off at rest, hvt for 1.6 pA/um at ff against 3.4 nA/um regular (gmid table)
xinv1_p stage1 slot_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* p/n 3.3, 113 against 452 uA/um at tt (gmid table)
xinv1_n stage1 slot_n vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* on at rest so regular vt, fanout 3 into stage 3
xinv2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* p/n 2, fanout 1.6 from stage 1
xinv2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* off at rest so hvt, fanout 1.8 into stage 4
xinv3_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=17.2 l=0.15 ad=2.494 as=4.988 pd=17.78 ps=35.56
* p/n 3.2
xinv3_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
* on at rest so regular vt, fanout 2.7 into the output stage
xinv4_p stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=4.64 as=6.96 pd=33.16 ps=49.74
* p/n 4, widens the slot to offset the output stage at ss_hot
xinv4_n stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16
* off at rest so hvt, 0.4 nA at ff; lifts 160 fF of finger gate and strap within the slot at ss_hot
xinv5_p gate stage4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=80 l=0.15 ad=11.6 as=14.5 pd=82.32 ps=102.9
* pulls the gate down against the drain's miller kick, 452 uA/um at tt (gmid table)
xinv5_n gate stage4 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=4.06 as=8.12 pd=28.58 ps=57.16

.ends
