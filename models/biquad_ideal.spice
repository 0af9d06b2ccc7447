* Ideal ZC-CFTA biquad, bench model

* Port in is the f terminal of CFTA2. Every output is a current that the load must hold
* near ground, so a bench ends each output in a zero-volt source and reads its current.
.subckt biquad_ideal in lp bp hp br ap
+ gm1=52u gm2=52u c1=8.3p c2=8.3p
+ alpha1=1 beta1=1 gamma1=1 alpha2=1 beta2=1 gamma2=1

* CFTA2 LOSSY INTEGRATOR
Vf2 in 0 0
Fz2 0 z2 Vf2 {alpha2}
C2 z2 0 {c2}
Gxp2_f1 0 f1 z2 0 {gamma2*gm2}
Gxn2_f2 in 0 z2 0 {gamma2*gm2}

* CFTA1 LOSSLESS INTEGRATOR
Vf1 f1 0 0
Fz1 0 z1 Vf1 {alpha1}
C1 z1 0 {c1}
Gxn1_f2 in 0 z1 0 {gamma1*gm1}

* LOW-PASS AND BAND-PASS
Gxp1_lp 0 lp z1 0 {gamma1*gm1}
Gxp2_bp 0 bp z2 0 {gamma2*gm2}

* HIGH-PASS
Fzc2_hp 0 hp Vf2 {beta2}

* BAND-REJECT
Gxp1_br 0 br z1 0 {gamma1*gm1}
Fzc2_br 0 br Vf2 {beta2}

* ALL-PASS
Gxp1_ap 0 ap z1 0 {gamma1*gm1}
Gxn2_ap ap 0 z2 0 {gamma2*gm2}
Fzc2_ap 0 ap Vf2 {beta2}
.ends biquad_ideal
