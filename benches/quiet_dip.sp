* quiet_dip: low-pass current without input after a supply dip at the 1 MHz setting, on the extracted cells
.include benches/biquad_pex_dut.spice

.control
set num_threads=1
set noaskquit

* CODE: the 1 MHz setting
set search_target = 1e6
.include benches/biquad_search.spice
setplot const
set dip_code = $search_code
let code_1mhz = $dip_code
print code_1mhz

* CASES
* Power-up at the 1 MHz code, and a dip of the supply to 0.9 V for 5 us at 20 us, first with no
* source capacitance at in and then with the record's maximum.
foreach cin_index 0 1
  if $cin_index eq 0
    alter cin = 1e-18
    set cin_label = c0
  else
    alter cin = cin_max
    set cin_label = cmax
  end
  set quiet_code = $dip_code
  set quiet_dip = 0.9
  set quiet_name = dip_$cin_label
  .include benches/biquad_quiet.spice
end

if $?quiet_broken
  echo note: a case ended before its window and dip_pp_ua is not printed
else
  let dip_pp_ua = quiet_worst_ua
  print dip_pp_ua
end

echo ophel-sizer: deck done
.endc
.end
