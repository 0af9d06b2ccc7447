** toy block over two cells, in the form xschem writes
.subckt toyblock vdd vss a b
*.PININFO vdd:B vss:B a:I b:O
x1 vdd vss a mid cella
x2 vdd vss mid
+ b cellb
XM1 b a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
