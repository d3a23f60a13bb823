scuwa delay_block: tau at codes 0, 8 and 15 and supply sensitivity

.param supply={vdd}
.param code=8
.param tb0={code-2*floor(code/2)}
.param tb1={floor(code/2)-2*floor(code/4)}
.param tb2={floor(code/4)-2*floor(code/8)}
.param tb3={floor(code/8)-2*floor(code/16)}

vsupply vdd 0 {supply}
* the chain's own supply, so that its energy is read apart from the readers
vchain chain_vdd 0 {supply}

* code bits and complements, as the trigger block buffers them
vt0 tune0 0 {tb0*supply}
vt1 tune1 0 {tb1*supply}
vt2 tune2 0 {tb2*supply}
vt3 tune3 0 {tb3*supply}
vb0 tune0_b 0 {(1-tb0)*supply}
vb1 tune1_b 0 {(1-tb1)*supply}
vb2 tune2_b 0 {(1-tb2)*supply}
vb3 tune3_b 0 {(1-tb3)*supply}

* edge source, buffer and a lead-in block so that block 1 sees an rc edge
* half period long enough for ten blocks at code 15 at ss (near 270 ps each); codes up to 4
* take under 2 ns through the chain at ss, so they run on a shorter edge to save cpu
.param window={code < 5 ? 2.4n : 3.8n}
vedge edge_src 0 pulse(0 {supply} 0.2n 100p 100p {window} {2*window+0.4n})
xbuf edge_src 0 0 vdd vdd edge sky130_fd_sc_hd__buf_4
xlead edge lead_tap n0 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block
clead_tap lead_tap 0 6f

* chain with its real tap loads and a copy of block 1 as the end load
.include ../spice/delay_chain.spice
xchain n0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 n10 tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b chain_vdd 0 delay_chain
xend n10 end_tap end_node tune0 tune1 tune2 tune3 tune0_b tune1_b tune2_b tune3_b vdd 0 delay_block

* readers, edge copies and slot stages; the slots are disabled, since only the readers load the taps
xdriver1 read1 true1 comp1 vdd 0 pa_driver
xdriver2 read2 true2 comp2 vdd 0 pa_driver
xdriver3 read3 true3 comp3 vdd 0 pa_driver
xdriver4 read4 true4 comp4 vdd 0 pa_driver
xdriver5 read5 true5 comp5 vdd 0 pa_driver
xdriver6 read6 true6 comp6 vdd 0 pa_driver
xdriver7 read7 true7 comp7 vdd 0 pa_driver
xdriver8 read8 true8 comp8 vdd 0 pa_driver
xdriver9 read9 true9 comp9 vdd 0 pa_driver
xdriver10 read10 true10 comp10 vdd 0 pa_driver
xcomb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 read1 read2 read3 read4 read5 read6 read7 read8 read9 read10 true1 true2 true3 true4 true5 true6 true7 true8 true9 true10 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 0 0 0 0 0 gate0 gate1 gate2 gate3 gate4 vdd 0 combiner
ctrue1 true1 0 10f
ccomp1 comp1 0 10f
ctrue2 true2 0 10f
ccomp2 comp2 0 10f
ctrue3 true3 0 10f
ccomp3 comp3 0 10f
ctrue4 true4 0 10f
ccomp4 comp4 0 10f
ctrue5 true5 0 10f
ccomp5 comp5 0 10f
ctrue6 true6 0 10f
ccomp6 comp6 0 10f
ctrue7 true7 0 10f
ccomp7 comp7 0 10f
ctrue8 true8 0 10f
ccomp8 comp8 0 10f
ctrue9 true9 0 10f
ccomp9 comp9 0 10f
ctrue10 true10 0 10f
ccomp10 comp10 0 10f

.control
set num_threads=1
save v(tap2) v(tap8) v(tap3) v(tap4) v(vdd) i(vchain)

* tau is the mean stage delay from tap 2 to tap 8 over both edges
define taustage(a, b) (a + b) / 12

let tau = vector(8)
let skew = vector(8)
let energy = vector(8)
let index = 0
foreach code 0 1 2 3 4 8 9 15
  alterparam code = $code
  reset
  set stop = 8.1n
  set falling = 4.1n
  if $code < 5
    set stop = 5.3n
    set falling = 2.7n
  end
  tran 5p $stop
  let half = v(vdd)[0] / 2
  meas tran rise_start when v(tap2)=$&half cross=1 td=0.2n
  meas tran rise_end when v(tap8)=$&half cross=1 td=0.2n
  meas tran fall_start when v(tap2)=$&half cross=1 td=$falling
  meas tran fall_end when v(tap8)=$&half cross=1 td=$falling
  meas tran odd_start when v(tap3)=$&half cross=1 td=0.2n
  meas tran odd_end when v(tap4)=$&half cross=1 td=0.2n
  let tau[index] = 1e12 * taustage(rise_end - rise_start, fall_end - fall_start)
  let skew[index] = 1e12 * (odd_end - odd_start) - tau[index]
  * ten blocks, each passing one rising and one falling edge
  meas tran chain_charge integ i(vchain) from=0.1n to=$stop
  let energy[index] = -1e12 * chain_charge * v(vdd)[0] / 20
  let index = index + 1
end

* codes 0 1 2 3 4 8 9 15 sit at indices 0 to 7
let tau0_ps = tau[0]
let tau8_ps = tau[5]
let tau15_ps = tau[7]
let step0_pct = 100 * (tau[1] - tau[0]) / tau[0]
let steps = vector(5)
let steps[0] = step0_pct
let steps[1] = 100 * (tau[2] - tau[1]) / tau[1]
let steps[2] = 100 * (tau[3] - tau[2]) / tau[2]
let steps[3] = 100 * (tau[4] - tau[3]) / tau[3]
let steps[4] = 100 * (tau[6] - tau[5]) / tau[5]
let step_max_pct = vecmax(abs(steps))
let skew3_ps = skew[3]
let skew8_ps = skew[5]
let range_ratio = tau[7] / tau[0]
let energy8_pj = energy[5]
let energy15_pj = energy[7]
print tau0_ps tau8_ps tau15_ps step0_pct step_max_pct skew3_ps skew8_ps range_ratio energy8_pj energy15_pj

* supply sensitivity from 1.7 to 1.9 V, against the mean of both ends
setplot const
let sens = vector(3)
let slow = vector(3)
let index = 0
foreach code 0 8 15
  alterparam code = $code
  set stop = 8.1n
  set falling = 4.1n
  if $code < 5
    set stop = 5.3n
    set falling = 2.7n
  end
  alterparam supply = 1.7
  reset
  tran 5p $stop
  let half = v(vdd)[0] / 2
  meas tran rise_start when v(tap2)=$&half cross=1 td=0.2n
  meas tran rise_end when v(tap8)=$&half cross=1 td=0.2n
  meas tran fall_start when v(tap2)=$&half cross=1 td=$falling
  meas tran fall_end when v(tap8)=$&half cross=1 td=$falling
  let slow[index] = taustage(rise_end - rise_start, fall_end - fall_start)
  alterparam supply = 1.9
  reset
  tran 5p $stop
  let half = v(vdd)[0] / 2
  meas tran rise_start when v(tap2)=$&half cross=1 td=0.2n
  meas tran rise_end when v(tap8)=$&half cross=1 td=0.2n
  meas tran fall_start when v(tap2)=$&half cross=1 td=$falling
  meas tran fall_end when v(tap8)=$&half cross=1 td=$falling
  let fast = taustage(rise_end - rise_start, fall_end - fall_start)
  let sens[index] = 100 * (slow[index] - fast) / (slow[index] + fast)
  let index = index + 1
end
let sens0_pct = sens[0]
let sens8_pct = sens[1]
let sens15_pct = sens[2]
let sens_pct = vecmax(sens)
print sens0_pct sens8_pct sens15_pct sens_pct
.endc
.end
