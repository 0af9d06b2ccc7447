* signoff gives .param vdd for each corner; a copy here would override it
.param vdd_level={vdd}
.csparam vdd_level={vdd_level}

* vcm level of the sizing record (ophel_sizer.cells --levels)
.include build/spice/cfta_levels.spice
.csparam record_code={is_code0 + 2 * is_code1 + 4 * is_code2 + 8 * is_code3 + 16 * is_code4}

* SUPPLY
* The supply and the code carry a flat PWL, which a transient may replace with alter.
vdd vdd 0 dc {vdd_level} pwl(0 {vdd_level} 1 {vdd_level})

* IS CODE
* The control block sets the code on vcode alone, and each behavioural source drives one bit of it.
vcode code 0 dc 0 pwl(0 0 1 0)
bc0 c0 0 V = {vdd_level} * (floor(V(code)) - 2 * floor(V(code) / 2))
bc1 c1 0 V = {vdd_level} * (floor(V(code) / 2) - 2 * floor(V(code) / 4))
bc2 c2 0 V = {vdd_level} * (floor(V(code) / 4) - 2 * floor(V(code) / 8))
bc3 c3 0 V = {vdd_level} * (floor(V(code) / 8) - 2 * floor(V(code) / 16))
bc4 c4 0 V = {vdd_level} * (floor(V(code) / 16) - 2 * floor(V(code) / 32))

* NORMAL STATE
* Starting guesses at the levels of the block's own vcm and vref taps, so that the operating point
* of a high code does not begin from the far corners of the loop's nodes.
.nodeset v(xdut.z1)={vref_fraction * vdd_level} v(xdut.z2)={vref_fraction * vdd_level}
.nodeset v(xdut.f1)={vcm_fraction * vdd_level} v(in)={vcm_fraction * vdd_level}

* INPUT AND OUTPUTS
* Current into in, and every output held at vcm and read by its source. The source capacitance
* at in is left at 1 aF, and a control block alters it (to cin_max, for one).
iin 0 in 0 ac 1
cin in 0 1e-18
vlp lp 0 {vcm_level}
vbp bp 0 {vcm_level}
vhp hp 0 {vcm_level}
vbr br 0 {vcm_level}
vap ap 0 {vcm_level}
.csparam held_level={vcm_level}
.csparam block_vcm_level={vcm_fraction * vdd_level}
