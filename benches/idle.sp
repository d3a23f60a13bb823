scuwa idle: supply power with no trigger edges, in both resting states of the chain

.include board.sp
.include ../spice/scuwa_tx.spice

* one edge at 100 ns moves the chain into its other resting state; the bond wires and the
* rail ring for about 20 ns a decade after the pulse, so the second state is read 460 ns later
vtrig trig_src 0 pwl(0 0 100n 0 100.1n {vdd})
xdut trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout vdd_port vss vss_pa scuwa_tx

.control
set num_threads=1
save v(vdd_port) v(brd_vdd) i(vstep) i(lx)
tran 100p 600n
* port power plus the pa's current through l_x from the board supply
let ip = -v(vdd_port) * i(vstep) - v(brd_vdd) * i(lx)
meas tran low_power avg ip from=80n to=99n
meas tran high_power avg ip from=560n to=599n
let power_uw = 1e6 * max(low_power, high_power)
let low_uw = 1e6 * low_power
let high_uw = 1e6 * high_power
print low_uw high_uw power_uw
.endc
.end
