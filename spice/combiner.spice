.subckt combiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 slot0 slot1 slot2 slot3 slot4 vdd vss

* every pmos here is hvt, because svt leaks 12 to 16 nA/um at ff, 1.9 V and 85 C

* two inverters on every tap, the first being the only load that a tap sees
* the rc-shaped tap edges last 60 to 100 ps, so the slot logic reads only these sharpened copies
* the first inverter's threshold decides where a tap edge is read; wp/wn 4.5 evens the two trigger
* edges' slot widths at tt and ss_hot, where 4 gave 141 and 105 ps and 3.3 gave 140 and 89 ps
xfirstp1 tap1_b tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn1 tap1_b tap1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp1 tap1_t tap1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn1 tap1_t tap1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp2 tap2_b tap2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn2 tap2_b tap2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp2 tap2_t tap2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn2 tap2_t tap2_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp3 tap3_b tap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn3 tap3_b tap3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp3 tap3_t tap3_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn3 tap3_t tap3_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp4 tap4_b tap4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn4 tap4_b tap4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp4 tap4_t tap4_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn4 tap4_t tap4_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp5 tap5_b tap5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn5 tap5_b tap5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp5 tap5_t tap5_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn5 tap5_t tap5_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp6 tap6_b tap6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn6 tap6_b tap6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp6 tap6_t tap6_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn6 tap6_t tap6_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp7 tap7_b tap7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn7 tap7_b tap7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp7 tap7_t tap7_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn7 tap7_t tap7_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp8 tap8_b tap8 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn8 tap8_b tap8 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp8 tap8_t tap8_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn8 tap8_t tap8_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp9 tap9_b tap9 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn9 tap9_b tap9 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp9 tap9_t tap9_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn9 tap9_t tap9_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfirstp10 tap10_b tap10 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=3.91 as=3.91 pd=27.6 ps=27.6
xfirstn10 tap10_b tap10 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondp10 tap10_t tap10_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xsecondn10 tap10_t tap10_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slots as aoi22 and an inverter: slot = (odd and even) or (not odd and not even)
* on either trigger edge a slot opens with a rising input on one pull-down stack and closes
* with a falling input on the same stack, and both inputs of a stack have passed the same
* number of inverters, so the width holds on both edges
* stacks are doubled and the hvt pull-up is four times the pull-down
xtruen0a closed0 tap1_t truestack0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruen0b truestack0 tap2_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen0a closed0 tap1_b falsestack0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen0b falsestack0 tap2_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruep0a pullup0 tap1_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtruep0b pullup0 tap2_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep0a closed0 tap1_b pullup0 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep0b closed0 tap2_b pullup0 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xslotp0 slot0 closed0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xslotn0 slot0 closed0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtruen1a closed1 tap3_t truestack1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruen1b truestack1 tap4_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen1a closed1 tap3_b falsestack1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen1b falsestack1 tap4_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruep1a pullup1 tap3_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtruep1b pullup1 tap4_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep1a closed1 tap3_b pullup1 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep1b closed1 tap4_b pullup1 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xslotp1 slot1 closed1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xslotn1 slot1 closed1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtruen2a closed2 tap5_t truestack2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruen2b truestack2 tap6_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen2a closed2 tap5_b falsestack2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen2b falsestack2 tap6_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruep2a pullup2 tap5_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtruep2b pullup2 tap6_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep2a closed2 tap5_b pullup2 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep2b closed2 tap6_b pullup2 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xslotp2 slot2 closed2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xslotn2 slot2 closed2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtruen3a closed3 tap7_t truestack3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruen3b truestack3 tap8_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen3a closed3 tap7_b falsestack3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen3b falsestack3 tap8_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruep3a pullup3 tap7_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtruep3b pullup3 tap8_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep3a closed3 tap7_b pullup3 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep3b closed3 tap8_b pullup3 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xslotp3 slot3 closed3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xslotn3 slot3 closed3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xtruen4a closed4 tap9_t truestack4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruen4b truestack4 tap10_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen4a closed4 tap9_b falsestack4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfalsen4b falsestack4 tap10_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtruep4a pullup4 tap9_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xtruep4b pullup4 tap10_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep4a closed4 tap9_b pullup4 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfalsep4b closed4 tap10_b pullup4 vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xslotp4 slot4 closed4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xslotn4 slot4 closed4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
