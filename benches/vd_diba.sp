* vd_diba bench with a simulator's load on w
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ib1 vdd b1 {ibias}
ib2 vdd b2 {ibias}
{sources}
xdut {pins} {cell}
{w_load}
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
