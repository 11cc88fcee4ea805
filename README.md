# agate-ladder

agate-ladder is a 4th-order elliptic lowpass ladder filter with no inductors, for the baseband of a microwatt wake-up receiver, together with the Tcl library of Magic layout primitives that it is built from. It is designed on SKY130 with nfet_01v8_lvt and pfet_01v8_lvt devices, cap_mim_m3_1 capacitors and res_xhigh_po resistors, and it runs from 1.2 V. Each inductor of the ladder is a floating simulated inductor of two VD-DIBAs and one grounded capacitor, and each VD-DIBA is made of two multiple-input OTAs.

Three blocks are built from sizing to layout: the multiple-input OTA (mi_ota), the VD-DIBA (vd_diba, with its transconductor mi_ota_gm and its differencing unit mi_ota_diff, two variants of mi_ota) and the bias reference (bias). All three pass DRC, LVS and extraction in the sign-off run. bias meets every row of its own. mi_ota meets all of its rows but `mi_ota_sat_margin_bias_ends`, the saturation margin at the ends of the bias cell's output range. vd_diba meets all of its rows but five: `vd_diba_gm_bandwidth`, the three saturation-margin rows `vd_diba_sat_margin`, `vd_diba_sat_margin_supply_ends` and `vd_diba_sat_margin_bias_ends`, which the transconductor bounds, and `vd_diba_difference_lag_mismatch`. At the cold corners its lag row `vd_diba_difference_lag` holds only from the solved operating point, and fails after a power-up. Every row that is not met stands open in signoff/pending with its best figure. Nine small test cells of the primitive library are signed off with them, so that the sign-off run judges the primitives' DRC and LVS. The other cells, the faults, the views and the studies of the specification are not built yet, and each of them stands as a row in signoff/pending, together with the figures that are not met yet.

## Set-up and use

On a fresh machine, these two commands do all set-up. The first builds every view and signs off the filter, and the second runs the tests.

```
make signoff
make test
```

`make signoff` creates a Python environment in build/venv from requirements.txt, runs the sizing, which writes the schematics and the parameter files into build/, builds every layout with the cell runner (layout/cells/build.tcl), and runs `signoff run signoff/ladder.toml`. `make` alone builds the views without the sign-off run. `make test` creates the same environment if it is missing, and the primitive tests read their GDS back with its klayout module.

The project needs these tools on the machine:

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command: DRC, LVS, extraction and the benches over corners |
| ngspice | every simulation, on one thread a run |
| Magic, netgen, KLayout | layout, extraction, LVS and DRC |
| sky130A in `$PDK_ROOT` (default /opt/pdk) | models, Magic technology and DRC decks |
| Python 3.11 with venv | sizing, bench scripts and tests (numpy, pytest and the klayout module come from requirements.txt) |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, all of which are listed in signoff/pending with their reasons. Every device that the specification names is served by the kit. The 0.35 um res_xhigh_po is instantiated as sky130_fd_pr__res_xhigh_po_0p35, the kit's name for that width.

## Repository

| folder | contents |
| --- | --- |
| sizing/ | Python sizing of every device from the budgets and the kit's models (sizing/mi_ota_diff.py sizes the differencing unit), the schematic writer, and the measurement library that the sizing and the benches share |
| layout/primitives/ | the Magic primitive library (mirror, common-centroid pair, capacitor array, pseudo-resistor, guard ring), its tests and the scripts of its test cells |
| layout/kit/ | the layout kit that every cell uses: rule values, drawing helpers, each cell's shape registry, placement and the route planner |
| layout/cells/ | the floorplan proc of each cell (ota.tcl draws mi_ota and mi_ota_gm), build.tcl, the runner that builds any cell, and the cell build tests |
| benches/ | ngspice decks of the benches, one script for each cell's benches, and bench.py, the plumbing that they share |
| signoff/ | ladder.toml, the locked ladder.limits.toml, and pending |
| doc/ | the design review, the floorplan and a note for each cell (mi_ota, vd_diba, bias) |
| tests/cases/ | own test inputs: the schematics of the primitive test cells, the measurement library's fixture deck and a short extracted netlist for the bench plumbing tests |

The specification's limits and corners are locked in signoff/ladder.limits.toml, which is a copy of the project's lock and must not be edited. The project's own rows for each cell are in signoff/ladder.toml.
