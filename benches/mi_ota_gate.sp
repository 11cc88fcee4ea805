* mi_ota multiple-input gates driven by a test current, with the OTA unbiased
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias 0
vinp1 inp1 cm dc 0
vinp2 inp2 cm dc 0
vinn1 inn1 cm dc 0
vinn2 inn2 cm dc 0
itest 0 {gate} dc 0 ac 1
xdut inp1 inp2 inn1 inn2 out bias vdd 0 gp gn mi_ota_probe
rload out cm {r0}
cload out 0 {load_c}
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
