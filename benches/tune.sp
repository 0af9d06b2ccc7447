* tune: f0 of the biquad at the lowest and at the highest IS code
.include benches/biquad_dut.spice

.control
set num_threads=1
set noaskquit

* LOWEST CODE
set is_code = 1
.include benches/biquad_f0.spice
let f0_low_mhz = bp_f0 / 1e6
print f0_low_mhz

* HIGHEST CODE
set is_code = 31
.include benches/biquad_f0.spice
let f0_high_mhz = bp_f0 / 1e6
print f0_high_mhz

echo ophel-sizer: deck done
.endc
.end
