scuwa delay_block alone: stage delay at code 8 of the block in a short abutted chain

.param supply={vdd}

vsupply vdd 0 {supply}

* code 8, as the trigger block buffers it
vt0 tune0 0 0
vt1 tune1 0 0
vt2 tune2 0 0
vt3 tune3 0 {supply}
vb0 tune0_b 0 {supply}
vb1 tune1_b 0 {supply}
vb2 tune2_b 0 {supply}
vb3 tune3_b 0 0

* edge source and kit buffer
vedge edge_src 0 pulse(0 {supply} 0.2n 100p 100p 3n 10n)
xbuf edge_src 0 0 vdd vdd edge sky130_fd_sc_hd__buf_4

* lead-in block, six blocks and an end load, abutted as drawn, so no wire load sits between them
xlead edge tap0 n0 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xblock1 n0 tap1 n1 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xblock2 n1 tap2 n2 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xblock3 n2 tap3 n3 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xblock4 n3 tap4 n4 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xblock5 n4 tap5 n5 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xblock6 n5 tap6 n6 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
xend n6 tap7 n7 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block

* the combiner's reader on every tap
xreadp0 read0 tap0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn0 read0 tap0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp1 read1 tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn1 read1 tap1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp2 read2 tap2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn2 read2 tap2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp3 read3 tap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn3 read3 tap3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp4 read4 tap4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn4 read4 tap4 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp5 read5 tap5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn5 read5 tap5 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp6 read6 tap6 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn6 read6 tap6 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreadp7 read7 tap7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 ad=1.957 as=3.915 pd=14.08 ps=28.16
xreadn7 read7 tap7 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
save v(tap2) v(tap6) v(vdd)
tran 1p 6.5n

* first and second crossings, so that a slow stage still pairs each edge with its own
let half = v(vdd)[0] / 2
meas tran rise_start when v(tap2)=$&half cross=1
meas tran rise_end when v(tap6)=$&half cross=1
meas tran fall_start when v(tap2)=$&half cross=2
meas tran fall_end when v(tap6)=$&half cross=2

* four stages from tap 2 to tap 6, named by the buffer's edge
let rise8_ps = 1e12 * (rise_end - rise_start) / 4
let fall8_ps = 1e12 * (fall_end - fall_start) / 4
let tau8_ps = (rise8_ps + fall8_ps) / 2
print rise8_ps fall8_ps tau8_ps
.endc
.end
