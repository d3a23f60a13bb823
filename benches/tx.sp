scuwa tx: whole transmitter from the trigger pin to 50 ohm, both edges, widths 10, 8 and 6

.include board.sp
.include ../spice/scuwa_tx.spice

* one rising and one falling trigger edge, 10 ns apart
vtrig trig_src 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)

xdut trig tune0 tune1 tune2 tune3 width0 width1 tx_en test_en test_out drain rfout vdd_port vss vss_pa scuwa_tx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(antenna) v(vdd_port) v(vss) v(drain) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4)

foreach width 2 1 0
  alterparam width = $width
  reset
  tran 5p 21n
  wrdata tx$width v(antenna) v(vdd_port) v(vss) v(drain) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4)
end
.endc
.end
