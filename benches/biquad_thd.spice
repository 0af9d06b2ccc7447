* LOW-PASS RECORD at IS code $thd_code, $thd_amplitude A peak at f0 / 10, into $thd_file
* The step is fixed at 1/$thd_steps of the stimulus period, and the run settles for one period
* before the record of $thd_periods whole periods, which the post script takes to a coherent FFT.
if f0_table[$thd_code] eq 0
  set is_code = $thd_code
  .include benches/biquad_f0.spice
  let f0_table[$thd_code] = bp_f0
end
setplot const
let f_sig_hz = f0_table[$thd_code] / 10
let amplitude_a = $thd_amplitude
let thd_code = $thd_code
let thd_step = 1 / ($thd_steps * f_sig_hz)
let thd_start = 1 / f_sig_hz
let thd_stop = ($thd_periods + 1) / f_sig_hz
set thd_step_val = $&thd_step
set thd_start_val = $&thd_start
set thd_stop_val = $&thd_stop
print f_sig_hz amplitude_a thd_code > {$thd_file}.meta

alter vcode dc = $thd_code
alter @vcode[pwl] = [ 0 $thd_code 1 $thd_code ]
alter @ithd[sin] = [ 0 $&amplitude_a $&f_sig_hz ]
tran $thd_step_val $thd_stop_val $thd_start_val $thd_step_val
let lp_a = i(vlp)
linearize lp_a
wrdata {$thd_file}.txt lp_a
alter @ithd[sin] = [ 0 0 $&f_sig_hz ]
