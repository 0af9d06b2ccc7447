* standalone runs take the kit models and the schematic netlists; signoff replaces both
.include build/spice/kit.spice
.include build/xschem/cfta1.spice
.include build/xschem/cfta2.spice
.include build/xschem/biquad.spice
.include benches/biquad_rig.spice

* BIQUAD on the schematic cells
xdut vdd 0 in lp bp hp br ap c0 c1 c2 c3 c4 biquad
