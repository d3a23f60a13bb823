.include trigger.spice
.include delay_chain.spice

.subckt scuwa_tx trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout vdd vss vss_pa

* trigger logic, lead-in, closure and mux
xtrigger trig n10 n0 ring test_on en0 en1 en2 en3 en4 tune0 tune1 tune2 tune3 width0 width1 tx_en test_en code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss trigger

* delay chain, folded so that block 10 and the closure sit beside block 1
xchain n0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 n10 code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss delay_chain

* edge copies of every tap
xdriver1 read1 true1 comp1 vdd vss pa_driver
xdriver2 read2 true2 comp2 vdd vss pa_driver
xdriver3 read3 true3 comp3 vdd vss pa_driver
xdriver4 read4 true4 comp4 vdd vss pa_driver
xdriver5 read5 true5 comp5 vdd vss pa_driver
xdriver6 read6 true6 comp6 vdd vss pa_driver
xdriver7 read7 true7 comp7 vdd vss pa_driver
xdriver8 read8 true8 comp8 vdd vss pa_driver
xdriver9 read9 true9 comp9 vdd vss pa_driver
xdriver10 read10 true10 comp10 vdd vss pa_driver

* readers and slot stages
xcombiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 read1 read2 read3 read4 read5 read6 read7 read8 read9 read10 true1 true2 true3 true4 true5 true6 true7 true8 true9 true10 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 en0 en1 en2 en3 en4 gate0 gate1 gate2 gate3 gate4 vdd vss combiner

* pa and series mim
xpa gate0 gate1 gate2 gate3 gate4 drain rfout vss_pa pa

* test-mode divider
xdivider ring test_on test_out vdd vss divider

* decoupling
xdecap vdd vss decap

* estimated wire load until the blocks are drawn
cwire_n0 n0 vss 2f
cwire_n10 n10 vss 2f
cwire_ring ring vss 3f
cwire_tap1 tap1 vss 3f
cwire_tap2 tap2 vss 3f
cwire_tap3 tap3 vss 3f
cwire_tap4 tap4 vss 3f
cwire_tap5 tap5 vss 3f
cwire_tap6 tap6 vss 3f
cwire_tap7 tap7 vss 3f
cwire_tap8 tap8 vss 3f
cwire_tap9 tap9 vss 3f
cwire_tap10 tap10 vss 3f
* copies run from the drivers to the slot stages beside the fingers
cwire_true1 true1 vss 10f
cwire_comp1 comp1 vss 10f
cwire_true2 true2 vss 10f
cwire_comp2 comp2 vss 10f
cwire_true3 true3 vss 10f
cwire_comp3 comp3 vss 10f
cwire_true4 true4 vss 10f
cwire_comp4 comp4 vss 10f
cwire_true5 true5 vss 10f
cwire_comp5 comp5 vss 10f
cwire_true6 true6 vss 10f
cwire_comp6 comp6 vss 10f
cwire_true7 true7 vss 10f
cwire_comp7 comp7 vss 10f
cwire_true8 true8 vss 10f
cwire_comp8 comp8 vss 10f
cwire_true9 true9 vss 10f
cwire_comp9 comp9 vss 10f
cwire_true10 true10 vss 10f
cwire_comp10 comp10 vss 10f
* wide gate straps from the drivers to the fingers
cwire_gate0 gate0 vss 15f
cwire_gate1 gate1 vss 15f
cwire_gate2 gate2 vss 15f
cwire_gate3 gate3 vss 15f
cwire_gate4 gate4 vss 15f
* drain and output straps to their pads
cwire_drain drain vss_pa 30f
cwire_rfout rfout vss 20f
cwire_out test_out vss 5f

.ends
