.subckt decap vdd vss

* nmos gate capacitors in inversion
* 27.6 pF each (7.8 fF/um^2 in inversion), 22 give 607 pF at ss_hot
* l 3.5 holds each channel's R/12 times C to 39 ps at ss_hot, since the channel is fed from both edges
xcap1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap9 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap10 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap11 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap12 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap13 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap14 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap15 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap16 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap17 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap18 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap19 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap20 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap21 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58
xcap22 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1000 l=3.5 ad=290 as=290 pd=2000.58 ps=2000.58

.ends decap
