* prim_cap_min, from the capacitor array tables of the primitive library guide
.subckt prim_cap_min top a
X1 top a sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
.ends
