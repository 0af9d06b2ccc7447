* dr: low-pass input amplitude at 1 % THD over the integrated input noise, at the 1 MHz setting (long form)
.include benches/biquad_dut.spice
.include build/spice/biquad_resnoise.spice
hlp nlp 0 vlp 1
ithd 0 in 0 sin(0 0 1e5)

.control
set num_threads=1
set noaskquit
set numdgt = 12
set wr_singlescale
set wr_vecnames
set thd_steps = 256
set thd_periods = 8
set dr_steps = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 )
.include benches/dr_body.spice
echo ophel-sizer: deck done
.endc
.end
