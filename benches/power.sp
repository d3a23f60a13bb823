scuwa power: average supply power at 10 MHz pulse rate, code 15

.include board.sp
.param code=15
.include ../spice/scuwa_tx.spice

* a trigger edge every 100 ns, four pulses inside the 400 ns window
vtrig trig_src 0 pulse(0 {vdd} 50n 100p 100p 99.9n 200n)
xdut trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout vdd_port vss vss_pa scuwa_tx

.control
set num_threads=1
save v(vdd_port) v(brd_vdd) i(vstep) i(lx)
tran 20p 430n
let ip = -v(vdd_port) * i(vstep) - v(brd_vdd) * i(lx)
meas tran power avg ip from=30n to=430n
let average_uw = 1e6 * power
print average_uw
.endc
.end
