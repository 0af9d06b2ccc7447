* 1 MHZ SETTING AND ITS NOISE
set search_target = 1e6
.include benches/biquad_search.spice
set noise_code = $search_code
.include benches/biquad_noise.spice
setplot const
let code_1mhz = $search_code
print code_1mhz

* AMPLITUDE SEARCH
* The amplitude of step n is 4 uA peak times 2^(n/4), and one record is written for each step. The run stops at the first record whose THD, from a DFT at the harmonics,
* lies 2 dB past 1 %, so that the post script's own FFT finds the crossing between two records.
set thd_code = $search_code
set dr_count = 0
foreach step $dr_steps
  setplot const
  let dr_amplitude = 4e-6 * 2 ^ ($step / 4)
  set thd_amplitude = $&dr_amplitude
  set thd_file = dr_{$step}
  .include benches/biquad_thd.spice

  let samples = length(lp_a) - 1
  let phase = 2 * pi * const.f_sig_hz * time[0, samples - 1]
  let record = lp_a[0, samples - 1]
  let fundamental = sqrt(mean(record * cos(phase)) ^ 2 + mean(record * sin(phase)) ^ 2)
  let harmonic_power = 0
  foreach order 2 3 4 5 6 7 8 9 10
    let harmonic_power = harmonic_power + mean(record * cos($order * phase)) ^ 2 + mean(record * sin($order * phase)) ^ 2
  end
  let estimate_db = 10 * log10(harmonic_power) - 20 * log10(fundamental)
  echo amplitude step $step: THD estimate $&estimate_db dB
  if estimate_db gt -38
    break
  end
end
