* cellb, extracted by Magic
.subckt cellb vdd vss p q
X0 q p vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw0 q vss 3.4e-16
.ends cellb
