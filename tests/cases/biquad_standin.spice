.subckt biquad vdd vss in lp bp hp br ap is_code[0] is_code[1] is_code[2] is_code[3] is_code[4]
+ gm_base=0 gm_step=6.5u c1=8.3p c2=8.3p idd_base=10u idd_step=6u vin=0.9

* IS CODE, a bit is 1 above half of vdd
Bcode code vss V = u(V(is_code[0],vss) - V(vdd,vss)/2) + 2*u(V(is_code[1],vss) - V(vdd,vss)/2)
+ + 4*u(V(is_code[2],vss) - V(vdd,vss)/2) + 8*u(V(is_code[3],vss) - V(vdd,vss)/2)
+ + 16*u(V(is_code[4],vss) - V(vdd,vss)/2)

* GM1 = GM2
* A negative gm_step makes f0 fall with the code.
Bgm gm vss V = {gm_base} + {gm_step}*V(code,vss)

* SUPPLY
Bdd vdd vss I = {idd_base} + {idd_step}*V(code,vss)

* CFTA2 LOSSY INTEGRATOR
Vf2 in vss {vin}
Fz2 vss z2 Vf2 1
C2 z2 vss {c2}
Bxp2_f1 vss f1 I = V(gm,vss)*V(z2,vss)
Bxn2_f2 in vss I = V(gm,vss)*V(z2,vss)

* CFTA1 LOSSLESS INTEGRATOR
Vf1 f1 vss 0
Fz1 vss z1 Vf1 1
C1 z1 vss {c1}
Bxn1_f2 in vss I = V(gm,vss)*V(z1,vss)

* The first Newton step sees Gm = 0 when gm_base is 0, so each z node gets a path to vss.
* Its conductance is 1e-7 of the smallest Gm the tests use.
Rz1 z1 vss 1e12
Rz2 z2 vss 1e12

* OUTPUTS
Blp vss lp I = V(gm,vss)*V(z1,vss)
Bbp vss bp I = V(gm,vss)*V(z2,vss)
Fhp vss hp Vf2 1
Bbr vss br I = V(gm,vss)*V(z1,vss)
Fbr vss br Vf2 1
Bap vss ap I = V(gm,vss)*(V(z1,vss) - V(z2,vss))
Fap vss ap Vf2 1
.ends biquad
