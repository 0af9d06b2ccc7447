* ac: the biquad at its 1 MHz setting, f0 and Q, and every response at five multiples of f0
.include benches/biquad_dut.spice

.control
set num_threads=1
set noaskquit

* 1 MHZ SETTING
set search_target = 1e6
.include benches/biquad_search.spice
set is_code = $search_code
.include benches/biquad_f0.spice
let code_1mhz = $is_code
let f0_mhz = bp_f0 / 1e6
let q = bp_f0 / (bp_hi - bp_lo)
print code_1mhz f0_mhz q

* Q FROM THE LOW-PASS PEAKING
* A second-order low-pass peaks at Q / sqrt(1 - 1/(4 Q^2)) times its DC value, solved here for Q.
* The lowest grid frequency stands for DC.
let lp_mag = mag(i(vlp))
let peaking = vecmax(lp_mag) / lp_mag[0]
if peaking gt 1
  let q_lp = sqrt((peaking^2 + peaking * sqrt(peaking^2 - 1)) / 2)
  print q_lp
else
  echo note: the low-pass response does not peak (Q of 0.707 or less) and q_lp is not printed
end

* RESPONSES AT 0.1, 0.5, 1, 2 AND 10 F0, in dB of the input current
* Real and imaginary parts are interpolated apart, so that a notch between grid points keeps its depth.
* A label held in a variable is read as a number (0p1 as 0), so labels come from foreach only.
set multiples = ( 0.1 0.5 1 2 10 )
foreach out lp bp hp br ap
  let out_re = real(i(v{$out}))
  let out_im = imag(i(v{$out}))
  set n = 1
  foreach label 0p1 0p5 1 2 10
    let at_hz = $multiples[$n] * bp_f0
    set at_val = $&at_hz
    meas ac out_re_at find out_re at=$at_val
    meas ac out_im_at find out_im at=$at_val
    let {$out}_db_{$label} = db(sqrt(out_re_at^2 + out_im_at^2))
    print {$out}_db_{$label}
    let next = $n + 1
    set n = $&next
  end
end

* ALL-PASS RIPPLE up to 2 f0, against the all-pass level at the lowest grid frequency
let ap_db = db(i(vap))
let ap_deviation = abs(ap_db - ap_db[0])
let band_start = real(frequency[0])
let band_end = 2 * bp_f0
set band_start_val = $&band_start
set band_end_val = $&band_end
meas ac ap_worst max ap_deviation from=$band_start_val to=$band_end_val
let ap_ripple_db = ap_worst
print ap_ripple_db

echo ophel-sizer: deck done
.endc
.end
