* cfta: both ZC-CFTA cells at the 1 MHz code, terminals held at their operating levels
* signoff gives .param vdd for each corner; a copy here would override it
.param vdd_level={vdd}

* standalone runs take the kit models and the schematic netlists; signoff replaces both
.include build/spice/kit.spice
.include build/xschem/cfta1.spice
.include build/xschem/cfta2.spice

* levels, bias current and IS code of the sizing record (ophel_sizer.cells --levels)
.include build/spice/cfta_levels.spice

* replicas of the signal-path devices and their margins at the operating point (ophel_sizer.benchgen)
.include build/spice/cfta_replicas.spice

* SUPPLIES AND REFERENCES
vdd1 vdd1 0 {vdd_level}
vdd2 vdd2 0 {vdd_level}
vvcm vcm 0 {vcm_level} ac 0
vvref vref 0 {vref_level}
iib1 vdd1 ibias1 {ibias_level}
iib2 vdd2 ibias2 {ibias_level}

* IS CODE
vc0 c0 0 {is_code0*vdd_level}
vc1 c1 0 {is_code1*vdd_level}
vc2 c2 0 {is_code2*vdd_level}
vc3 c3 0 {is_code3*vdd_level}
vc4 c4 0 {is_code4*vdd_level}

* CFTA1, lossless
xdut1 vdd1 0 ibias1 vcm vref f1 z1 xn1 xp_lp1 xp_br1 xp_ap1 c0 c1 c2 c3 c4 cfta1
iif1 0 f1 0 ac 0
istep1 0 f1 0 pulse(0 1u 50n 1n 1n 1 2)
cin1 f1 0 1e-18
vz1 z1 0 {vref_level} ac 0
vxn1 xn1 0 {vcm_level}
vxp_lp1 xp_lp1 0 {vcm_level}
vxp_br1 xp_br1 0 {vcm_level}
vxp_ap1 xp_ap1 0 {vcm_level}

* CFTA2, lossy
xdut2 vdd2 0 ibias2 vcm vref f2 z2 zc_hp2 zc_br2 zc_ap2 xp2 xn2 xp_bp2 xn_ap2 c0 c1 c2 c3 c4 cfta2
iif2 0 f2 0 ac 0
istep2 0 f2 0 pulse(0 1u 50n 1n 1n 1 2)
cin2 f2 0 1e-18
vz2 z2 0 {vref_level} ac 0
vzc_hp2 zc_hp2 0 {vcm_level}
vzc_br2 zc_br2 0 {vcm_level}
vzc_ap2 zc_ap2 0 {vcm_level}
vxp2 xp2 0 {vcm_level}
vxn2 xn2 0 {vcm_level}
vxp_bp2 xp_bp2 0 {vcm_level}
vxn_ap2 xn_ap2 0 {vcm_level}

.control
set num_threads=1
set noaskquit

* OPERATING POINT
op
let idd1_ua = -i(vdd1) * 1e6
let idd2_ua = -i(vdd2) * 1e6
print idd1_ua idd2_ua

* CURRENT FOLLOWERS: alpha, beta, input resistance
alter iif1 acmag = 1
alter iif2 acmag = 1
ac dec 20 1e3 1e7
let alpha1_v = i(vz1)
let alpha1_v_mag = mag(alpha1_v)
let alpha2_v = i(vz2)
let alpha2_v_mag = mag(alpha2_v)
let beta2_v = i(vzc_hp2)
let beta2_v_mag = mag(beta2_v)
let beta2br_v = i(vzc_br2)
let beta2br_v_mag = mag(beta2br_v)
let beta2ap_v = i(vzc_ap2)
let beta2ap_v_mag = mag(beta2ap_v)
meas ac alpha1 find alpha1_v_mag at=1e4
meas ac alpha2 find alpha2_v_mag at=1e4
meas ac beta2 find beta2_v_mag at=1e4
meas ac beta2_br find beta2br_v_mag at=1e4
meas ac beta2_ap find beta2ap_v_mag at=1e4
let alpha1_ph_v = 180 / PI * cph(alpha1_v)
let alpha1_ph_v_mag = mag(alpha1_ph_v)
let alpha2_ph_v = 180 / PI * cph(alpha2_v)
let alpha2_ph_v_mag = mag(alpha2_ph_v)
meas ac alpha1_ph_1mhz find alpha1_ph_v at=1e6
meas ac alpha2_ph_1mhz find alpha2_ph_v at=1e6
meas ac rin1_ohm find vm(f1) at=1e4
meas ac rin2_ohm find vm(f2) at=1e4

* signed current gains, f to z and to each zc
let gain1_z_v = real(i(vz1))
let gain2_z_v = real(i(vz2))
let gain2_zc_hp_v = real(i(vzc_hp2))
let gain2_zc_br_v = real(i(vzc_br2))
let gain2_zc_ap_v = real(i(vzc_ap2))
meas ac gain1_z find gain1_z_v at=1e4
meas ac gain2_z find gain2_z_v at=1e4
meas ac gain2_zc_hp find gain2_zc_hp_v at=1e4
meas ac gain2_zc_br find gain2_zc_br_v at=1e4
meas ac gain2_zc_ap find gain2_zc_ap_v at=1e4

alter iif1 acmag = 0
alter iif2 acmag = 0

* TRANSCONDUCTORS: x+ current per volt at z
alter vz1 acmag = 1
alter vz2 acmag = 1
ac dec 20 1e3 1e7
let gm1_v = i(vxp_lp1)
let gm1_v_mag = mag(gm1_v)
let gm2_v = i(vxp2)
let gm2_v_mag = mag(gm2_v)
meas ac gm1_s find gm1_v_mag at=1e4
meas ac gm2_s find gm2_v_mag at=1e4
let gm1_us = gm1_s * 1e6
let gm2_us = gm2_s * 1e6
print gm1_us gm2_us
set gm1_val = $&gm1_s
set gm2_val = $&gm2_s

* signed gm of every x output, and its ratio to the unit's Gm (the first x+ output)
let gm1_xn_v = real(i(vxn1))
let gm1_xp_lp_v = real(i(vxp_lp1))
let gm1_xp_br_v = real(i(vxp_br1))
let gm1_xp_ap_v = real(i(vxp_ap1))
let gm2_xp_v = real(i(vxp2))
let gm2_xn_v = real(i(vxn2))
let gm2_xp_bp_v = real(i(vxp_bp2))
let gm2_xn_ap_v = real(i(vxn_ap2))
meas ac gm1_xn_s find gm1_xn_v at=1e4
meas ac gm1_xp_lp_s find gm1_xp_lp_v at=1e4
meas ac gm1_xp_br_s find gm1_xp_br_v at=1e4
meas ac gm1_xp_ap_s find gm1_xp_ap_v at=1e4
meas ac gm2_xp_s find gm2_xp_v at=1e4
meas ac gm2_xn_s find gm2_xn_v at=1e4
meas ac gm2_xp_bp_s find gm2_xp_bp_v at=1e4
meas ac gm2_xn_ap_s find gm2_xn_ap_v at=1e4
let gm1_xn_us = gm1_xn_s * 1e6
let gm1_xp_lp_us = gm1_xp_lp_s * 1e6
let gm1_xp_br_us = gm1_xp_br_s * 1e6
let gm1_xp_ap_us = gm1_xp_ap_s * 1e6
let gm2_xp_us = gm2_xp_s * 1e6
let gm2_xn_us = gm2_xn_s * 1e6
let gm2_xp_bp_us = gm2_xp_bp_s * 1e6
let gm2_xn_ap_us = gm2_xn_ap_s * 1e6
print gm1_xn_us gm1_xp_lp_us gm1_xp_br_us gm1_xp_ap_us gm2_xp_us gm2_xn_us gm2_xp_bp_us gm2_xn_ap_us
let gm1_xn_ratio = gm1_xn_s / gm1_xp_lp_s
let gm1_xp_br_ratio = gm1_xp_br_s / gm1_xp_lp_s
let gm1_xp_ap_ratio = gm1_xp_ap_s / gm1_xp_lp_s
let gm2_xn_ratio = gm2_xn_s / gm2_xp_s
let gm2_xp_bp_ratio = gm2_xp_bp_s / gm2_xp_s
let gm2_xn_ap_ratio = gm2_xn_ap_s / gm2_xp_s
print gm1_xn_ratio gm1_xp_br_ratio gm1_xp_ap_ratio gm2_xn_ratio gm2_xp_bp_ratio gm2_xn_ap_ratio

alter vz1 acmag = 0
alter vz2 acmag = 0

* FOLLOWER LOOPS: f follows vcm with T/(1+T), so T = H/(1-H)
alter vvcm acmag = 1
ac dec 40 1e4 1e10
let t1 = v(f1) / (1 - v(f1))
let t2 = v(f2) / (1 - v(f2))
let t1_mag = mag(t1)
let t2_mag = mag(t2)
let t1_ph = 180 / PI * cph(t1)
let t2_ph = 180 / PI * cph(t2)
meas ac t1_fc when t1_mag=1 fall=last
meas ac t2_fc when t2_mag=1 fall=last
meas ac t1_phc find t1_ph when t1_mag=1 fall=last
meas ac t2_phc find t2_ph when t2_mag=1 fall=last
let pm1_deg = 180 + t1_phc
let pm2_deg = 180 + t2_phc
let fc1_mhz = t1_fc / 1e6
let fc2_mhz = t2_fc / 1e6
print pm1_deg pm2_deg fc1_mhz fc2_mhz

* maximum source capacitance at f
alter cin1 = cin_max
alter cin2 = cin_max
ac dec 40 1e4 1e10
let u1 = v(f1) / (1 - v(f1))
let u2 = v(f2) / (1 - v(f2))
let u1_mag = mag(u1)
let u2_mag = mag(u2)
let u1_ph = 180 / PI * cph(u1)
let u2_ph = 180 / PI * cph(u2)
meas ac u1_phc find u1_ph when u1_mag=1 fall=last
meas ac u2_phc find u2_ph when u2_mag=1 fall=last
let pm1_cmax_deg = 180 + u1_phc
let pm2_cmax_deg = 180 + u2_phc
print pm1_cmax_deg pm2_cmax_deg
alter vvcm acmag = 0

* CURRENT STEP of 1 uA into f, with the maximum source capacitance and without
tran 0.5n 600n
meas tran zs1_end avg i(vz1) from=500n to=600n
meas tran zs2_end avg i(vz2) from=500n to=600n
meas tran zs1_pk max i(vz1) from=50n to=600n
meas tran zs2_pk max i(vz2) from=50n to=600n
let step1_cmax_overshoot_pct = 100 * (zs1_pk - zs1_end) / zs1_end
let step2_cmax_overshoot_pct = 100 * (zs2_pk - zs2_end) / zs2_end
print step1_cmax_overshoot_pct step2_cmax_overshoot_pct
alter cin1 = 1e-18
alter cin2 = 1e-18
tran 0.5n 600n
meas tran zt1_end avg i(vz1) from=500n to=600n
meas tran zt2_end avg i(vz2) from=500n to=600n
meas tran zt1_pk max i(vz1) from=50n to=600n
meas tran zt2_pk max i(vz2) from=50n to=600n
let step1_overshoot_pct = 100 * (zt1_pk - zt1_end) / zt1_end
let step2_overshoot_pct = 100 * (zt2_pk - zt2_end) / zt2_end
print step1_overshoot_pct step2_overshoot_pct

* HEADROOM at the 5 uA peak output, both signs, for each cell in turn
* z is stepped by 5 uA/Gm and corrected once with the measured current, because a
* DC sweep of this netlist needs gmin stepping at every point and is far slower.
* Values are carried between operating points in variables, since each op is a new plot.
set probes = ( vxp_lp1 vxp2 )
set gains = ( $gm1_val $gm2_val )
set sides = ( hi lo )
set signs = ( 1 -1 )
foreach n 1 2
  set probe = $probes[$n]
  foreach k 1 2
    set side = $sides[$k]
    let dz = $signs[$k] * 5e-6 / $gains[$n]
    let zv = vref_level + dz
    alter vz{$n} dc = $&zv
    set dz_val = $&dz
    op
    let dz = $dz_val * 5e-6 / abs(i($probe))
    let zv = vref_level + dz
    alter vz{$n} dc = $&zv
    op
    let out = i($probe) * 1e6
    let tail = v(xdut{$n}.sa3) - @m.xr{$n}_mta_3_0.msky130_fd_pr__nfet_01v8[vdsat]
    let drain = v(xdut{$n}.da) - v(xdut{$n}.sa3) - @m.xr{$n}_ma1_3_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    set iout_{$side} = $&out
    set tail_{$side} = $&tail
    set drain_{$side} = $&drain
  end
  alter vz{$n} dc = vref_level
  let iout{$n}_hi_ua = $iout_hi
  let iout{$n}_lo_ua = $iout_lo
  let tail{$n}_margin_v = ($tail_hi + $tail_lo - abs($tail_hi - $tail_lo)) / 2
  let drain{$n}_margin_v = ($drain_hi + $drain_lo - abs($drain_hi - $drain_lo)) / 2
  print iout{$n}_hi_ua iout{$n}_lo_ua tail{$n}_margin_v drain{$n}_margin_v
end

echo ophel-sizer: deck done
.endc
.end
