Design review
=============

The plan of the filter was reviewed before any design work, by working concrete
cases through it. Twelve findings came from that first review (R1 to R12) and two
more from a second reading of the plan and the specification (S1 and S2). This
table is the project's record of each finding: the case that fails, how severe it
is, what was changed, and the bench, row or run that covers it. A finding whose
bench does not exist yet is covered by its ``unbuilt:review:`` row in
signoff/pending until that bench is built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta multiplier of lvt devices and res_xhigh_po rises about 40% in
       current at ff_hot (n UT ln K / R with UT up and R down), which takes the
       filter over its 15 uA.
     - high
     - The reference resistor is trimmed with the filter's code, and the total is
       budgeted at 10 uA at tt.
     - The bias cell's current row and the filter supply bench at every corner
       (``unbuilt:review:R1``).
   * - R2
     - A plain class-AB copy stage gives a z output resistance under 2 R0, which
       costs the ladder 5 dB of gain and drops the stopband to about 22 dB.
     - high
     - At least 10 R0 at every corner, with long or cascoded copy devices, and the
       measured value in the sizing's ladder prediction.
     - The z output resistance row of the VD-DIBA bench (``unbuilt:review:R2``).
   * - R3
     - With the MIM pitch that Magic really draws, the area closes near
       0.17 mm2.
     - high
     - R0 raised to 750 kOhm, MIM placed over other blocks, and dummy rings only
       where a ratio needs them. The area budget uses the pitch of the project's
       own capacitor array.
     - ``mi_ota.area_um2`` of the sign-off run, recorded in doc/floorplan.rst;
       the filter's area rows (``unbuilt:review:R3``).
   * - R4
     - ngspice applies no temperature coefficient to the res_xhigh_po body, so
       the corner runs miss a 2.34:1 spread of RC, and the trim span is too
       narrow.
     - high
     - Eight near-geometric codes over 0.64 to 1.55 of nominal, chosen again at
       the operating temperature.
     - The temperature study with the model card's tc1 and tc2, and the crossing
       runs (``unbuilt:review:R4``).
   * - R5
     - The trim search restores the edge for most errors of a single Rset, so a
       planted degeneration fault escapes the edge row.
     - high
     - The planted fault triples the L2 port-2 Rset in schematic and layout. The
       Rs and L1 case is a known miss of the edge row, caught by the prototype
       comparison.
     - The ``rset_triple`` fault and the prototype comparison fault run
       (``unbuilt:review:R5``).
   * - R6
     - A d_dff register reads code 0 in op, AC and noise, so the trim search
       would measure code 0 every time.
     - high
     - Those benches set the code through a d_dlatch that is transparent at
       t = 0, and the search reads the pins back at op.
     - The trim register bench and the read-back check (``unbuilt:review:R6``).
   * - R7
     - Driving one VD-DIBA from the input, as in the VD-DIBA inductance simulator
       paper, Section 5, makes Rs and L1 a non-floating element.
     - medium
     - Rs and L1 are the two-VD-DIBA floating series L-R simulator, so the filter
       has four VD-DIBAs.
     - The series L-R cell bench, i1 + i2 against i1 (``unbuilt:review:R7``).
   * - R8
     - With every multiple-input gate at 0.6 V, the input pair's tail keeps only
       104 to 158 mV at ss and -40 C.
     - medium
     - The sizing chooses VCM on the saturation margins with the signal, at every
       corner and both supply ends, and holds the tail at 180 mV or more at
       ss_cold and sf_cold at 1.14 V. It picks 0.665 V.
     - The ``mi_ota_sat_margin`` row at every corner and the
       ``mi_ota_sat_margin_supply_ends`` row at 1.14 V and 1.26 V; the filter's
       crossing runs (``unbuilt:review:R8``).
   * - R9
     - A pseudo-resistor sized at ff_hot leaks 2.6 times more at fs_hot, which
       puts the corner near 130 Hz, above the 100 Hz gain reference.
     - medium
     - The stacks are sized at fs_hot, as drawn and with CG at its fs_hot value,
       and the corner is reported at every corner. The sizing picks 12 pairs of
       0.42/20 um.
     - The ``mi_ota_pr_corner`` row at all five corners; the THD rows of the
       filter at fs_hot (``unbuilt:review:R9``).
   * - R10
     - The parallel L-R cell keeps the open integrator of the lossless cell, so
       with both ports on voltage sources node A runs to a rail.
     - medium
     - Every bench of either cell drives port 1 with a current or through a
       resistor and checks node A at op.
     - The op check of both cell benches with its failing case
       (``unbuilt:review:R10``).
   * - R11
     - A mid-rail transmission gate is about ten times more resistive at
       ss_cold and 1.14 V than at tt.
     - medium
     - Each switch is sized for under 1% of its resistor at ss_cold, 1.14 V and
       the worst code.
     - The switch on-resistance row of the trim resistor bench
       (``unbuilt:review:R11``).
   * - R12
     - The time of the whole corner and mismatch run is unknown on a 2-core
       machine.
     - medium
     - Bisecting trim search, shortest THD transient, and a timed run on 2 cores.
     - The timing of the whole run once the filter bench exists
       (``unbuilt:review:R12``).
   * - S1
     - The crossing runs name only 1.14 V and the shortest bench of each block,
       so 1.26 V and the filter's signal performance at the supply ends are never
       simulated.
     - medium
     - The crossing runs take the response, distortion and supply benches of the
       filter at 1.14 V and 1.26 V, at ss with -40 C and at ff with 85 C. The
       multiple-input OTA carries a row at both supply ends.
     - ``mi_ota_sat_margin_supply_ends`` and ``mi_ota_phase_margin_supply_ends``;
       the crossing runs (``unbuilt:study:crossing_runs``,
       ``unbuilt:review:S1``).
   * - S2
     - The input must sit at the internal VCM, which the user is not given. An
       input centred 100 mV below VCM takes the same margin off the tail.
     - medium
     - VCM is brought out on a pin, the input DC level is specified as VCM with a
       tolerance, and the distortion bench runs at both ends of that tolerance.
     - The vcm_buffer cell, the datasheet and the filter's distortion bench
       (``unbuilt:review:S2``).

Runs of the second review's cases
---------------------------------

Both cases of the second review were run on the multiple-input OTA, in its
unity-gain follower with the 200 mVpp, 5 kHz input of the swing bench.

For S1, the swing bench runs at 1.14 V and 1.26 V in the row
``mi_ota_sat_margin_supply_ends``. On the first mi_ota it read 62 mV at sf_cold
and 1.14 V (the input pair device m1). After the resizing recorded in
doc/mi_ota.rst, the sign-off run on the extracted netlist reads at least 103.5 mV
at every corner and both supply ends, and the phase margin row at the supply ends
reads at least 62.5 degrees. The case holds, and the rows carry it.

For S2, the bench mi_ota_swing_low centres the input and its sine 100 mV under
VCM. ``signoff sim signoff/ladder.toml mi_ota_swing_low`` on the extracted netlist
gives a least margin of 69.7 mV at ss_cold, 72.1 mV at fs_hot and 127.7 mV at tt,
against 110.4, 104.1 and 168.9 mV with the input at VCM. The case holds, and it is
left for the VCM pin, the input level of the datasheet and the filter's distortion
bench, none of which exist yet.
