* mi_ota extract cut down to the lines that the bench tests read
.subckt mi_ota inp1 inp2 inn1 inn2 out ibias vdd
+ vss
X0 n1 gp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
X1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X2 a_1# a_1# inp1 a_2# sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
X4 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X5 vdd nd nd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X6 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
X7 tail gp n1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
X3 gn gp sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
.ends mi_ota
