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
* f0 at code 31 counts only where code 31 powers up quiet, which the AC analysis cannot show.
* The power-up runs with the record's maximum source capacitance at in, and f0 is read without it.
alter cin = cin_max
set quiet_code = 31
set quiet_name = up31_cmax
.include benches/biquad_quiet.spice
alter cin = 1e-18
if $?quiet_broken
  echo note: the power-up at code 31 ended before its window and f0_high_mhz is not printed
else
if quiet_pp_ua le 0.1
  set is_code = 31
  .include benches/biquad_f0.spice
  let f0_high_mhz = bp_f0 / 1e6
  print f0_high_mhz
else
  echo note: code 31 does not power up quiet (pp_up31_cmax_ua above 0.1 uA) and f0_high_mhz is not printed
end
end

echo ophel-sizer: deck done
.endc
.end
