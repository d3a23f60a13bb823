.subckt pa_driver read true comp vdd vss

* edge copies of one tap, the same for every tap; they carry single edges, so their
* depth costs no slot width
* every pmos hvt: at rest half the stages hold an off pmos across the full supply

* complement copy, two inverters after the reader, fanout 3
xcomp1p comp_mid read vdd vdd sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcomp1n comp_mid read vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives one slot-stage input, 45 um nmos and 70 um pmos, with an opening edge sharp enough
* at ss that the stack does not fight the pull-up for long
xcomp2p comp comp_mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 ad=4.35 as=8.7 pd=30.58 ps=61.16
xcomp2n comp comp_mid vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* true copy, three inverters after the reader; the first is small to spare the reader
xtrue1p true_first read vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrue1n true_first read vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrue2p true_mid true_first vdd vdd sky130_fd_pr__pfet_01v8_hvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xtrue2n true_mid true_first vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrue3p true true_mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 ad=4.35 as=8.7 pd=30.58 ps=61.16
xtrue3n true true_mid vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends
