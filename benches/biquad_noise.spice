* INPUT NOISE of the low-pass output at IS code $noise_code, from 0.1 f0 to 2 f0
* hlp reads the output current as a voltage, 1 V per A, and ngspice refers it to iin. The
* analysis leaves the totals by device as the current plot, after the plot of the densities.
* ngspice integrates the input noise with the gain of each interval's upper end, which needs
* 200 points a decade to come within 1 % of the exact integral at the low-pass roll-off.
if f0_table[$noise_code] eq 0
  set is_code = $noise_code
  .include benches/biquad_f0.spice
  let f0_table[$noise_code] = bp_f0
end
setplot const
let noise_low = 0.1 * f0_table[$noise_code]
let noise_high = 2 * f0_table[$noise_code]
set noise_low_val = $&noise_low
set noise_high_val = $&noise_high
alter vcode dc = $noise_code
noise v(nlp) iin dec 200 $noise_low_val $noise_high_val 1
print all > noise_totals.txt
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
