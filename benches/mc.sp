* mc: f0 and Q at the IS code of the 1 MHz setting at tt, one mismatch sample a run
.include benches/biquad_dut.spice
.include build/spice/biquad_nodeset.spice

.control
set num_threads=1
set noaskquit
set is_code = $&record_code
set f0_sweep = ( 1e5 1e7 )
.include benches/biquad_f0.spice
let code = $is_code
let f0_mhz = bp_f0 / 1e6
let q = bp_f0 / (bp_hi - bp_lo)
print code f0_mhz q
echo ophel-sizer: deck done
.endc
.end
