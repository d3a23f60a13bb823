.include trigger.spice
.include delay_chain.spice

.subckt scuwa_tx trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout vdd vss vss_pa

* trigger logic, lead-in, closure and mux
xtrigger trig n10 n0 ring test_on en0 en1 en2 en3 en4 tune0 tune1 tune2 tune3 width0 width1 tx_en test_en code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss trigger

* delay chain, folded so that block 10 and the closure sit beside block 1
xchain n0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 n10 code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss delay_chain

* combiner
xcombiner tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 slot0 slot1 slot2 slot3 slot4 vdd vss combiner

* pa drivers
xdriver0 slot0 en0 gate0 vdd vss pa_driver
xdriver1 slot1 en1 gate1 vdd vss pa_driver
xdriver2 slot2 en2 gate2 vdd vss pa_driver
xdriver3 slot3 en3 gate3 vdd vss pa_driver
xdriver4 slot4 en4 gate4 vdd vss pa_driver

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
cwire_slot0 slot0 vss 5f
cwire_slot1 slot1 vss 5f
cwire_slot2 slot2 vss 5f
cwire_slot3 slot3 vss 5f
cwire_slot4 slot4 vss 5f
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
