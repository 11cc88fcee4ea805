VD-DIBA
=======

The VD-DIBA (``vd_diba``) is the active element of the filter's simulated
inductors. It has the high-impedance inputs v+, v-, z and v and the
low-impedance output w. It obeys Iz = gm (Vv+ - Vv-) and Vw = Vz - Vv, where Iz
flows out of z into the node that z is tied to. These are the port equations of
the VD-DIBA inductance simulator paper, Section 2.1, Equation (1).

The cell contains two multiple-input OTAs and one resistor:

- OTA1 (``mi_ota_gm``) is the transconductor. Its positive gate sums v+ and z,
  and its negative gate sums v- and its own output x. Rset runs from x to z. The
  loop holds V(x) - V(z) at Vv+ - Vv-, so Rset carries (Vv+ - Vv-)/Rset into z
  and gm = 1/Rset.
- OTA2 (``mi_ota``) is the differencing unit. Its positive gate sums z and VCM,
  and its negative gate sums v and its own output w, so Vw - VCM = Vz - Vv.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vp, vn
     - input
     - v+ and v-, the transconductor's differential input
   * - z
     - output and input
     - current output, Iz = gm (Vv+ - Vv-), and the differencing unit's
       positive input
   * - v
     - input
     - the differencing unit's negative input
   * - w
     - output
     - Vw = VCM + Vz - Vv
   * - vcm
     - input
     - analog ground, 0.665 V
   * - ib1, ib2
     - input
     - 48 nA bias currents into OTA1 and OTA2, from the reference's mirrors
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Keep every input at VCM at DC. Tie z to a node with a DC path to VCM in every
mode of the filter. The transconductor's positive gate takes z, so with z open
the loop of OTA1 has no net DC feedback, and x and z run to a rail. In the ladder
every z node has that path through the terminations.

Take the capacitance of z (``z_capacitance_ff`` of the zout bench) out of the
capacitor that you put on a z node. It is the two CG inputs on z and the part of
OTA1 that falls with its gain, 0.82 to 1.18 pF over the corners of the sign-off
run at 552d2bc.

Circuit
-------

Both OTAs are the multiple-input OTA, described in its own note, with its
devices, compensation and VCM unchanged. ``sizing/vd_diba.py`` writes the schematic and
the json that the layout reads.

.. list-table::
   :header-rows: 1

   * - Element
     - Size
     - Function
   * - xota1
     - mi_ota_gm, mi_ota with four trim capacitors of 2.3 um
     - transconductor
   * - xota2
     - mi_ota
     - differencing unit
   * - rset
     - six res_xhigh_po of 0.35 by 16.96 um in series, 749 kOhm at tt
     - degeneration, R0 = 750 kOhm at tt

The trim capacitors make z weigh 1.08% less on OTA1's positive gate than x
weighs on its negative gate. With open-loop gain A and gate weights alpha (z) and
beta (x), the z output resistance is Rset (1 + A beta)/(1 - A (alpha - beta)).
With equal weights it is large but close to a change of sign. The trims hold
alpha - beta at -1.08% on the drawn capacitors, which puts it between 30 and 60 R0
at every corner and in every mismatch sample. Each gate takes two trims of one
size (cp1t from inp1 and cpv to vss on gp, cn1t from inn1 and cn2t from inn2 on
gn). v+, v- and x therefore keep equal weights, and gm stays 1/Rset.

The plan's transconductor, with a copy stage that mirrors the Rset current to z,
was sized and simulated first and then dropped. The design review (findings V1
and V2, and the section on the copy stage) gives its figures.

Benches
-------

Every bench runs on the extracted netlist with 48 nA into ib1 and ib2 from bench
sources, or with the current that a row sets in ``at = {ibias = [...]}``, as for
the mi_ota benches. w is loaded as in a lossless simulator, with 750 kOhm in
series with 13.1 pF to VCM and 0.5 pF to VCM for the next VD-DIBA's input.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - vd_diba_gm
     - v+ and v- in antiphase with a 5 kHz triangle of +-150 mV between them,
       z held at VCM by a source, then AC
     - gm_us, rset_kohm, gm_rset, linearity_pct, z_offset_na, lag_deg
   * - vd_diba_difference
     - z and v in antiphase with the same triangle, v+ = v- = VCM, then AC on z
     - gain_error_pct, difference_linearity_pct, bandwidth_hz,
       difference_lag_deg
   * - vd_diba_zout
     - AC source on z at 1 kHz, inputs at VCM
     - zout_mohm, zout_r0, z_capacitance_ff
   * - vd_diba_supply
     - operating point
     - current_ua, the current into vdd less the two bias inputs that the bench
       drives
   * - vd_diba_loop_gm
     - OTA1's output broken ahead of its CG feedback and Rset, with z on
       750 kOhm and 17.5 pF to VCM, then voltage and current injection
     - unity_hz, phase_margin_deg
   * - vd_diba_loop_difference
     - OTA2's output broken ahead of its CG feedback, then voltage and current
       injection
     - unity_hz, phase_margin_deg
   * - vd_diba_swing
     - 200 mVpp at 5 kHz between v+ and v-, and 200 mVpp on z in phase with v+,
       so that x carries both. The first VD-DIBA of the series simulator has its
       z on the filter input, which carries the whole signal.
     - sat_margin_mv, the least vds - vdsat of the devices of both OTAs that can
       leave saturation

The gm bench reads Rset from the netlist itself. It follows the res_xhigh_po
segments from x to z and simulates them alone at the corner across the sweep's
range, so gm_rset is the transconductance over the value that the method
predicts. The fit of Iz against Vv+ - Vv- takes the rising and falling halves of
the triangle apart. A current that follows the slope of the input, such as the
CG current, would otherwise count as nonlinearity.

The transconductor has two feedback paths. x returns onto its negative gate
through CG, and x also reaches its positive gate through Rset and z. The loop
bench therefore breaks x ahead of both paths and ties z to a ladder node rather
than to a source, so that the double injection reads the whole loop.

Second calculations
-------------------

``signoff`` takes the figures of these command benches as printed. The test
benches/tests/test_vd_diba_second_calculation.py extracts the cell with
``signoff extract``, runs the gm bench on it at tt, and compares it with a hand
calculation. Rset is worked out from the segment lengths of the extracted netlist
with the body and head terms of the kit's res_xhigh_po model card (2,000 Ohm per
square, the effective length and width, and 188.2 Ohm um over the head width), so
it does not use ngspice.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Hand calculation
     - Agreement
   * - rset_kohm
     - 749.09 kOhm
     - 749.30 kOhm
     - within 2%
   * - gm_us
     - 1.3197 uS
     - 1/Rset, 1.3346 uS
     - within 5%, so a factor of 2 or a swapped sign of Iz fails

The ratio of 0.989 is the transconductor's own loop error, A/(A + 2), with A the
OTA's gain at 5 kHz, and the share of x that the trims add. The figures are from
the test run at tt on the netlist that ``signoff extract`` wrote.

Results
-------

The sign-off run prints every row of this cell with its limit, its value at each
corner and its mismatch samples. This section gives only what that table does
not. Every figure here is from ``signoff run signoff/ladder.toml`` on the
extracted netlist at 552d2bc. The run at 720312f, after the cell scripts and the
bench modules were restructured, gave the same 218 values.

Two rows are not met, and both stand in signoff/pending:
``vd_diba_difference_bandwidth`` and ``vd_diba_difference_lag``. OTA2 is the
mi_ota as signed off, and its Miller capacitor was sized for the 1 pF load of its
own benches. With a simulator's load on w, its unity frequency stays near 1 MHz,
so w lags Vz - Vv by 1.45 to 1.72 degrees at 20 kHz.

A smaller Miller capacitor alone does not mend this. The mi_ota loop model was
run with a 0.6 pF load and a Miller capacitor of 9 to 11.1 um. With 9 um it gives
a lag of 0.77 to 0.84 degrees and a margin of 62 to 82 degrees. At the present
11.1 um, though, the model reads the lag 0.3 to 0.46 degrees under the extracted
netlist and the margin 6 to 7 degrees over it. With those offsets, 9 um would give
about 1.1 to 1.3 degrees at about 55 degrees of margin, which meets neither row
with room. A faster differencing unit needs more current in an OTA of its own.

The saturation margin is least in the copy m3 of the mirror of OTA1 at fs_hot
and in the tail source mt of OTA1 at ss_cold. These are the devices that bound
the mi_ota's margin, here with x carrying the input and the swing of z together.
