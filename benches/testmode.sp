scuwa testmode: ring start and divided ring frequency

.include board.sp
.param code=15 tx_en=0 test_en=1 test_at=5n
.include ../spice/scuwa_tx.spice

vtrig trig_src 0 0
xdut trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout vdd_port vss vss_pa scuwa_tx

.control
set num_threads=1
save v(test_out) v(vss) v(vdd_port)
* the row needs the first divided edge within 200 ns; the ring is read over the two divided
* periods that follow it, which fit at code 15 and ss (94 ns each, 170 MHz ring)
tran 50p 210n
let half = v(vdd_port)[0] / 2
meas tran first_edge when v(test_out)=$&half cross=1 from=5.3n
meas tran divided_end when v(test_out)=$&half cross=5 from=5.3n
let start_ns = 1e9 * (first_edge - 5.3e-9)
let ring_mhz = 1e-6 * 16 * 2 / (divided_end - first_edge)
print start_ns ring_mhz
.endc
.end
