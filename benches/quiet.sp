* quiet: low-pass current without input after power-up and after a code step, on the extracted cells
.include benches/biquad_pex_dut.spice

.control
set num_threads=1
set noaskquit

* CODES: the 1 MHz setting and the lowest code that reaches 2 MHz
set search_target = 1e6
.include benches/biquad_search.spice
set quiet_low = $search_code
set search_target = 2e6
.include benches/biquad_reach.spice
setplot const
let code_1mhz = $quiet_low
print code_1mhz
if $reach_code gt 0
  let code_2mhz = $reach_code
  print code_2mhz
else
  echo note: no IS code reaches 2 MHz, so only code 31 is run and lp_pp_ua is not printed
end

* CASES
* Power-up at code 31 and at the 2 MHz code, and a code step from the 1 MHz code to each, first
* with no source capacitance at in and then with the record's maximum.
foreach cin_index 0 1
  if $cin_index eq 0
    alter cin = 1e-18
    set cin_label = c0
  else
    alter cin = cin_max
    set cin_label = cmax
  end

  set quiet_code = 31
  set quiet_name = up31_$cin_label
  .include benches/biquad_quiet.spice

  set quiet_from = $quiet_low
  set quiet_name = step31_$cin_label
  .include benches/biquad_quiet.spice

  if $reach_code gt 0
    set quiet_code = $reach_code
    set quiet_name = up2mhz_$cin_label
    .include benches/biquad_quiet.spice

    set quiet_from = $quiet_low
    set quiet_name = step2mhz_$cin_label
    .include benches/biquad_quiet.spice
  end
end

if $?quiet_broken
  echo note: a case ended before its window and lp_pp_ua is not printed
else
if $reach_code gt 0
  let lp_pp_ua = quiet_worst_ua
  print lp_pp_ua
end
end

echo ophel-sizer: deck done
.endc
.end
