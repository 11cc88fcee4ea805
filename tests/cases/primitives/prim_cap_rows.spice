* prim_cap_rows, from the capacitor array tables of the primitive library guide
* Dummy and pad units have both plates on one net and are dropped as shorted.
.subckt prim_cap_rows top a b c top2 d e
Xa top a sky130_fd_pr__cap_mim_m3_1 w=4.005 l=4.005 m=3
Xb top b sky130_fd_pr__cap_mim_m3_1 w=4.005 l=4.005 m=5
Xc top c sky130_fd_pr__cap_mim_m3_1 w=4.005 l=4.005 m=5
Xd top2 d sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=2
Xe top2 e sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=3
.ends
