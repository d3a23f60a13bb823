.subckt trigger trig n10 n0 ring test_on en0 en1 en2 en3 en4 tune0 tune1 tune2 tune3 width0 width1 tx_en test_en code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss

* receiver
* 1 um input keeps the pin load near 3 fF
xrx1p rx_b trig vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx1n rx_b trig vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the lead-in inverter's 36 um of gate with about 40 ps edges
xrx2p rx rx_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx2n rx rx_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* lead-in and closure, copies of the chain's block with the same code
xlead rx lead_tap lead_node code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss delay_block
xclose n10 ring close_node code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss delay_block

* lead-in tap load, a copy of the combiner's reader
xleadp lead_tap_b lead_tap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xleadn lead_tap_b lead_tap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* closure tap load, the same copy next to the divider's input
xringp ring_b ring vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xringn ring_b ring vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mux onto n0, one transmission gate for each mode
* ron about 150 ohm, a tenth of the stage resistor, and the same in both modes
xmuxleadn lead_node test_b n0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmuxleadp lead_node test n0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmuxclosen close_node test n0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmuxclosep close_node test_b n0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mode
xtestb test_en vss vss vdd vdd test_b sky130_fd_sc_hd__inv_2
xtest test_b vss vss vdd vdd test sky130_fd_sc_hd__inv_2
xteston test_b vss vss vdd vdd test_on sky130_fd_sc_hd__inv_1

* slot enables, active high
xbase tx_en test_b vss vss vdd vdd base sky130_fd_sc_hd__and2_1
xwide width0 width1 vss vss vdd vdd eight sky130_fd_sc_hd__or2_1
xen0 base vss vss vdd vdd en0 sky130_fd_sc_hd__buf_1
xen1 base vss vss vdd vdd en1 sky130_fd_sc_hd__buf_1
xen2 base vss vss vdd vdd en2 sky130_fd_sc_hd__buf_1
xen3 base eight vss vss vdd vdd en3 sky130_fd_sc_hd__and2_1
xen4 base width1 vss vss vdd vdd en4 sky130_fd_sc_hd__and2_1

* code bits for the twelve blocks
xcode0b tune0 vss vss vdd vdd code0_b sky130_fd_sc_hd__inv_1
xcode1b tune1 vss vss vdd vdd code1_b sky130_fd_sc_hd__inv_1
xcode2b tune2 vss vss vdd vdd code2_b sky130_fd_sc_hd__inv_1
xcode3b tune3 vss vss vdd vdd code3_b sky130_fd_sc_hd__inv_1
xcode0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xcode1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xcode2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xcode3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__inv_1

.ends
