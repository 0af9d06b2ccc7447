* noise: input-referred noise of the low-pass output at the 1 MHz setting, 0.1 f0 to 2 f0, with the device groups' shares
.include benches/biquad_dut.spice
.include build/spice/biquad_resnoise.spice
hlp nlp 0 vlp 1

.control
set num_threads=1
set noaskquit
set numdgt = 12
set wr_singlescale
set wr_vecnames
set search_target = 1e6
.include benches/biquad_search.spice
set noise_code = $search_code
.include benches/biquad_noise.spice
setplot const
let code_1mhz = $noise_code
let f0_mhz = f0_table[$noise_code] / 1e6
print code_1mhz f0_mhz
echo ophel-sizer: deck done
.endc
.end
