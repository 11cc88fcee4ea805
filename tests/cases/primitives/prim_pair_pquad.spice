* prim_pair_pquad, from the pair and guard ring tables of the primitive library guide
.subckt prim_pair_pquad ga gb s da db vdd
Xa da ga s vdd sky130_fd_pr__pfet_01v8_lvt w=2.37 l=0.745 m=12
Xb db gb s vdd sky130_fd_pr__pfet_01v8_lvt w=2.37 l=0.745 m=12
.ends
