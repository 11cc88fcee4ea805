* prim_pseudo_fold, from the pseudo-resistor tables of the primitive library guide
* Six pairs in series from a to b, gates on the pair middles, n-well on the node after six devices
.subckt prim_pseudo_fold a b mid
X1 n1 n1 a mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X2 n1 n1 n2 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X3 n3 n3 n2 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X4 n3 n3 n4 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X5 n5 n5 n4 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X6 n5 n5 mid mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X7 n7 n7 mid mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X8 n7 n7 n8 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X9 n9 n9 n8 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X10 n9 n9 n10 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X11 n11 n11 n10 mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
X12 n11 n11 b mid sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3.005
.ends
