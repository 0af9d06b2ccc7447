* startup: the bias after slow and fast supply ramps and a dip, and the settling after a code step
.include benches/biquad_dut.spice

* BIAS REPLICAS
* A unit tail and a follower IB unit of each cell, their gates copied from the cells' own lines.
* The tail replica sits at the tail's drain level and the IB replica at the f-node level.
btg1 tg1 0 V = V(xdut.ibias1)
btg2 tg2 0 V = V(xdut.ibias2)
xtail1 td1 tg1 0 0 sky130_fd_pr__nfet_01v8 W={unit_n_w} L={unit_n_l} nf=1
xtail2 td2 tg2 0 0 sky130_fd_pr__nfet_01v8 W={unit_n_w} L={unit_n_l} nf=1
vtd1 td1 0 0.3
vtd2 td2 0 0.3
bpg1 pg1 0 V = V(xdut.xcf1.pbias)
bpg2 pg2 0 V = V(xdut.xcf2.pbias)
xib1 ibd1 pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W={unit_p_w} L={unit_p_l} nf=1
xib2 ibd2 pg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W={unit_p_w} L={unit_p_l} nf=1
vibd1 ibd1 0 {vcm_level}
vibd2 ibd2 0 {vcm_level}

.control
set num_threads=1
set noaskquit

* OPERATING POINT at the record's 1 MHz code
alter vcode dc = $&record_code
op
let tail1 = i(vtd1)
let tail2 = i(vtd2)
let ib1 = -i(vibd1)
let ib2 = -i(vibd2)
let z1 = v(xdut.z1) - v(xdut.vref)
let z2 = v(xdut.z2) - v(xdut.vref)
let f1 = v(xdut.f1) - v(xdut.vcm)
let f2 = v(in) - v(xdut.vcm)
print tail1 tail2 ib1 ib2 z1 z2 f1 f2

* worst figures so far, in the const plot that every later plot sees
setplot const
let tail1_op = op1.tail1
let tail2_op = op1.tail2
let ib1_op = op1.ib1
let ib2_op = op1.ib2
let z1_op = op1.z1
let z2_op = op1.z2
let f1_op = op1.f1
let f2_op = op1.f2
let tail_worst = vector(1) * 0 + 1
let ib_worst = vector(1) * 0 + 1
let level_shift_v = vector(1) * 0
setplot op1

* SUPPLY EVENTS: a slow ramp with a dip after it, then a fast ramp
* Each run starts with the supply at 0 V, and each figure is read where the supply has been flat
* for at least 40 us. A transient takes the code from the PWL of vcode, not from its DC value.
alter @vcode[pwl] = [ 0 $&record_code 1 $&record_code ]
alter @vdd[pwl] = [ 0 0 100u $&vdd_level 150u $&vdd_level 150.2u 0 151.2u 0 151.4u $&vdd_level 240u $&vdd_level ]
tran 0.2u 240u 0 0.5u
set reads = ( 145u 238u )
.include benches/startup_read.spice

alter @vdd[pwl] = [ 0 0 1u $&vdd_level 60u $&vdd_level ]
tran 0.1u 60u 0 0.5u
set reads = ( 58u )
.include benches/startup_read.spice

setplot const
let tail_ratio = tail_worst
let ib_ratio = ib_worst
print tail_ratio ib_ratio level_shift_v

* CODE STEP from 15 to 16 with a DC input of the input peak
* The low-pass output must come within 1 % of its final value; the time is counted in periods
* of f0 at code 16, from 2 us, where the code steps.
set is_code = 16
.include benches/biquad_f0.spice
set f0_16 = $&bp_f0
let stop = 2e-6 + 40 / bp_f0
set stop = $&stop
alter @vdd[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter iin dc = 5e-6
alter vcode dc = 15
alter @vcode[pwl] = [ 0 15 2e-6 15 2.001e-6 16 1 16 ]
* Trapezoidal integration rings on the source currents where the time step changes, by 1.4 %
* in one sample at tt, which the 1 % band would read as a late departure.
option method=gear
tran 2e-9 $stop 0 1e-8
let lp = i(vlp)
let lp_final = lp[length(lp) - 1]
let lp_error = abs(lp - lp_final) / abs(lp_final)
meas tran error_peak max lp_error from=2e-6 to=$stop
if error_peak lt 0.01
  let code_step_periods = 0
else
  meas tran step_left when lp_error=0.01 cross=last
  let code_step_periods = (step_left - 2e-6) * $f0_16
end
print lp_final code_step_periods

echo ophel-sizer: deck done
.endc
.end
