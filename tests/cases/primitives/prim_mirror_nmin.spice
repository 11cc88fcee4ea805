* prim_mirror_nmin, from the mirror and guard ring tables of the primitive library guide
.subckt prim_mirror_nmin g s d g2 s2 d2 vss
Xa d g s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2
Xb d2 g2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=2
.ends
