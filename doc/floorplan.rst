Floorplan
=========

The filter's area is budgeted from the pitch that the project's own capacitor
array draws, so every cell's area is recorded here against its share of that
budget. Each area below is ``CELL.area_um2`` from ``signoff run
signoff/ladder.toml``, which measures the cell's GDS.

MIM pitch
---------

The capacitor array (``ladder::cap_array``) places cap_mim_m3_1 units of side w at
a pitch of w + 1.50 um in x and w + 1.78 um in y, plus 0.46 um in y for every
further capacitor name in the array, because each name has its own bottom-plate
track in every row channel. An array of two names, as the CG pairs are, therefore
has a pitch of (w + 1.50) x (w + 2.24) um. This was measured on the extracted
device positions of the primitive tests and of the drawn mi_ota, whose 11.1 um
units sit at 12.60 x 13.34 um.

The kit's Magic generator draws (w + 3.06) x (w + 1.60) um. For 30 um units, of
1.818 pF each in the kit's model at tt, the three pitches give these areas for
the plan's 65 pF of ladder and simulator capacitors:

.. list-table::
   :header-rows: 1

   * - Pitch
     - um2 a unit
     - fF/um2
     - 65 pF, um2
   * - project array, one name
     - 1,001
     - 1.82
     - 35,800
   * - project array, two names
     - 1,016
     - 1.79
     - 36,300
   * - kit generator
     - 1,045
     - 1.74
     - 37,400

The plan's 38,000 um2 for these capacitors therefore holds with the project's
array.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Share of the plan's budget, um2
     - Run
   * - mi_ota
     - 5,323
     - at most about 6,300
     - ``mi_ota.area_um2`` of the sign-off run by .ci/run in a clean clone, the run of the results in the multiple-input OTA note
   * - mi_ota_gm
     - 5,323
     - at most about 6,300, as mi_ota
     - ``mi_ota_gm.area_um2`` of the sign-off run at e256776
   * - mi_ota_diff
     - 5,332
     - at most about 6,300, as mi_ota
     - ``mi_ota_diff.area_um2`` of the sign-off run at 26c9e0e
   * - vd_diba
     - 11,547
     - at most about 12,600 for two OTAs, and Rset within the plan's 13,000 um2
       for resistors
     - ``vd_diba.area_um2`` of the sign-off run at 26c9e0e
   * - bias
     - 4,093
     - part of the plan's 13,000 um2 of resistors, switches and decoder, and of
       its OTA devices
     - ``bias.area_um2`` of the sign-off run at e256776

The mi_ota share is worked out from the plan's area table for one of its eight
OTAs: 1,625 um2 of OTA devices and guard rings (13,000 over eight), four input
pseudo-resistor stacks at about 910 um2 each (31,000 over 34 stacks, 3,650 um2),
and at most 1,000 um2 of Miller and coupling capacitors (8,000 um2 over eight,
of which the VCM decoupling capacitor takes a part). That adds up to at most
about 6,300 um2. The class-AB pseudo-resistor is a single pair, which the plan's
34 stacks do not count. The multiple-input capacitors cost nothing extra, because
they are placed over the stacks, as the plan requires. The drawn cell is 94.24 x
56.49 um, the bounding box of its GDS. Its two CG arrays lie over the four input
stacks, and the Miller and coupling capacitors lie beside them, with the four
segments of rz to their right.

The trim capacitors of mi_ota_gm lie beside its CG arrays, over the upper stacks,
so the cell keeps the size of mi_ota. In vd_diba, OTA2 is placed upside down under
OTA1, so that their transistor rows face one channel. Rset hangs from OTA1's
output wire in the free column between the PMOS rings and the output risers, and
reaches down into that channel, which the script weighs against a column right of
both OTAs and takes for the smaller cell. The bias cell is one long PMOS mirror row of its core
and nine outputs, with the NMOS core, the start-up devices and the reference string
below it.
