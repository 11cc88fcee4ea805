* vd_diba bench with the load of a lossless simulator on w
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ib1 vdd b1 {ibias}
ib2 vdd b2 {ibias}
{sources}
xdut {pins} {cell}
rsim w node_a {r0}
csim node_a cm {c_sim}
cnext w cm {c_next}
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
