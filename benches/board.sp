* board and package model shared by every bench
* the bench adds vtrig from trig_src to 0, and may override the parameters below

* off-chip inductor; 1.5 nH gave the most energy with the wire loads (3.63 pJ at tt, 1.41 at ss_hot)
.param lx=1.5n
.param code=8 width=2 tx_en=1 test_en=0
.param step_v=0 step_at=1u test_at=0
.param tb0={code-2*floor(code/2)}
.param tb1={floor(code/2)-2*floor(code/4)}
.param tb2={floor(code/4)-2*floor(code/8)}
.param tb3={floor(code/8)-2*floor(code/16)}
.param wb0={width-2*floor(width/2)}
.param wb1={floor(width/2)-2*floor(width/4)}

* board supply and bond wires onto the chip rail
vboard brd_vdd 0 {vdd}
lbond_vdd brd_vdd bond_vdd 1n
rbond_vdd bond_vdd rail 0.1
lbond_vss 0 bond_vss 1n
rbond_vss bond_vss vss 0.1
crail rail vss 1n

* grid to the port, with the supply step in series
* the source leads the port by the grid's rc with the ip's 0.61 nF and makes up the rail's
* share of the charge, so that the port itself moves by step_v in 0.5 ns; scaled 2% up once
* the transmitter's own current left the port at 99.98 mV at ff
.param step_lead={0.655*step_v} step_peak={2.35*step_v} step_hold={1.7*step_v}
rgrid rail grid 0.5
vstep vdd_port grid pwl(0 0 {step_at} 0 {step_at+1p} {step_lead} {step_at+0.5n} {step_peak} {step_at+0.501n} {step_hold})

* pa ground on two bond wires
lbond_pa1 0 bond_pa1 1n
rbond_pa1 bond_pa1 vss_pa 0.1
lbond_pa2 0 bond_pa2 1n
rbond_pa2 bond_pa2 vss_pa 0.1

* drain pad, bond wire and off-chip inductor to the board supply
cpad_drain drain vss 50f
lbond_drain drain bond_drain 1n
rbond_drain bond_drain lx_chip 0.1
lx lx_chip lx_mid {lx}
rlx lx_mid brd_vdd {2*3.14159265*4.1e9*lx/10}

* output pad, bond wire and antenna
cpad_rfout rfout vss 50f
lbond_rfout rfout bond_rfout 1n
rbond_rfout bond_rfout antenna 0.1
rantenna antenna 0 50

* trigger from a node buffer with 100 ps edges
xtrigbuf trig_src vss vss rail rail trig sky130_fd_sc_hd__buf_4

* test output load: wire and a flip-flop clock pin
ctest_out test_out vss 20f
xtestff test_out vss vss vss rail rail test_q sky130_fd_sc_hd__dfxtp_1

* static inputs from the node's logic, through 1 kohm
vtune0 tune0_src vss {tb0*vdd}
rtune0 tune0_src tune0 1k
vtune1 tune1_src vss {tb1*vdd}
rtune1 tune1_src tune1 1k
vtune2 tune2_src vss {tb2*vdd}
rtune2 tune2_src tune2 1k
vtune3 tune3_src vss {tb3*vdd}
rtune3 tune3_src tune3 1k
vwidth0 width0_src vss {wb0*vdd}
rwidth0 width0_src width0 1k
vwidth1 width1_src vss {wb1*vdd}
rwidth1 width1_src width1 1k
vtx_en tx_en_src vss {tx_en*vdd}
rtx_en tx_en_src tx_en 1k
* test mode is entered at test_at
vtest_en test_en_src vss pwl(0 0 {test_at+0.1n} 0 {test_at+0.3n} {test_en*vdd})
rtest_en test_en_src test_en 1k
