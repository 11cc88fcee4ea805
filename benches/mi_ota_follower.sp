* mi_ota unity-gain follower through its own multiple-input summing
.include {header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias {ibias}
vin in cm dc {offset} ac 1 sin({offset} {amplitude} {frequency})
xdut in cm cm out out bias vdd 0 mi_ota
rload out cm 750k
cload out 0 1p
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
