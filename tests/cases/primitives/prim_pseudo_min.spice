* prim_pseudo_min, from the pseudo-resistor tables of the primitive library guide
* With one pair the middle node is the pair's shared diffusion.
.subckt prim_pseudo_min a b mid
X1 mid mid a mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X2 mid mid b mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends
