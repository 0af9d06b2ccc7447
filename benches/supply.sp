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
* Code 1 is the answer when its f0 reaches 2 MHz already. Otherwise only a rising f0 can
* reach 2 MHz, at the upper code of the pair that brackets it.
set search_target = 2e6
let first_reaches = f0_table[1] ge $search_target
let last_reaches = f0_table[31] ge $search_target
if first_reaches
  set reaching_code = 1
else
  if last_reaches
    .include benches/biquad_search.spice
    set reaching_code = $search_high
  end
end

if $?reaching_code
  alter vcode dc = $reaching_code
  op
  let code_2mhz = $reaching_code
  let idd_2mhz_ua = -i(vdd) * 1e6
  print code_2mhz idd_2mhz_ua
else
  let first_mhz = f0_table[1] / 1e6
  let last_mhz = f0_table[31] / 1e6
  echo note: no IS code reaches 2 MHz (f0 is $&first_mhz MHz at code 1 and $&last_mhz MHz at code 31) and idd_2mhz_ua is not printed
end

echo ophel-sizer: deck done
.endc
.end
