VD-DIBA
=======

The VD-DIBA (``vd_diba``) is the active element of the filter's simulated
inductors. It has the high-impedance inputs v+, v-, z and v and the
low-impedance output w, and it obeys Iz = gm (Vv+ - Vv-) and Vw = Vz - Vv, where
Iz flows out of z into the node that z is tied to. These are the port equations
of the VD-DIBA inductance simulator paper, Section 2.1, Equation (1).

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
     - current output, Iz = gm (Vv+ - Vv-); it is also the differencing unit's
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

Every input must sit at VCM at DC. z must always be tied to a node with a DC path
to VCM, because the transconductor's positive gate takes z: with z open the
loop of OTA1 has no net DC feedback, and x and z run to a rail. In the ladder
every z node has that path through the terminations.

Circuit
-------

Both OTAs are the multiple-input OTA of doc/mi_ota.rst with its devices,
compensation and VCM unchanged. ``sizing/vd_diba.py`` writes the schematic and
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
With equal weights it is large but close to a change of sign, and over ten
mismatch samples on the schematic it read from 426 to 3,306 R0. The trims hold
alpha - beta at -1.08% on the drawn capacitors, which puts it between 30 and 60 R0
at every corner and in every sample. Each gate takes two trims of one size (cp1t
from inp1 and cpv to vss on gp, cn1t from inn1 and cn2t from inn2 on gn), so v+,
v- and x keep equal weights and gm stays 1/Rset.

Why there is no copy stage
--------------------------

The plan gave OTA1 its positive gate on VCM, Rset from x to VCM and a second
class-AB output stage that copies the Rset current to z, as the VD-DIBA
inductance simulator paper does in Section 2.2. That stage was sized and
simulated first. Its output stages ran at 192 nA with NMOS cascodes on VCM, and
on the schematic it met its rows at every corner (gm Rset 0.99 to 1.02, z output
resistance 35 to 52 R0). Over ten mismatch samples at tt, however, gm Rset ranged
from 0.77 to 1.23 and the offset current out of z from -71 to +115 nA, because the
copy depends on the match of small output devices whose gates set the OTA's
1 MHz loop and so cannot be made large. The present connection needs no copy:
over the same samples on the extracted netlist gm Rset and the z offset stay
within the rows below. The written plan of each version, with the specification,
was read by a reviewer before its layout was drawn, and doc/design_review.rst
records the findings that concern this cell (V1 to V5).

Benches
-------

Every bench runs on the extracted netlist with 48 nA into ib1 and ib2 from bench
sources, and with w loaded as in a lossless simulator: 750 kOhm in series with
13.1 pF to VCM, and 0.5 pF to VCM for the next VD-DIBA's input.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - vd_diba_gm
     - v+ and v- in antiphase with a 5 kHz triangle of +-150 mV between them,
       z held at VCM by a source; then AC
     - gm_us, rset_kohm, gm_rset, linearity_pct, z_offset_na, lag_deg
   * - vd_diba_difference
     - z and v in antiphase with the same triangle, v+ = v- = VCM; then AC on z
     - gain_error_pct, difference_linearity_pct, bandwidth_hz,
       difference_lag_deg
   * - vd_diba_zout
     - AC source on z at 1 kHz, inputs at VCM
     - zout_mohm, zout_r0, z_capacitance_ff
   * - vd_diba_supply
     - operating point
     - current_ua, the current into vdd less the two bias inputs
   * - vd_diba_loop_gm
     - OTA1's output broken ahead of its CG feedback and Rset, with z on
       750 kOhm and 17.5 pF to VCM; voltage then current injection
     - unity_hz, phase_margin_deg
   * - vd_diba_loop_difference
     - OTA2's output broken ahead of its CG feedback; voltage then current
       injection
     - unity_hz, phase_margin_deg
   * - vd_diba_swing
     - 200 mVpp at 5 kHz between v+ and v-, and 120 mVpp on z in phase, so that
       x carries both
     - sat_margin_mv, the least vds - vdsat of the devices of both OTAs that can
       leave saturation

The gm bench reads Rset from the netlist itself: it follows the res_xhigh_po
segments from x to z and simulates them alone at the corner across the sweep's
range, so gm_rset is the transconductance over the value that the method
predicts. The fit of Iz against Vv+ - Vv- takes the rising and falling halves of
the triangle apart, because a current that follows the slope of the input (such
as the CG current) would otherwise count as nonlinearity.

The transconductor has two feedback paths: x back onto its negative gate through
CG, and x through Rset and z onto its positive gate. The loop bench therefore
breaks x ahead of both, and ties z to a ladder node rather than to a source, so
that the double injection reads the whole loop.

Second calculations
-------------------

``signoff`` takes the figures of these command benches as printed. The test
benches/tests/test_vd_diba_second_calculation.py extracts the cell with
``signoff extract``, runs the gm bench on it at tt, and compares it with a hand
calculation. Rset is worked from the segment lengths of the extracted netlist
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

The figures below are from ``signoff run signoff/ladder.toml`` on the extracted
netlist, the values of build/signoff/ladder/spec/values.csv of the run made before
the closing CI run. The worst corner is the one with the least margin to the
row's limit. Mismatch rows are drawn at tt with ten fixed seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
   * - vd_diba_gm_rset
     - 0.95 to 1.05
     - 0.989
     - 0.978 at fs_hot
   * - vd_diba_gm_rset_mismatch
     - 0.95 to 1.05
     - 0.977 to 1.013
     -
   * - vd_diba_linearity
     - at most 1%
     - 0.038%
     - 0.272% at ff_hot
   * - vd_diba_z_offset_mismatch
     - -50 to 50 nA
     - -17.7 to 6.3 nA
     -
   * - vd_diba_lag
     - at most 1.2 degrees
     - 0.69 degrees
     - 0.86 degrees at ff_hot
   * - vd_diba_gain_error
     - -2.5 to 2.5%
     - -0.74%
     - -1.21% at fs_hot
   * - vd_diba_difference_bandwidth
     - at least 1 MHz
     - 1.10 MHz
     - 0.957 MHz at ss_cold, not met
   * - vd_diba_difference_lag
     - at most 1.2 degrees
     - 1.49 degrees
     - 1.72 degrees at fs_hot, not met
   * - vd_diba_zout
     - at least 10 R0
     - 40.8 R0
     - 31.7 R0 at ff_hot
   * - vd_diba_zout_mismatch
     - at least 10 R0
     - 40.0 to 42.0 R0
     -
   * - vd_diba_current
     - at most 2.0 uA
     - 1.487 uA
     - 1.533 uA at ff_hot
   * - vd_diba_phase_margin_gm
     - at least 60 degrees
     - 98.5 degrees
     - 91.1 degrees at ff_hot
   * - vd_diba_phase_margin_difference
     - at least 60 degrees
     - 84.4 degrees
     - 75.9 degrees at ff_hot
   * - vd_diba_sat_margin
     - at least 100 mV
     - 165.3 mV
     - 101.6 mV at fs_hot
   * - vd_diba.area_um2
     - none of its own
     - 11,387 um2 (95.58 x 119.13 um)
     -

The z output capacitance (``z_capacitance_ff`` of vd_diba_zout, no row) reads
0.83 pF at tt and from 0.82 pF (ff_hot) to 1.18 pF (fs_hot) over the corners in
the same run, against 0.74 pF at tt on the schematic. It is the two CG inputs on
z and the part of OTA1 that falls with its gain, and the ladder sizing must take
it from the capacitors on z nodes.

The two differencing rows are not met and stand in signoff/pending. OTA2 is the
mi_ota as signed off, whose Miller capacitor was sized for the 1 pF load of its
own benches. With a simulator's load on w, 750 kOhm to a large capacitor and the
0.5 pF of the next input, its loop keeps 76 to 93 degrees of margin, and its unity
frequency stays near 1 MHz, so w lags Vz - Vv by 1.45 to 1.72 degrees at 20 kHz.
The mi_ota loop model was run with a 0.6 pF load and a Miller capacitor of 9 to
11.1 um. With 9 um it gives a lag of 0.77 to 0.84 degrees and a margin of 62 to
82 degrees. For the present 11.1 um, though, the model reads the lag 0.3 to 0.46
degrees under and the margin 6 to 7 degrees over the extracted netlist, so 9 um
would give about 1.1 to 1.3 degrees at about 55 degrees of margin, which meets
neither row with room. A faster differencing unit therefore needs more current
in its own OTA, or a second stage that the mi_ota does not have, and the rows
stay open until then.

The saturation margin is least in the copy m3 of the mirror of OTA1 at fs_hot
and in the tail source mt of OTA1 at ss_cold, the same devices that bound the
mi_ota's margin, with x carrying the input and the swing of z together.
