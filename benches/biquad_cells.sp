* biquad_cells: the two ZC-CFTA cells wired as the biquad, plain capacitors, ideal bias, tt
.param vdd_level=1.8

* the kit, the cell netlists and the record's levels, capacitors and codes (ophel_sizer.check)
.include build/spice/kit.spice
.include build/xschem/cfta1.spice
.include build/xschem/cfta2.spice
.include build/spice/biquad_levels.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd_level}
vddg vddg 0 {vdd_level}
vvcm vcm 0 {vcm_level}
vvref vref 0 {vref_level}
iib1 vdd ibias1 {ibias_level}
iib2 vdd ibias2 {ibias_level}
iibg1 vddg ibiasg1 {ibias_level}
iibg2 vddg ibiasg2 {ibias_level}

* IS CODE
vc0 c0 0 {is_code0*vdd_level}
vc1 c1 0 {is_code1*vdd_level}
vc2 c2 0 {is_code2*vdd_level}
vc3 c3 0 {is_code3*vdd_level}
vc4 c4 0 {is_code4*vdd_level}

* BIQUAD: in is the f terminal of CFTA2, every output is held at vcm and read by its source
xcf2 vdd 0 ibias2 vcm vref in z2 hp br ap f1 in bp ap c0 c1 c2 c3 c4 cfta2
xcf1 vdd 0 ibias1 vcm vref f1 z1 in lp br ap c0 c1 c2 c3 c4 cfta1
cz1 z1 0 {c1_value}
cz2 z2 0 {c2_value}
iin 0 in 0 ac 1
vlp lp lpv 0
vbp bp bpv 0
vhp hp hpv 0
vbr br brv 0
vap ap apv 0
elp lpv 0 vcm 0 1
ebp bpv 0 vcm 0 1
ehp hpv 0 vcm 0 1
ebr brv 0 vcm 0 1
eap apv 0 vcm 0 1
* noiseless sense of the low-pass current, 1 V per A
hlp lpsense 0 vlp 1

* GM PROBES: a second copy of each cell with z driven at vref and its outputs at vcm
xg1 vddg 0 ibiasg1 vcm vref fg1 zg1 xng1 xplg1 xpbg1 xpag1 c0 c1 c2 c3 c4 cfta1
xg2 vddg 0 ibiasg2 vcm vref fg2 zg2 zhg2 zbg2 zag2 xpg2 xng2 xpbpg2 xnapg2 c0 c1 c2 c3 c4 cfta2
vzg1 zg1 0 {vref_level} ac 1
vzg2 zg2 0 {vref_level} ac 1
vxng1 xng1 0 {vcm_level}
vxplg1 xplg1 0 {vcm_level}
vxpbg1 xpbg1 0 {vcm_level}
vxpag1 xpag1 0 {vcm_level}
vzhg2 zhg2 0 {vcm_level}
vzbg2 zbg2 0 {vcm_level}
vzag2 zag2 0 {vcm_level}
vxpg2 xpg2 0 {vcm_level}
vxng2 xng2 0 {vcm_level}
vxpbpg2 xpbpg2 0 {vcm_level}
vxnapg2 xnapg2 0 {vcm_level}
iifg1 0 fg1 0
iifg2 0 fg2 0

.control
set num_threads=1
set noaskquit

* SUPPLY of the biquad at the 1 MHz code, both ibias sources included
op
let idd_ua = -i(vdd) * 1e6
print idd_ua

* F0, Q AND BW from the band-pass -3 dB points
ac dec 200 2e4 5e7
let bp_mag = mag(i(vbp))
meas ac bp_peak max bp_mag
let bp_edge = bp_peak / sqrt(2)
meas ac f_lo when bp_mag=bp_edge rise=1
meas ac f_hi when bp_mag=bp_edge fall=1
let f0_hz = sqrt(f_lo * f_hi)
let q = f0_hz / (f_hi - f_lo)
let bw_hz = f_hi - f_lo
print f0_hz q bw_hz

* GM of each cell at the 1 MHz code, x+ current per volt at z
let gm1_1mhz_v = real(i(vxplg1))
let gm2_1mhz_v = real(i(vxpg2))
meas ac gm1_1mhz_s find gm1_1mhz_v at=1e5
meas ac gm2_1mhz_s find gm2_1mhz_v at=1e5
let gm1_1mhz_us = gm1_1mhz_s * 1e6
let gm2_1mhz_us = gm2_1mhz_s * 1e6
print gm1_1mhz_us gm2_1mhz_us
let gm1_xn_v = real(i(vxng1))
let gm2_xn_v = real(i(vxng2))
meas ac gm1_xn_1mhz_s find gm1_xn_v at=1e5
meas ac gm2_xn_1mhz_s find gm2_xn_v at=1e5
let gm1_xn_1mhz_us = gm1_xn_1mhz_s * 1e6
let gm2_xn_1mhz_us = gm2_xn_1mhz_s * 1e6
print gm1_xn_1mhz_us gm2_xn_1mhz_us

* INPUT NOISE of the low-pass response from 0.1 f0 to 2 f0
let band_lo = 0.1 * f0_hz
let band_hi = 2 * f0_hz
set band_lo_val = $&band_lo
set band_hi_val = $&band_hi
noise v(lpsense) iin dec 100 $band_lo_val $band_hi_val
setplot noise2
let noise_na = inoise_total * 1e9
print noise_na
setplot noise1
let in_density = inoise_spectrum
setplot ac1

* GM at the lowest code
alter vc0 dc = low_v0
alter vc1 dc = low_v1
alter vc2 dc = low_v2
alter vc3 dc = low_v3
alter vc4 dc = low_v4
ac lin 1 1e5 1e5
let gm1_lowest_us = real(i(vxplg1)) * 1e6
let gm2_lowest_us = real(i(vxpg2)) * 1e6
print gm1_lowest_us gm2_lowest_us

echo ophel-sizer: deck done
.endc
.end
