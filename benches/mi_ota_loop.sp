* mi_ota loop gain, broken at the feedback input
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias {ibias}
xdut cm cm cm fb out bias vdd 0 mi_ota
vinject fb out dc 0 ac 1
iinject 0 fb dc 0 ac 0
rload out cm {r0}
cload out 0 {load_c}
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
