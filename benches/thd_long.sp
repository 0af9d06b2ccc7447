* thd: low-pass THD at the 1 MHz setting and at the lowest code that reaches 0.5 MHz, 5 uA peak at f0 / 10 (long form, 8 periods)
.include benches/biquad_dut.spice
ithd 0 in 0 sin(0 0 1e5)

.control
set num_threads=1
set noaskquit
set numdgt = 12
set wr_singlescale
set wr_vecnames
set thd_steps = 256
set thd_periods = 8
.include benches/thd_body.spice
echo ophel-sizer: deck done
.endc
.end
