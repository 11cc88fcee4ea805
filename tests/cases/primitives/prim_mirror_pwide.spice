* prim_mirror_pwide, from the mirror, pair and guard ring tables of the primitive library guide
.subckt prim_mirror_pwide g s d_tail d_c pair_ga pair_gb pair_s pair_da pair_db vdd
Xref g g s vdd sky130_fd_pr__pfet_01v8_lvt w=1.005 l=0.505 m=2
Xtail d_tail g s vdd sky130_fd_pr__pfet_01v8_lvt w=1.005 l=0.505 m=6
Xc d_c g s vdd sky130_fd_pr__pfet_01v8_lvt w=1.005 l=0.505 m=10
Xpa pair_da pair_ga pair_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 m=4
Xpb pair_db pair_gb pair_s vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 m=4
.ends
