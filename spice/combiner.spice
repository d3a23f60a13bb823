.subckt combiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 read1 read2 read3 read4 read5 read6 read7 read8 read9 read10 true1 true2 true3 true4 true5 true6 true7 true8 true9 true10 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 en0 en1 en2 en3 en4 gate0 gate1 gate2 gate3 gate4 vdd vss

* readers, the only load on every tap
* the reader's threshold decides where the tap edge is read, and the true and complement
* copies behind it have opposite rise and fall delays; with the drawn delay block's tap edges
* wp 13.5 um evens the two copies' overlaps within 10 ps at tt, ss and ss_hot and 20 ps at ff
* (19 um left 34 ps at tt and 44 ps at ff)
* hvt, off at rest across the full supply (82 pA/um against 48 nA/um svt at ff)
xreadp1 read1 tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn1 read1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp2 read2 tap2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn2 read2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp3 read3 tap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn3 read3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp4 read4 tap4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn4 read4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp5 read5 tap5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn5 read5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp6 read6 tap6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn6 read6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp7 read7 tap7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn7 read7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp8 read8 tap8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn8 read8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp9 read9 tap9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn9 read9 tap9 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp10 read10 tap10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn10 read10 tap10 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slot stages, slot j = tap(2j+1) xnor tap(2j+2), formed next to the finger
* node s is not(a.b + a_c.b_c) from the true copies (a, b) and complement copies (a_c, b_c);
* each stack has its own foot, because a shared foot took the idle stack's mid-node charge on
* one trigger edge only and narrowed that edge's pulse by 20 ps at ss_hot
* lvt stacks pull s down within a slot at ss_hot and 1.7 V; svt stacks lost the pulse at ss
* and code 2 in a trial of the slot path (gate top 0.08 V)
* l 0.18 um: at 0.15 um the ten stacks leaked 1.0 uA at ff, 1.9 V and 85 C; the combiner
* with its drivers now leaks 80 nA there
xtruen0a slot0 true1 truestack0 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruen0b truestack0 true2 truefoot0 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn0a slot0 comp1 compstack0 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn0b compstack0 comp2 compfoot0 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
* enable feet, twice a stack device; the enable is static
xtruefoot0 truefoot0 en0 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xcompfoot0 compfoot0 en0 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
* pull-up as two mirrored halves, so that the closing device finds the same inner charge
* on either trigger edge; svt, because at rest every off device here has its parallel
* partner on and both ends at vdd
* 35 um: wider fights the stack while a slow copy edge opens the slot
* (1.4 times as wide dropped the gate top to 0.86 V at ss_hot and code 2 in a trial)
xupp0a upper0 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp0b upper0 true2 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp0c slot0 comp1 upper0 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp0d slot0 comp2 upper0 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp0a lower0 comp1 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp0b lower0 comp2 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp0c slot0 true1 lower0 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp0d slot0 true2 lower0 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
* keeper, holds s high while the feet are off; minimum, it only fights leakage
xkeep0 slot0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* finger gate driver; hvt pmos, off at rest across the full supply, 68 um for a top of
* 0.95 vdd at ss_hot with margin and the 400 uW row (80 um drew 402 uW at tt);
* the nmos holds the gate down against the drain's miller kick
xgatep0 gate0 slot0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=68 l=0.15 ad=9.86 as=12.32 pd=70.32 ps=87.9
xgaten0 gate0 slot0 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74

xtruen1a slot1 true3 truestack1 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruen1b truestack1 true4 truefoot1 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn1a slot1 comp3 compstack1 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn1b compstack1 comp4 compfoot1 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruefoot1 truefoot1 en1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xcompfoot1 compfoot1 en1 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xupp1a upper1 true3 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp1b upper1 true4 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp1c slot1 comp3 upper1 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp1d slot1 comp4 upper1 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp1a lower1 comp3 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp1b lower1 comp4 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp1c slot1 true3 lower1 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp1d slot1 true4 lower1 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xkeep1 slot1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep1 gate1 slot1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=68 l=0.15 ad=9.86 as=12.32 pd=70.32 ps=87.9
xgaten1 gate1 slot1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74

xtruen2a slot2 true5 truestack2 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruen2b truestack2 true6 truefoot2 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn2a slot2 comp5 compstack2 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn2b compstack2 comp6 compfoot2 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruefoot2 truefoot2 en2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xcompfoot2 compfoot2 en2 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xupp2a upper2 true5 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp2b upper2 true6 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp2c slot2 comp5 upper2 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp2d slot2 comp6 upper2 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp2a lower2 comp5 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp2b lower2 comp6 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp2c slot2 true5 lower2 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp2d slot2 true6 lower2 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xkeep2 slot2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep2 gate2 slot2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=68 l=0.15 ad=9.86 as=12.32 pd=70.32 ps=87.9
xgaten2 gate2 slot2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74

xtruen3a slot3 true7 truestack3 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruen3b truestack3 true8 truefoot3 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn3a slot3 comp7 compstack3 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn3b compstack3 comp8 compfoot3 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruefoot3 truefoot3 en3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xcompfoot3 compfoot3 en3 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xupp3a upper3 true7 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp3b upper3 true8 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp3c slot3 comp7 upper3 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp3d slot3 comp8 upper3 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp3a lower3 comp7 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp3b lower3 comp8 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp3c slot3 true7 lower3 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp3d slot3 true8 lower3 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xkeep3 slot3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep3 gate3 slot3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=68 l=0.15 ad=9.86 as=12.32 pd=70.32 ps=87.9
xgaten3 gate3 slot3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74

xtruen4a slot4 true9 truestack4 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruen4b truestack4 true10 truefoot4 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn4a slot4 comp9 compstack4 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xcompn4b compstack4 comp10 compfoot4 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=0.18 ad=6.525 as=13.05 pd=45.58 ps=91.16
xtruefoot4 truefoot4 en4 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xcompfoot4 compfoot4 en4 vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=13.05 as=19.57 pd=91.16 ps=136.7
xupp4a upper4 true9 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp4b upper4 true10 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp4c slot4 comp9 upper4 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xupp4d slot4 comp10 upper4 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp4a lower4 comp9 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp4b lower4 comp10 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp4c slot4 true9 lower4 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xlowp4d slot4 true10 lower4 vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=5.075 as=10.15 pd=35.58 ps=71.16
xkeep4 slot4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep4 gate4 slot4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=68 l=0.15 ad=9.86 as=12.32 pd=70.32 ps=87.9
xgaten4 gate4 slot4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=3.48 as=5.22 pd=25.16 ps=37.74

.ends
