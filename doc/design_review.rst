Design review
=============

The plan of the filter was reviewed before any design work, by working concrete
cases through it. Twelve findings came from that first review (R1 to R12) and two
more from a second reading of the plan and the specification (S1 and S2). The
changes to the VD-DIBA and the bias reference were reviewed again before their
layout, which gave V1 to V8. The built VD-DIBA was then tried with independent
benches on its extracted netlist, which gave V9 to V18. A power-up transient of
it at the cold corners, run outside the project's benches, gave V19. The change
that gives the differencing unit an OTA of its own was read by a reviewer who
had only the specification and the changed plan, before it was sized, which gave
D1 to D6.
This table is the project's record of each finding: the case that fails, how
severe it is, what was changed, and the bench, row or run that covers it. A
finding whose bench does not exist yet is covered by its ``unbuilt:review:`` row
in signoff/pending until that bench is built.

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
     - ``bias_supply_current``, ``bias_output_low`` and ``bias_output_high`` at
       every corner, each at the corner's nominal trim code; the filter supply
       bench (``unbuilt:review:R1``).
   * - R2
     - A plain class-AB copy stage gives a z output resistance under 2 R0, which
       costs the ladder 5 dB of gain and drops the stopband to about 22 dB.
     - high
     - At least 10 R0 at every corner, with long or cascoded copy devices, and the
       measured value in the sizing's ladder prediction.
     - ``vd_diba_zout`` at every corner and ``vd_diba_zout_mismatch``. The
       z output resistance of the transconductor that was built is set by its
       loop gain, not by copy devices (V1, V2). The ladder prediction with the
       measured z resistance and capacitance needs the filter cell
       (``unbuilt:review:R2``).
   * - R3
     - With the MIM pitch that Magic really draws, the area closes near
       0.17 mm2.
     - high
     - R0 raised to 750 kOhm, MIM placed over other blocks, and dummy rings only
       where a ratio needs them. The area budget uses the pitch of the project's
       own capacitor array.
     - ``mi_ota.area_um2`` of the sign-off run, recorded in the floorplan note;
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
       ``mi_ota_sat_margin_supply_ends`` row at 1.14 V and 1.26 V;
       ``vd_diba_sat_margin`` and ``vd_diba_sat_margin_supply_ends``, which are
       open because OTA1 falls under 100 mV with z at 200 mVpp (V11); the
       filter's crossing runs (``unbuilt:review:R8``).
   * - R9
     - A pseudo-resistor sized at ff_hot leaks 2.6 times more at fs_hot, which
       puts the corner near 130 Hz, above the 100 Hz gain reference.
     - medium
     - The stacks are sized at fs_hot, as drawn and with CG at its fs_hot value,
       and the corner is reported at every corner. The sizing picks 12 pairs of
       0.42/20 um.
     - The ``mi_ota_pr_corner``, ``mi_ota_gm_pr_corner`` and
       ``mi_ota_diff_pr_corner`` rows at all five corners, which read every
       multiple-input gate of the VD-DIBA; the THD rows of the filter at fs_hot
       (``unbuilt:review:R9``).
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
   * - V1
     - A class-AB copy stage that mirrors the Rset current to z depends on the
       match of small output devices. Over ten mismatch samples at tt it gave
       gm Rset from 0.77 to 1.23 and an offset out of z from -71 to +115 nA.
     - high
     - OTA1 sums z on its positive gate and Rset runs from x to z, so the Rset
       current itself flows into z and no copy is needed.
     - ``vd_diba_gm_rset_mismatch`` and ``vd_diba_z_offset_mismatch``.
   * - V2
     - With z on OTA1's positive gate, the z output resistance is
       Rset (1 + A beta)/(1 - A (alpha - beta)). Equal gate weights leave it near
       a change of sign, and ten mismatch samples read 426 to 3,306 R0.
     - medium
     - Four trim capacitors give z 1.08% less weight than x and keep v+, v- and
       x equal, so gm stays 1/Rset.
     - ``vd_diba_zout`` at every corner and ``vd_diba_zout_mismatch``.
   * - V3
     - The transconductor's loop also closes through Rset, z and its positive
       gate. With z open there is no net DC feedback, and a break at the CG input
       alone misses that path.
     - medium
     - The loop bench breaks x ahead of both paths with z on a ladder node. The
       filter must never leave a z node without a DC path, in any mode.
     - ``vd_diba_phase_margin_gm``; a power-up transient of the whole ladder at
       ss_cold and ff_hot at both supply ends (``unbuilt:review:V3``).
   * - V4
     - x carries the swing of z on top of the input, and OTA1's common mode moves
       with z.
     - medium
     - The swing bench drives z and the inputs together.
     - ``vd_diba_sat_margin``; the crossing runs (``unbuilt:review:R8``).
   * - V5
     - z carries 0.8 to 1.2 pF on the extracted netlist (OTA1's own term and two
       CG inputs), 5 to 9% of a simulator capacitor.
     - low
     - The ladder sizing subtracts the measured capacitance from the capacitors
       on z nodes.
     - ``vd_diba_zout.z_capacitance_ff``; the ladder prediction of the filter
       (``unbuilt:cell:elliptic_lowpass``).
   * - V6
     - ngspice applies no temperature coefficient to res_xhigh_po (737.37,
       737.38 and 737.36 kOhm at -40, 27 and 85 C), so the code that each corner
       needs moves to the ends of the table on silicon.
     - high
     - The bias benches use the codes of the corners as simulated and say so.
       The temperature study applies the model card's coefficients.
     - The temperature study (``unbuilt:review:R4``).
   * - V7
     - A beta multiplier whose wide NMOS has its bulk on vss runs about 20% under
       n UT ln K / R.
     - low
     - The reference resistor is sized from simulation of the drawn core.
     - The bias output current row.
   * - V8
     - The reference starts on leakage alone at tt, ff_hot and fs_hot, so a
       start-up check there proves nothing about the start-up branch.
     - low
     - The start-up and dip rows run at ss_cold, sf_cold and ff_hot, each at
       1.14 V and 1.2 V, and not at tt or fs_hot.
     - ``bias_startup_fast_low`` and the other start-up and dip rows of the bias
       cell.
   * - V9
     - OTA2 was the mi_ota, whose Miller capacitor was sized for a 1 pF load.
       With a simulator's load on w it reached 0.957 MHz at ss_cold, and w
       lagged by 1.45 to 1.72 degrees at 20 kHz.
     - high
     - OTA2 is mi_ota_diff, with currents, output PMOS and compensation of its
       own, sized on a loop model and judged on its schematic (D1 to D3).
     - ``vd_diba_difference_bandwidth``, ``vd_diba_difference_lag`` and
       ``vd_diba_difference_lag_mismatch``.
   * - V10
     - Every OTA bench drove its bias input from an ideal 48 nA, while the bias
       cell's rows allow 43.2 to 67.2 nA.
     - medium
     - The benches take the bias from a row's ``ibias``, and the margin rows
       are held at both ends of the range.
     - The ``*_bias_ends`` rows of mi_ota and vd_diba.
   * - V11
     - vd_diba_sat_margin ran at 1.2 V only, with z swinging 120 mVpp, while
       the first VD-DIBA of the series simulator has its z on the 200 mVpp
       filter input.
     - medium
     - The swing bench drives z with 200 mVpp, at 1.2 V and at both supply
       ends.
     - ``vd_diba_sat_margin`` and ``vd_diba_sat_margin_supply_ends``, both open
       in signoff/pending with the devices of OTA1 that bound them.
   * - V12
     - The transconductor's loop had no closed-loop bandwidth row.
     - medium
     - The gm bench sweeps to 100 MHz and reads the 3 dB bandwidth of Iz.
     - ``vd_diba_gm_bandwidth``, open in signoff/pending.
   * - V13
     - mi_ota_gm had no pseudo-resistor corner row.
     - medium
     - The gate bench takes the cell's name and reads every multiple-input
       gate.
     - ``mi_ota_gm_pr_corner`` and ``mi_ota_diff_pr_corner``.
   * - V14
     - Below the pseudo-resistor corner the z resistance turns negative in about
       half of the mismatch samples, and gm and the differencing gain move by
       several percent.
     - medium
     - The z conductance is read from 0.01 Hz to 20 kHz, and the gain error and
       gm Rset at 100 Hz.
     - ``vd_diba_z_conductance_least`` and ``_greatest``,
       ``vd_diba_gain_error_100hz`` and ``vd_diba_gm_rset_100hz``, each at every
       corner and over mismatch.
   * - V15
     - ngspice's gmin of 1e-12 S sets the pseudo-resistors' resistance at the
       cold corners and halves it at tt.
     - low
     - The cell notes say which figures this limits, from runs at a lower gmin.
     - The section on gmin in the multiple-input OTA and VD-DIBA notes.
   * - V16
     - kit.run took an aborted or short transient as a pass, and no bench
       checked its operating point against the supplies.
     - medium
     - kit.run refuses both, and every bench prints and checks its operating
       point.
     - The tests of kit.run and of the bench plumbing.
   * - V17
     - Three second calculations were too loose to catch the fault they guard,
       such as the 48 nA bias left in the current.
     - low
     - Each tolerance sits around its measured ratio, with a case that must
       fail.
     - The second-calculation tests of mi_ota and bias.
   * - V18
     - The record had gaps: R2's pending row was gone, R8 and R9 named rows that
       did not cover the VD-DIBA, and V8 named the wrong corners.
     - low
     - The rows and the texts are corrected.
     - ``unbuilt:review:R2`` and this table.
   * - V19
     - After a supply ramp from 0 V the gates sit below their inputs' level at
       ss_cold and sf_cold, and the differencing lag misses 1.2 degrees.
     - high
     - Not mended. The VD-DIBA note and the README say so.
     - ``unbuilt:study:cold_gate_bias``.
   * - D1
     - The 1 MHz bandwidth floor does not give 1.2 degrees of lag. An ideal
       two-pole loop with 1 MHz of bandwidth lags 1.5 to 1.6 degrees at 20 kHz.
     - high
     - The lag of the schematic, with an allowance for extraction, judges the
       differencing unit, and the bandwidth row stays as a floor.
     - ``vd_diba_difference_lag`` and ``vd_diba_difference_bandwidth``.
   * - D2
     - D2 of the lossless simulator drives v of D1 with no resistor, so its w
       carries only a CG input. In the reviewer's model that lowers the margin
       from 66.5 to 53.9 degrees.
     - medium
     - The sizing holds the margin with each load that the simulators give w.
     - ``vd_diba_phase_margin_difference_gate`` and its bias-end row.
   * - D3
     - gm/Id of the lvt NMOS is highest at the cold corners, so the lag is
       largest at the hot corners with the least bias, and the margin least with
       the most.
     - medium
     - The sizing runs every corner at 43.2, 48 and 67.2 nA.
     - The ``*_bias_ends`` rows and the sizing log.
   * - D4
     - The series simulator's unused differencing unit is undefined. With v open
       its feedback factor almost doubles.
     - medium
     - Its v goes on VCM, and its loop is held with nothing on w.
     - ``vd_diba_phase_margin_difference_open``; the series L-R cell
       (``unbuilt:cell:inductor_series_lr``).
   * - D5
     - At ff_hot with 1.4 times the bias the filter comes to about 14 uA, with
       the OTA bias inputs booked in the reference.
     - low
     - The VD-DIBA's current row stays at 2.0 uA, and the bias cell's supply
       row includes its nine outputs.
     - ``vd_diba_current``, ``bias_supply_current`` and the filter supply bench
       (``unbuilt:review:R1``).
   * - D6
     - More tail current at a fixed pair width lifts Vgs by about 20 mV and
       takes that off the tail's room.
     - low
     - The pair's fingers are sized for the same current density as mi_ota's,
       and the sizing checks the tail and the swing at 1.14 V.
     - ``vd_diba_sat_margin_supply_ends`` and the sizing's tail check.

Runs of the second review's cases
---------------------------------

Both cases of the second review were run on the multiple-input OTA, in its
unity-gain follower with the 200 mVpp, 5 kHz input of the swing bench.

For S1, the swing bench runs at 1.14 V and 1.26 V in the row
``mi_ota_sat_margin_supply_ends``. On the first mi_ota it read 62 mV at sf_cold
and 1.14 V (the input pair device m1). After the resizing recorded in the
multiple-input OTA note, the sign-off run on the extracted netlist reads at least
103.5 mV at every corner and both supply ends, and the phase margin row at the
supply ends reads at least 62.5 degrees. The case holds, and the rows carry it.

For S2, the bench mi_ota_swing_low centres the input and its sine 100 mV under
VCM. ``signoff sim signoff/ladder.toml mi_ota_swing_low`` on the extracted netlist
gives a least margin of 69.7 mV at ss_cold, 72.1 mV at fs_hot and 127.7 mV at tt,
against 110.4, 104.1 and 168.9 mV with the input at VCM. The case holds, and it is
left for the VCM pin, the input level of the datasheet and the filter's distortion
bench, none of which exist yet.

The copy stage that was not built
---------------------------------

The plan gave OTA1 its positive gate on VCM, Rset from x to VCM and a second
class-AB output stage that copies the Rset current to z, as the VD-DIBA
inductance simulator paper does in Section 2.2. That stage was sized and
simulated on the schematic first. Its output stages ran at 192 nA with NMOS
cascodes on VCM. It met its rows at every corner, with gm Rset from 0.99 to 1.02
and a z output resistance of 35 to 52 R0.

Over ten mismatch samples at tt, however, gm Rset ranged from 0.77 to 1.23 and
the offset current out of z from -71 to +115 nA. The copy depends on the match of
small output devices. Their gates set the OTA's 1 MHz loop, so they cannot be
made large. This is finding V1.

The connection that was built sums z on OTA1's positive gate and needs no copy.
With equal gate weights its z output resistance read from 426 to 3,306 R0 over
ten samples on the schematic, close to a change of sign (finding V2), which the
trim capacitors move away from. The written plan of each version was read with
the specification by a reviewer before its layout was drawn.

The differencing unit's own OTA
-------------------------------

The plan gave both OTAs of a VD-DIBA the same cell, with 1.2 uA for a
transconductor with a copy stage and 0.8 uA for the differencing unit. The
changed plan gives the differencing unit an OTA of its own, sized for the load
that a simulator puts on w, and splits the VD-DIBA's 2.0 uA as 0.72 uA for the
transconductor, which has no copy stage, and up to 1.28 uA for the differencing
unit. The four VD-DIBAs keep the plan's 8.0 uA at tt. A reviewer read that
change with the specification and nothing else, before the new OTA was sized,
and worked its cases with small ngspice decks and loop models. The findings are
D1 to D6 in the table. The reviewer found these sound: a differencing unit of
about 0.64 uA meets 1.2 degrees and 60 degrees of margin in an ideal-block model
at every corner and at both ends of the bias range, a 17.2 pF simulator
capacitor loads w no worse than 13.1 pF, and w swings at most 158 mV at 18.5 kHz
and 60 mV at 5 kHz in an ideal ladder. The reviewer did not check a
transistor-level OTA, mismatch, extraction, noise or area.

The sized differencing unit draws 1,008 nA, more than the reviewer's model
needed, because the lag of the real OTA depends on the conductance of its first
stage (see the VD-DIBA note).
