* the block netlist over the extracted cells, renamed to biquad_pex (ophel_sizer.pexblock)
.include build/spice/kit.spice
.include build/spice/biquad_pex.spice
.include benches/biquad_rig.spice

* BIQUAD on the extracted cells
xdut vdd 0 in lp bp hp br ap c0 c1 c2 c3 c4 biquad_pex
