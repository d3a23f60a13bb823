.subckt delay_chain n0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 n10 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss

* blocks, abutted as drawn, so each node's wire is inside the drawn block
xblock1 n0 tap1 n1 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock2 n1 tap2 n2 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock3 n2 tap3 n3 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock4 n3 tap4 n4 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock5 n4 tap5 n5 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock6 n5 tap6 n6 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock7 n6 tap7 n7 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock8 n7 tap8 n8 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock9 n8 tap9 n9 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block
xblock10 n9 tap10 n10 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd vss delay_block

.ends
