* supply: total supply current of the biquad without signal, at the 1 MHz setting and at the lowest code that reaches 2 MHz
.include benches/biquad_dut.spice

.control
set num_threads=1
set noaskquit

* 1 MHZ SETTING
set search_target = 1e6
.include benches/biquad_search.spice
alter vcode dc = $search_code
op
let code_1mhz = $search_code
let idd_ua = -i(vdd) * 1e6
print code_1mhz idd_ua

* LOWEST CODE THAT REACHES 2 MHZ
set search_target = 2e6
.include benches/biquad_reach.spice

if $reach_code gt 0
  alter vcode dc = $reach_code
  op
  let code_2mhz = $reach_code
  let idd_2mhz_ua = -i(vdd) * 1e6
  print code_2mhz idd_2mhz_ua
else
  let end_mhz = f0_table[$search_missed] / 1e6
  echo note: no IS code reaches 2 MHz (f0 is $&end_mhz MHz at code $search_missed, the end of the range that the search reached) and idd_2mhz_ua is not printed
end

echo ophel-sizer: deck done
.endc
.end
