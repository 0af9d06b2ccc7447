* F0 AT IS CODE $search_probe into the table, unless the table holds it already
if f0_table[$search_probe] eq 0
  set is_code = $search_probe
  .include benches/biquad_f0.spice
  let f0_table[$is_code] = bp_f0
end
setplot const
