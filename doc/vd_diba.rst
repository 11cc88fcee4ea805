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
- OTA2 (``mi_ota_diff``) is the differencing unit. Its positive gate sums z and
  VCM, and its negative gate sums v and its own output w, so Vw - VCM = Vz - Vv.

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

OTA1 is the multiple-input OTA with four trim capacitors on its gates. OTA2 is a
variant of the same OTA with currents, an output PMOS and compensation of its
own, sized for the load that a simulator puts on w. Both keep the mi_ota's VCM,
input pair, mirror, summing capacitors and pseudo-resistor stacks.
``sizing/vd_diba.py`` writes the three schematics and the json files that the
layout reads, and ``sizing/mi_ota_diff.py`` sizes OTA2.

.. list-table::
   :header-rows: 1

   * - Element
     - Size
     - Function
   * - xota1
     - mi_ota_gm, mi_ota with four trim capacitors of 2.3 um, 720 nA
     - transconductor
   * - xota2
     - mi_ota_diff: tail 288 nA as in mi_ota, m6 30 fingers of 0.5/1 um
       (720 nA), m5 4 fingers of 1/1 um, cc 9.0 um, cac 7.0 um, rz three
       segments of 0.35 by 16.62 um, 1,008 nA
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

Differencing unit
~~~~~~~~~~~~~~~~~

w drives R0 in series with the simulator capacitor, and the next VD-DIBA's CG
input. Below the corner of R0 and that capacitor, about 16 kHz, the load is a
capacitor, so the output stage's gain falls with frequency. The first stage's
own conductance g1 then acts as an extra Miller capacitance of about
g1 Csim/gm_out, and the lag of w at 20 kHz is set by the loop gain there rather
than by the closed-loop bandwidth. A loop with 1 MHz of bandwidth lags 1.5
degrees or more (finding D1). g1 is largest at fs_hot, where the mirror copy m3
has the least room under the Vsg of m5, so the lag is worst there.

OTA2 therefore keeps mi_ota's pair and tail and takes more output current. Its
output PMOS has 1.5 times mi_ota's current for each unit of width over length,
which lifts the Vsg of m5 and the room of m3, and is 1 um long, which puts less
capacitance on n1. The sizing tries tail currents of 12 to 24 and output
currents of 18 to 30 bias units (24 nA each) with m5 at one and 1.5 times that
density, in the order of their current. Each candidate is sized on the mi_ota's
loop model, extended with the devices' own output conductances and with each
load that a simulator gives w, at every corner and at 43.2, 48 and 67.2 nA. The
compensation with the least lag is taken among those that keep the model's
margin 10 degrees over 60 and its bandwidth 10% over 1 MHz. The candidate's
schematic is then simulated with the simulator's load at every corner. Its lag
times 1.12 for extraction must not exceed 1.2 degrees at 48 nA, its bandwidth
must be 1.1 MHz or more, its follower must keep 100 mV of saturation margin and
its tail 180 mV at the cold corners. The first candidate that passes is taken.
For the present sizing that is a tail of 288 nA and an output of 720 nA, with a
schematic lag of 0.989 degrees at fs_hot (1.158 degrees with 43.2 nA) and a
least bandwidth of 1.557 MHz at ss_cold, from the log of ``make``.

The three loads are these:

.. list-table::
   :header-rows: 1

   * - Load
     - On w
     - Where in the filter
   * - simulator
     - 750 kOhm in series with 13.1 pF to VCM, and 0.5 pF to VCM
     - D1 of every simulator
   * - gate
     - 0.5 pF to VCM
     - D2 of the lossless and parallel L-R simulators, whose w drives v of D1
   * - open
     - nothing but its own feedback
     - the unused differencing unit of the series simulator, whose v must be
       tied to VCM

Benches
-------

Every bench runs on the extracted netlist with 48 nA into ib1 and ib2 from bench
sources, or with the current that a row sets in ``at = {ibias = [...]}``, as for
the mi_ota benches. Unless the table says otherwise, w is loaded as in a
lossless simulator, with 750 kOhm in series with 13.1 pF to VCM and 0.5 pF to
VCM for the next VD-DIBA's input.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - vd_diba_gm
     - v+ and v- in antiphase with a 5 kHz triangle of +-150 mV between them,
       z held at VCM by a source, then AC from 10 Hz to 100 MHz
     - gm_us, rset_kohm, gm_rset, linearity_pct, z_offset_na, lag_deg,
       bandwidth_hz (Iz from its value at 1 kHz), x_bandwidth_hz (the same for
       V(x)), gm_rset_100hz
   * - vd_diba_difference
     - z and v in antiphase with the same triangle, v+ = v- = VCM, then AC on z
       and AC on v
     - gain_error_pct, difference_linearity_pct, bandwidth_hz,
       difference_lag_deg, gain_error_z_100hz_pct, gain_error_v_100hz_pct,
       gain_error_100hz_pct (the larger of the two)
   * - vd_diba_zout
     - AC source on z at 1 kHz, inputs at VCM
     - zout_mohm, zout_r0, z_capacitance_ff
   * - vd_diba_z_conductance
     - AC source on z from 0.01 Hz to 20 kHz, 20 points a decade, inputs at VCM
     - z_conductance_least_r0, z_conductance_greatest_r0, the real part of the
       admittance at z in units of 1/R0
   * - mi_ota_gm_gate
     - the mi_ota gate bench on the transconductor cell
       (``benches/mi_ota.py gate mi_ota_gm``)
     - pr_corner_hz, the highest 1/(2 pi Rpr C) of the four inputs, where C
       holds CG and the input's trim capacitor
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
   * - vd_diba_loop_difference_gate
     - as vd_diba_loop_difference with only the 0.5 pF of the next input on w,
       as D2 of the lossless and parallel L-R simulators sees it
     - unity_hz, phase_margin_deg
   * - vd_diba_loop_difference_open
     - as vd_diba_loop_difference with nothing on w, as the unused differencing
       unit of the series simulator runs
     - unity_hz, phase_margin_deg
   * - mi_ota_diff_gate
     - the mi_ota gate bench on the differencing OTA
       (``benches/mi_ota.py gate mi_ota_diff``)
     - pr_corner_hz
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
not. The figures are from ``signoff run signoff/ladder.toml`` on the extracted
netlist at 26c9e0e.

The differencing unit meets its bandwidth, lag and margin rows at every corner:
w lags by 0.95 to 1.09 degrees at 20 kHz (fs_hot is the worst), the bandwidth is
1.75 to 1.88 MHz, and the least margin is 62.6 degrees, with only the next input
on w at ff_hot and 43.2 nA. At ss_cold and sf_cold these figures hold only
while the multiple-input gates sit at their inputs' DC level, where the default
gmin holds them. After the supply ramps up from 0 V the gates sit lower, and the
lag fails its 1.2 degrees at both cold corners. Over the ten mismatch samples at
tt the lag spreads from 0.84 to 1.25 degrees, and sample 4 misses
``vd_diba_difference_lag_mismatch``. The lag follows the output and tail
currents, which the two-finger bias diode mb sets in m6 and mt. In sample 4, ng
sits 11 mV under its nominal level and n1 18 mV over it, so m6 and the tail carry
less current than at tt.

The lag row was tried in these steps, each on the extracted netlist unless
stated:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Differencing unit
     - Outcome
   * - 1
     - the mi_ota, 720 nA, Miller capacitor 11.1 um (sign-off runs at 552d2bc
       and 961c5f9)
     - lag 1.45 to 1.72 degrees, bandwidth 0.957 MHz at ss_cold
   * - 2
     - mi_ota_diff, 1,008 nA, sized with 7.5 degrees of model allowance and Rz
       at the output pole (sign-off run at 7193fdc)
     - lag 0.95 to 1.09 degrees, but a margin of 59.98 degrees with only the
       next input on w at ff_hot and 43.2 nA
   * - 3
     - the present mi_ota_diff, 10 degrees of allowance and Rz at 1.25 times
       the pole
     - every corner met, lag over mismatch up to 1.25 degrees
   * - 4
     - bias diode and tail source at 1/2 um with m6 at 0.5/1 um, a trial sizing
       of the working tree that was not kept
     - no candidate up to 1.2 uA keeps the model's lag under its ceiling,
       because m6 then carries less than its share
   * - 5
     - bias diode, tail source and m6 at 0.7/1.4 um, a trial sizing of the
       working tree that was not kept
     - the first candidate that passes takes 1.2 uA, so the cell would draw
       1.92 uA by its sizing and about 2.06 uA at ff_hot, where the present
       cell draws 7% over its sizing, and its tail sits at 174 mV at ss_cold,
       under the sizing's 180 mV

A larger bias diode in a cell of its own would cut the spread without touching
the output stage. The OTA floorplan has no place for it yet, so the row stands
open in signoff/pending.

The transconductor misses its own bandwidth row and three saturation-margin
rows, all bounded by OTA1. With z swinging the full 200 mVpp, OTA1's gates and
tail follow half of it on top of the input, and its least margin is 91.4 mV in
the tail source at ss_cold, 80.3 mV in the pair at sf_cold and 1.14 V, and
98.7 mV in the mirror copy at fs_hot. OTA2 keeps 99.3 mV or more, least in its
tail source at ss_cold with 67.2 nA. The pending rows give each device.

Below the pseudo-resistor corners
---------------------------------

Each multiple-input gate takes its inputs through CG and takes its DC level
through one pseudo-resistor stack from each input. Above the corner
1/(2 pi Rpr C) the capacitors set the gate weights, and the trim capacitors of
OTA1 hold alpha - beta at -1.08%. Below the corner the stacks' conductances set
the weights instead, and the trims do not reach them. A spread of a few percent
between the stacks of OTA1 then moves alpha - beta by as much as 1/A, so
the z conductance (1 - A (alpha - beta))/(Rset (1 + A beta)) can change sign
there. The same spread moves gm and the differencing gain by less, because
there it enters without the factor A.

Every z node of the ladder has a DC path of about R0 to VCM, and the node's net
conductance must stay positive. The rows below hold the z conductance to
0.1/R0 of either sign from 0.01 Hz to 20 kHz, the same 10 R0 as the 1 kHz row
``vd_diba_zout``. With -0.1/R0 a node keeps at least 0.9/R0. The differencing
gain and gm are held at 100 Hz, the lowest frequency of the specification's
band, to the limits of their 5 kHz rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limits
     - tt
     - Worst corner
     - Worst mismatch sample at tt
   * - ``vd_diba_z_conductance_least``
     - -0.1/R0 to 0.1/R0
     - 0.0012/R0
     - 0.0007/R0 (fs_hot)
     - -0.0445/R0 (sample 3, at 0.01 Hz)
   * - ``vd_diba_z_conductance_greatest``
     - -0.1/R0 to 0.1/R0
     - 0.0307/R0
     - 0.0383/R0 (sf_cold)
     - 0.0398/R0 (sample 5)
   * - ``vd_diba_gain_error_100hz``
     - -2.5% to 2.5%
     - -0.77%
     - -0.77% (tt), -0.53% at fs_hot
     - -0.79% (sample 7)
   * - ``vd_diba_gain_error`` (5 kHz)
     - -2.5% to 2.5%
     - -0.74%
     - -1.21% (fs_hot)
     - -0.75% (sample 7)
   * - ``vd_diba_gm_rset_100hz``
     - 0.95 to 1.05
     - 0.988
     - 0.975 (fs_hot)
     - 0.976 (sample 2)
   * - ``mi_ota_gm_pr_corner``
     - at most 50 Hz
     - 0.38 Hz
     - 38.4 Hz (fs_hot, inp2)
     - not sampled

Every row is met. Every nominal corner keeps the z conductance positive over
the whole sweep. Five of the 10 samples at tt turn it negative, below 0.14 to
0.45 Hz. Ten samples drawn at fs_hot, outside the rows, turn it negative in 4
cases, below 11 to 32 Hz, with a least of -0.0179/R0 (-56 R0).

The trim capacitors of OTA1 lower the corner of inp1, inn1 and inn2 to 37.6 to
37.8 Hz at fs_hot, so the highest corner is that of inp2, which has no trim. At
ss_cold and sf_cold every input reads 2.0 TOhm. That is what the simulator's
junction gmin of 1e-12 S gives at the two ends of a stack in series, so the
stack itself conducts less there.

These figures come from ``signoff sim signoff/ladder.toml BENCH`` for the
benches vd_diba_z_conductance, vd_diba_difference, vd_diba_gm and
mi_ota_gm_gate on the extracted netlists at e77cc74, and the fs_hot samples
from the same command with ``--corner fs_hot --samples 10``.

The transconductor misses ``vd_diba_gm_bandwidth``. Iz falls 3 dB at 573 to
626 kHz, against the plan's 1 MHz for every OTA loop. V(x), the loop's own
output, reads 0.95 to 1.22 MHz. The rest of the loss comes from the current that
v+ couples onto z through CG and OTA1's positive gate, which leads by 90 degrees
and cancels part of the lagging Rset current near 1 MHz. Above about 3 MHz that
coupled current is larger than the Rset current, so Iz rises again.

Operating point and sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

The AC at 0.01 Hz reads the teraohm nodes of the stacks, so check these points
before you trust a figure under 1 Hz:

- Every bench prints every node voltage at its operating point and fails on a
  node more than 10 mV outside the supplies. A run at e77cc74 found the final
  solution about 0.95 mV from the seed's nodesets at tt, so the second solve
  leaves the seed's gmin of 1e-9 S.
- At tt, reruns of the z_conductance deck with reltol 1e-4 and 1e-5 and vntol
  1e-8 gave the same node voltages within 15 uV and the same conductances to
  four digits.
- The default gmin of 1e-12 S sets part of the figure. On sample 3 at tt the
  least conductance reads -0.0445/R0 with 1e-12 S, -0.0441/R0 with 1e-13 S and
  -0.0327/R0 with 1e-14 S, and with 1e-15 S ngspice falls back to its transient
  operating point, which the benches refuse. The rows use the default gmin, as
  every other bench does.
- 80 points a decade gave the same least and greatest as 20 on sample 3.

The test benches/tests/test_vd_diba_second_calculation.py compares these
figures with a second simulation or a hand calculation, at tt for the VD-DIBA
and at fs_hot for mi_ota_gm, on the netlists that ``signoff extract`` wrote.
The figures below are from its run at 7dd9ad6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Agreement
   * - z conductance at its greatest, 2.514 Hz
     - 0.03068/R0
     - in-phase current of a 20 mV sine on z, 0.03068/R0
     - within 3%
   * - gain_error_z_100hz_pct, gain_error_v_100hz_pct
     - -0.692%, -0.773%
     - amplitude of w under a 50 mV sine of 100 Hz on z, then on v,
       -0.690% and -0.771%
     - within 0.2 points
   * - gm_rset_100hz
     - 1.3195 uS
     - 1/Rset from the model card, 1.3346 uS
     - within 5%
   * - bandwidth_hz, x_bandwidth_hz
     - 582 kHz, 1.07 MHz
     - a sine at each edge gives 0.707 of the Iz at low frequency with
       7.1 degrees of lag, and 0.699 of V(x) with 46 degrees
     - 0.707 within 0.05, lagging
   * - pr_corner_hz of inp1 of mi_ota_gm at fs_hot
     - 8.53 GOhm, 494 fF, 37.8 Hz
     - 1 mV DC steps on inp1 with gp held, 8.535 GOhm, and the kit's MIM
       values with the extracted wiring, 476 fF, so 39.2 Hz
     - within 5% for R, 10% for C and the corner

Effect of gmin
--------------

Both OTAs hold their gates at their inputs' DC level through pseudo-resistor
stacks, and ngspice's default gmin of 1e-12 S, which it puts across every
junction, sets those stacks at tt and at the cold corners. The mi_ota note
(section Effect of gmin) gives the stack figures and the runs. The figures below
come from the same runs at 961c5f9, before OTA2 became mi_ota_diff: ``signoff sim signoff/ladder.toml BENCH`` at
the default gmin, and ``signoff sim STUDY.toml BENCH`` on a copy of the
configuration outside the repository with gmin=1e-15 or gmin=1e-18 added to its
``[spice]`` options. The z sweep is ``python3 benches/gmin_study.py RUN GMIN
vd_diba_zout_sweep OUT --steps GMIN`` at 3e461fa, on the run folders of the
default vd_diba_zout run. It drives z with an AC source from 10 uHz to 10 kHz,
with every input at VCM, and reads the z conductance as the real part of the
current that z takes from the source. A positive conductance is a positive z
resistance. The sign-off changes nothing for this study.

Below the gates' corners each gate sums its inputs through the stacks'
conductances rather than through CG. The trim capacitors then no longer set the
gate weights, and the mismatch between the stacks does. The z conductance
therefore leaves its 1 kHz value below about 1 Hz at tt with the default gmin,
and below about 0.1 Hz without it. At ff_hot and fs_hot the stacks are a few
tens of gigaohms at any gmin, and the z resistance stays at 830 to 1,380 R0 from
10 uHz to 100 mHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where
     - gmin 1e-12 S
     - 1e-15 S
     - 1e-18 S
   * - z conductance at 10 mHz
     - tt
     - 1.6 nS
     - 15.6 nS
     - 2.2 nS
   * -
     - 10 mismatch samples
     - -59.4 to +53.1 nS, 5 negative
     - -21.6 to +56.7 nS, 3 of 9 negative
     - -39.9 to +67.3 nS, 4 negative
   * -
     - ss_cold, sf_cold
     - 1.8 nS, 3.0 nS
     - not converged
     - not converged
   * - z conductance at 100 mHz
     - 10 mismatch samples
     - -53.9 to +51.7 nS
     - +26.4 to +40.3 nS (9 samples)
     - +24.6 to +42.7 nS
   * - z conductance at 1 Hz
     - 10 mismatch samples
     - +27.7 to +45.7 nS
     - +34.4 to +40.4 nS (9 samples)
     - +33.1 to +40.5 nS
   * - z_offset_na of vd_diba_gm
     - tt
     - -4.2 nA
     - -7.8 nA
     - -6.9 nA
   * -
     - 10 mismatch samples
     - -17.7 to +6.3 nA
     - -29.8 to +4.5 nA (9 samples)
     - -18.3 to +12.0 nA
   * - sat_margin_mv of vd_diba_swing
     - tt
     - 165.3 mV
     - 162.9 mV
     -
   * - current_ua of vd_diba_supply
     - tt
     - 1.487 uA
     - 1.482 uA
     -

The z conductance at 1 kHz is 32.7 nS at tt (40.8 R0), so at 10 mHz and below the
mismatch samples reach about twice that, of either sign, at every gmin. The
lower gmin does not narrow or widen that spread in these ten samples, but it
moves each sample by up to 59 nS and moves the frequency where the spread begins
down by a decade. At the cold corners every stack reads 2/gmin with the default
gmin, so no stack mismatch can show there at all. Mismatch is drawn at tt only.
No row checks the z resistance below 1 kHz, and the filter's behaviour with a
negative z resistance at very low frequency is not checked here.

The z offset over mismatch moves by up to 12 nA in a sample, and its worst value
reaches -29.8 nA at 1e-15 S, against the row's 50 nA. Two routes to the operating
point at tt give -7.77 and -7.95 nA at 1e-15 S and -6.94 and -6.41 nA at 1e-18 S,
so these moves are larger than the spread of the solution. The offset follows
the gates' DC levels, which sit within a few millivolts of VCM without gmin and
within 0.4 mV with it (see the mi_ota note).

These figures do not move by more than is shown, at tt, ff_hot and fs_hot and in
the mismatch samples where the bench runs them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest change from the default
   * - zout_r0 at 1 kHz, tt and 10 samples
     - 0.2%; the samples span 39.99 to 41.97 R0 at the default and 39.94 to 42.01
       R0 at the lower gmin values
   * - zout_r0 at 1 kHz, ff_hot and fs_hot
     - 7% at fs_hot, within the spread of the solution (see below)
   * - z_capacitance_ff
     - 2.6% (ff_hot, 1e-15 S)
   * - gm_rset, nominal and 10 samples
     - 0.0001
   * - lag_deg
     - 0.02 degrees
   * - linearity_pct
     - 0.003 points
   * - vd_diba_difference figures (1e-15 S)
     - gain error 0.001 points, bandwidth 0.4%, lag 0.025 degrees
   * - vd_diba_loop_gm and vd_diba_loop_difference (1e-15 S)
     - unity frequency 0.9%, phase margin 0.5 degrees
   * - sat_margin_mv at ff_hot and fs_hot (1e-15 S)
     - 0.02 mV

The z resistance at 1 kHz at fs_hot depends on the route to the operating point
once gmin is lowered. The sign-off's route gives 43.15 R0 at the default, 40.00
at 1e-15 S and 43.52 at 1e-18 S, and the second route gives 43.01, 41.79 and
43.05 R0. Rerun with reltol=1e-6 at 1e-15 S, the two routes reach operating
points that agree to 1 uV at every node and still read 41.79 and 40.00 R0, so
this spread comes from the small-signal solution and not from gmin. The row is
decided at ff_hot with 31.7 R0 against a floor of 10.

Every vd_diba bench at ss_cold and sf_cold ends in ngspice's transient operating
point at 1e-15 S, which the benches refuse, and so do the zout and gm benches and
the z sweep, the only ones run at 1e-18 S. Mismatch sample 3
fails in the same way at 1e-15 S in the zout and gm benches and converges at
1e-18 S. Stepping gmin down from the seed at ss_cold in the z sweep converges at
1e-13 and 1e-14 S, but at 1e-14 S the gates of both OTAs sit at 1.07 to 1.10 V
and both tails at 0.53 V, which leaves the input pairs out of saturation, and
1e-15 S fails.

Every bench solves a seed operating point at a junction gmin of 1e-9 S and takes
its node voltages as nodesets for the final one. In the z sweep at tt, ff_hot,
fs_hot and the ten samples, the final operating point lies within 2.0 mV of the
seed at every node with the default gmin, within 10.9 mV at 1e-15 S and within
7.3 mV at 1e-18 S. The largest moves are on the inner nets of the stacks.
