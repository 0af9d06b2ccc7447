* THD AT THE 1 MHZ SETTING
set search_target = 1e6
.include benches/biquad_search.spice
set thd_code = $search_code
set thd_amplitude = 5e-6
set thd_file = thd_1mhz
.include benches/biquad_thd.spice

* THD AT THE LOWEST CODE THAT REACHES 0.5 MHZ
set search_target = 0.5e6
.include benches/biquad_reach.spice
if $reach_code eq 0
  echo Error: no IS code reaches 0.5 MHz
  quit 1
end
set thd_code = $reach_code
set thd_file = thd_low
.include benches/biquad_thd.spice
