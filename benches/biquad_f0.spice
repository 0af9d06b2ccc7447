* F0 AT IS CODE $is_code
* f0 is the geometric mean of the band-pass -3 dB points, which is exact for a second-order
* band-pass, and the points are interpolated between grid frequencies.
* The sweep runs from 10 kHz to 100 MHz unless the deck names a narrower one.
if $?f0_sweep = 0
  set f0_sweep = ( 1e4 1e8 )
end
alter vcode dc = $is_code
ac dec 100 $f0_sweep[1] $f0_sweep[2]
let bp_mag = mag(i(vbp))
meas ac bp_peak max bp_mag
let bp_edge = bp_peak / sqrt(2)
let bp_last = length(bp_mag) - 1
if (bp_mag[0] ge bp_edge) + (bp_mag[bp_last] ge bp_edge)
  echo Error: the band-pass -3 dB points of IS code $is_code lie outside the sweep
  quit 1
end
meas ac bp_lo when bp_mag=bp_edge rise=1
meas ac bp_hi when bp_mag=bp_edge fall=last
let bp_f0 = sqrt(bp_lo * bp_hi)
echo f0 at IS code $is_code: $&bp_f0 Hz
