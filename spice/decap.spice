.subckt decap vdd vss

* nmos gate capacitors in inversion
* 13.8 pF each (7.8 fF/um^2 in inversion), 44 give 607 pF at ss_hot
* l 3.5 holds each channel's R/12 times C to 39 ps at ss_hot, since the channel is fed from both edges
* 500 um each: with 1000 um devices the first time step stalled in some band runs at ss
xcap1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap9 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap10 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap11 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap12 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap13 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap14 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap15 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap16 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap17 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap18 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap19 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap20 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap21 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap22 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap23 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap24 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap25 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap26 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap27 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap28 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap29 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap30 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap31 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap32 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap33 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap34 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap35 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap36 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap37 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap38 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap39 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap40 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap41 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap42 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap43 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58
xcap44 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=3.5 ad=145 as=145 pd=1000.58 ps=1000.58

.ends decap
