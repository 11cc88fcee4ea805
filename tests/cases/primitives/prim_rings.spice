* prim_rings, from the mirror and guard ring tables of the primitive library guide
* Devices 1 to 3 sit in p-tap rings on the substrate, 4 in the left n-tap
* ring and 5 and 6 in two n-tap rings that share a side.
.subckt prim_rings g1 s1 d1 g2 s2 d2 g3 s3 d3 g4 s4 d4 g5 s5 d5 g6 s6 d6 vss vdd_left vdd_right
X1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2
X2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2
X3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2
X4 d4 g4 s4 vdd_left sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2
X5 d5 g5 s5 vdd_right sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2
X6 d6 g6 s6 vdd_right sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2
.ends
