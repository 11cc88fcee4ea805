* prim_pair_nmin, from the pair and guard ring tables of the primitive library guide
.subckt prim_pair_nmin ga gb s da db vss
Xa da ga s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=4
Xb db gb s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=4
.ends
