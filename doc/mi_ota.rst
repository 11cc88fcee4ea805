Multiple-input OTA
==================

The multiple-input OTA (``mi_ota``) is the building block of every VD-DIBA. It is
an NMOS input pair with a PMOS mirror load, followed by a Miller-compensated
class-AB output stage. Each gate of the pair is a multiple-input gate: it sums two
inputs through equal MIM capacitors CG, and its DC level is set by one
pseudo-resistor stack from each input. In the VD-DIBA the two OTAs close their
loops through these sums. For example, the differencing unit sums z with VCM on
its positive gate and v with its own output on its negative gate (see the VD-DIBA
note). The VD-DIBA uses two variants of this cell: mi_ota_gm, with trim
capacitors on its gates, and mi_ota_diff, with currents and compensation of its
own. The VD-DIBA note describes both.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp1, inp2
     - input
     - inputs summed on the positive gate gp
   * - inn1, inn2
     - input
     - inputs summed on the negative gate gn
   * - out
     - output
     - class-AB output
   * - ibias
     - input
     - bias current into the cell, 48 nA, from the reference's mirrors
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Every input must sit at VCM (0.665 V) at DC, because the multiple-input gates take
the mean DC level of their inputs and the pair's headroom is sized for VCM.

Circuit
-------

All devices are sized by ``sizing/mi_ota.py`` from the budgets and the kit's
models, and the schematic and the layout both read its output. The values below
are those of the present sizing.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - mb, mt
     - nfet_01v8_lvt, 0.5/1 um, 2 and 12 fingers
     - bias diode and tail source, 288 nA in the tail
   * - m1, m2
     - nfet_01v8_lvt, 2.5/2 um, 4 fingers each
     - input pair, common-centroid
   * - m4, m3
     - pfet_01v8_lvt, 3/2 um, 4 fingers each
     - mirror load
   * - m5
     - pfet_01v8_lvt, 1/2 um, 8 fingers
     - output, gate on the first-stage output n1
   * - m6
     - nfet_01v8_lvt, 0.5/1 um, 18 fingers
     - output, gate AC-coupled from n1 through cac and biased from ibias
       through one pseudo-resistor pair, 432 nA
   * - cp1, cp2, cn1, cn2
     - cap_mim_m3_1, two 11.1 um units each, 0.5 pF
     - summing capacitors CG of the two gates
   * - cc
     - cap_mim_m3_1 of 11.1 um
     - Miller capacitor
   * - rz
     - four res_xhigh_po of 0.35 by 16.12 um in series
     - zero-nulling resistor, about 546 kOhm at fs_hot
   * - cac
     - cap_mim_m3_1 of 5.0 um
     - coupling capacitor of the class-AB gate
   * - rp1, rp2, rn1, rn2
     - 12 back-to-back pairs of pfet_01v8_lvt, 0.42/20 um
     - pseudo-resistors of the multiple-input gates, sized at fs_hot
   * - rab
     - 1 pair of pfet_01v8_lvt, 0.42/20 um
     - pseudo-resistor of the class-AB gate

Sizing
------

The sizing makes these choices, in this order. Each line of its log
(``make sizing``) gives the figure that decided the choice.

- The currents are whole numbers of the 24 nA unit of the bias diode: 288 nA in
  the tail and 432 nA in the output stage, 720 nA in all against the plan's 0.8 uA.
- The pair's finger is the narrowest that reaches 90% of the weak-inversion gm/Id
  of a very wide device at tt (2.5 um).
- The mirror's finger follows the same rule at fs_hot (3 um). A mirror near weak
  inversion has the least vdsat, and the copy m3 keeps only the Vsg of m5 less
  that vdsat.
- The pseudo-resistor stack is simulated as it is drawn, with one well on the
  middle node of the whole stack, at fs_hot. CG takes its fs_hot value of 443 fF.
  The stack gets enough pairs for a corner of 50 Hz with a 15% margin. Twelve
  pairs give 8.69 GOhm, a corner of 41.4 Hz, which is 1.21 times under 50 Hz
  before the wiring and gate capacitance are counted.
- The output PMOS fingers and VCM are chosen together on the swing itself. For
  each count from 4 to 12, the follower with the 200 mVpp, 5 kHz input is
  simulated at every corner, at 1.14 V and 1.26 V, and at VCM of 0.64 V and
  0.69 V. The least vds - vdsat of each device is taken as linear in VCM between
  those runs, VCM is set on a 5 mV grid to give the greatest least margin, and
  the count with the greatest margin wins. The tail must then still sit at
  180 mV or more at ss_cold and sf_cold at 1.14 V, as the plan asks. The next
  section gives the result.
- The compensation is derived from the output pole and the load, as the section
  after that describes.

Headroom at 1.14 V
------------------

The row at both supply ends is decided at sf_cold and 1.14 V, where the slow
PMOS at -40 C has the largest Vsg. The output PMOS sets the first-stage output,
n1 = VDD - Vsg5, and the input pair must fit between n1 and the tail. The budget
below is worked from ``signoff sim signoff/ladder.toml mi_ota_headroom --corner
sf_cold --at vdd=1.14 --schematic``, which follows n1, the tail and gp over the
swing, and from the mi_ota_swing bench at the same point. VCM is 0.665 V.

.. list-table::
   :header-rows: 1

   * - Item
     - mV
   * - supply
     - 1,140
   * - n1 at its lowest, when m5 carries the load current at the positive peak
     - 406
   * - Vsg of m5 at that moment
     - 734
   * - tail at its highest, with gp 49.6 mV above VCM
     - 267
   * - vds of m1 at its least, n1 - tail
     - 140
   * - margin of m1, from mi_ota_swing
     - 105
   * - vdsat of m1, the difference
     - 35

Two other devices bound the same choice. The tail source mt keeps the tail less
its vdsat on the negative peak. At ss_cold and 1.14 V the tail falls to 145 mV and
the margin is 110 mV, so VCM cannot go lower. The copy m3 keeps the Vsg of m5 less
its own vdsat. At fs_hot and 1.26 V the fast PMOS at 85 C leaves m3 only 171 mV at
the negative peak, and the margin is 107 mV. A less dense m5 would lift n1 for m1
and take the same room off m3. The Vsg of m5 moves by about 550 mV between
sf_cold (734 mV) and fs_hot (171 mV), which is why the three margins meet near 105
to 110 mV.

These attempts were made on the row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Least margin
     - Source of the figure
   * - m5 of 1/2 um with 4, 6 and 12 fingers, 1/2 um mirror, VCM 0.67 V
     - 62 mV (m1 at sf_cold, 1.14 V, 4 fingers)
     - sign-off runs of the first mi_ota
   * - mirror of 4/2 um, m5 of 1/2 um with 8 fingers, VCM 0.67 V
     - 101 mV, but a phase margin of 55 degrees with the first compensation
     - schematic runs of the benches on edited copies of the sizing's output,
       whose scripts are not kept
   * - mirror of 4/2 um, m5 of 2/4 um with 10 to 12 fingers
     - 108 to 113 mV, but a phase margin of 48 degrees with the first
       compensation, because m5 adds about 200 fF on n1
     - the same
   * - present sizing, m5 of 1/2 um with 4 to 12 fingers against VCM
     - 82 to 106 mV, best at 8 fingers and 0.665 V
     - the log of ``make sizing``
   * - present sizing after extraction
     - 103.5 mV (m3 at fs_hot, 1.26 V)
     - the sign-off run in Results

A VCM that tracks the Vgs of the input pair would remove the 43 mV by which the
tail sits higher at sf_cold than at ss_cold (225 and 182 mV in the sizing log).
Worked roughly through the same budget, with that room shared by the three
devices, it would raise their margins by 10 to 15 mV. It changes how VCM is made, and the
fixed VCM already meets the row, so it was not taken.

Compensation
------------

The loop is that of the unity-gain follower. Out returns through CG onto gn, which
also holds CG to VCM and the pair's gate capacitance, so the feedback factor is
CG/(2 CG + Cgg2), about 0.47. The load is the 1 pF of the bench plus that series
branch, about 1.27 pF, and 750 kOhm to VCM.

The sizing solves a small-signal model of the two stages (n1, the node between
rz and cc, and out) with the mirror pole on one half of the first stage. Its
transconductances and gate capacitances come from the follower's operating point
at each corner, and its MIM and resistor values from the kit at that corner.

- The output pole is gm_out/(2 pi C_load), with gm_out = gm5 + gm6 cac/(cac +
  Cgg6). It is lowest at fs_hot, at 1.55 MHz.
- Rz puts the compensation zero on that pole: Rz = (1 + C_load/Cc)/gm_out, which
  is 546 kOhm at fs_hot. It is drawn as four segments so that it stands beside
  cc.
- Cc and cac are taken from a grid of MIM sides. The pick keeps the model's phase
  margin at 67.5 degrees or more and its follower bandwidth at 1.10 MHz or more
  at every corner, with the most room left on the scarcer of the two. It is
  11.1 um for cc and 5.0 um for cac.

The allowances over the floors of 60 degrees and 1 MHz come from measurement.
The model gives 68.8 degrees at ff_hot and 1.13 MHz at ss_cold. The schematic, in
``signoff sim signoff/ladder.toml mi_ota_loop --schematic`` and the same for
mi_ota_follower, gives 68.3 degrees and 1.14 MHz there, but 1.22 MHz at fs_hot,
where the model reads 1.39 MHz. The extracted netlist of the sign-off run reads
the margin 5.0 to 7.6 degrees under the schematic at every corner, and the
bandwidth from 10% under (ff_hot) to 19% over (ss_cold) it.

Simulation
----------

The operating point of this cell is hard for ngspice, because the gate nets and
the pseudo-resistor nets are joined to the rest only through teraohms. From a
cold start Newton creeps for thousands of steps, and ngspice falls back to its
transient operating point, which leaves the gates wherever a short ramp put them.
Every bench therefore solves the operating point twice. The first solution uses a
junction gmin of 1e-9 S, and its node voltages are the nodesets of the second,
which runs at the default gmin with up to 3000 iterations. A run that still ends
in the transient operating point is refused.

The second run prints its operating point ahead of the analysis, and the bench
fails if any node, the inner nodes of the kit's devices included, lies more than
10 mV below vss or above vdd. The default reltol allows 1.2 mV at 1.2 V, and a
junction forward-biased by 10 mV conducts under half its saturation current. The
AC analyses and the transients start from this point, because every bench source
starts at its DC level. The VD-DIBA benches share this plumbing.

Every ngspice run of the sizing and the benches also fails on a transient that
ngspice aborts ("Timestep too small", "simulation(s) aborted") and on one whose
last time point falls short of its stop time, which the run prints after each
transient.

Benches
-------

Every bench runs on the extracted netlist with a 750 kOhm load to VCM and 1 pF to
ground, and with the bias input from a bench current source. The source gives the
sizing's 48 nA unless a row sets ``at = {ibias = [...]}``. The sign-off run then
passes the value in SIGNOFF_IBIAS as written in the row, either as a plain number
in amperes (4.32e-08) or with one lowercase SPICE prefix (43.2n). Any other text,
a value of zero or less, or a current outside 1 nA to 1 uA fails the bench. The
rows that end in ``_bias_ends`` hold the phase and saturation margins at 43.2 nA
and 67.2 nA, the range that the bias cell's output rows allow.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - mi_ota_loop
     - follower broken at inn2, AC from 0.01 Hz, first with a voltage source in
       the break and then with a current into it (Middlebrook's double
       injection); then the closed follower
     - dc_gain_db (out over gp - gn at 0.01 Hz), unity_hz, phase_margin_deg,
       follower_margin_deg (the margin of H/(1 - H) from the closed follower),
       margin_difference_deg
   * - mi_ota_follower
     - unity-gain follower (inp1 = in, inp2 = inn1 = VCM, inn2 = out), AC
     - bandwidth_hz, 3 dB below the gain at 1 kHz
   * - mi_ota_supply
     - follower at op
     - current_ua, the current into vdd less the bias input that the bench drives
   * - mi_ota_swing
     - follower, 200 mVpp at 5 kHz for three periods
     - sat_margin_mv, the least vds - vdsat over the last two periods
   * - mi_ota_swing_low
     - as mi_ota_swing, with the input centred 100 mV under VCM
     - sat_margin_mv; no row uses it, so run it with ``signoff sim``
   * - mi_ota_gate
     - gates brought out of a copy of the netlist and driven by an AC current
     - pr_corner_hz, the highest 1/(2 pi Rpr CG) of the four inputs

The saturation margin leaves out the pseudo-resistors, which work in cut-off,
and the diode-connected devices mb and m4, whose drain follows their gate.

A single voltage source in the break reads the loop gain as -v(out)/v(fb), which
is A + Zo/Zin rather than A Zin/(Zin + Zo). The input of inn2 is a 0.5 pF
capacitor, so Zo/Zin is not small near crossover, and that reading was about
5 degrees high. The double injection combines the voltage ratio Tv and the
current ratio Ti as (Tv Ti - 1)/(Tv + Ti + 2), which gives the loop gain itself.

The current row counts the current into vdd less the 48 nA bias input. The
reference's mirrors supply that input, and the plan budgets it under the
reference's own 1 uA. With the input counted, the cell draws 48 nA more.

Second calculations
-------------------

``signoff`` takes the figures of these command benches as printed, so each kind of
figure is compared once with a calculation of its own in
benches/tests/test_second_calculation.py, at tt and 1.2 V on the schematic. The
phase margin is checked at every corner and on the extracted netlist by the row
mi_ota_margin_agreement.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Agreement
   * - dc_gain_db
     - 48.23 dB
     - 48.29 dB from gm1/(gds1 + gds3) times gm5/(gds5 + gds6 + 1/750 kOhm)
       at the operating point
     - within 0.5 dB
   * - unity_hz
     - 903 kHz
     - 1.079 MHz, beta gm1/(2 pi Cc)
     - ratio 0.8365, within 5% of it
   * - bandwidth_hz
     - 1.263 MHz
     - 1.079 MHz, the same estimate
     - ratio 1.170, within 5% of it, so a bandwidth 15% high fails
   * - current_ua
     - 0.742 uA
     - 0.720 uA from the mirror ratios, 48 nA times 30 over 2
     - ratio 1.031, within 3% of it, so the 48 nA bias input left in the figure
       (ratio 1.097) fails
   * - sat_margin_mv
     - 168.4 mV
     - 167.0 mV from two operating points with the input held at VCM +-100 mV
     - within 10 mV
   * - phase_margin_deg
     - 70.7 degrees (extracted)
     - 71.7 degrees from the closed follower (extracted)
     - within 2 degrees at every corner
   * - pr_corner_hz
     - 38.6 Hz at fs_hot (extracted, 8.53 GOhm and 483 fF)
     - 41.4 Hz from the drawn stack of 8.69 GOhm and CG of 443 fF at fs_hot,
       without wiring
     - ratio 1.07, within 8%

At 0.01 Hz the class-AB gate of m6 follows n1 by only 0.17% at tt, so m6 takes
part in the gain calculation through its gds alone.

Results
-------

The figures below are from ``signoff run signoff/ladder.toml`` at 961c5f9. They are the values of build/signoff/ladder/spec/values.csv of that
run, on the netlist that Magic extracted from the layout. The worst corner is the
one with the least margin to the row's limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
   * - mi_ota_dc_gain
     - at least 38 dB
     - 48.2 dB
     - 39.9 dB at fs_hot
   * - mi_ota_bandwidth
     - at least 1 MHz
     - 1.24 MHz
     - 1.13 MHz at fs_hot
   * - mi_ota_phase_margin
     - at least 60 degrees
     - 70.7 degrees
     - 62.5 degrees at ff_hot
   * - mi_ota_phase_margin_supply_ends
     - at least 60 degrees
     - 70.7 degrees at 1.14 V
     - 62.5 degrees at ff_hot and 1.26 V
   * - mi_ota_margin_agreement
     - at most 2 degrees
     - 1.06 degrees
     - 1.40 degrees at ss_cold
   * - mi_ota_current
     - at most 0.8 uA
     - 0.741 uA
     - 0.764 uA at ff_hot
   * - mi_ota_sat_margin
     - at least 100 mV
     - 168.9 mV
     - 104.1 mV at fs_hot
   * - mi_ota_sat_margin_supply_ends
     - at least 100 mV
     - 168.3 mV at 1.14 V
     - 103.5 mV at fs_hot and 1.26 V
   * - mi_ota_sat_margin_mismatch
     - at least 100 mV
     - 161.0 mV, least of 10 samples (sample 4)
     -
   * - mi_ota_pr_corner
     - at most 50 Hz
     - 0.38 Hz
     - 38.6 Hz at fs_hot
   * - mi_ota.area_um2
     - none of its own
     - 5,323 um2
     -

The rows ``mi_ota_phase_margin_bias_ends`` and ``mi_ota_sat_margin_bias_ends``
came after that run. ``signoff sim signoff/ladder.toml mi_ota_loop mi_ota_swing
--samples 0`` at 335f0a5 (run together with the VD-DIBA benches) gives them on
the extracted netlist as follows. The least phase margin is 62.5 degrees at
ff_hot and 43.2 nA. The least saturation margin is 96.2 mV in m3 at fs_hot and
43.2 nA, and 99.5 mV in mt at ss_cold and 67.2 nA, so that row is open in
signoff/pending. A lower bias takes from m3 at fs_hot and a higher bias takes
from mt at the cold corners.

Mismatch is drawn at tt, as the specification draws it for the filter. Drawn at
the points where the margins are least, the same ten samples on the schematic
give 77 to 128 mV at sf_cold and 1.14 V and 60 to 138 mV at fs_hot and 1.26 V
(``signoff sim signoff/ladder.toml mi_ota_swing --corner fs_hot --at vdd=1.26
--schematic``, which also runs the mismatch row's samples at the corner it is
given). The offset of the pair thus takes up to 45 mV off the margin there. No
row of the specification asks for it.

With the input centred 100 mV under VCM, ``signoff sim signoff/ladder.toml
mi_ota_swing_low`` on the extracted netlist gives a least margin of 127.7 mV at
tt, 69.7 mV at ss_cold and 72.1 mV at fs_hot. The filter's input level and its
tolerance are for the datasheet, as the design review records.

Effect of gmin
--------------

ngspice puts gmin, 1e-12 S unless an option sets it, across every junction of
every MOS device. A pseudo-resistor stack has its well on its middle net, so each
diffusion of the stack has gmin to that net, and the two end diffusions alone put
2/gmin, 2 TOhm, across the stack. Where the channels conduct less than that, the
benches read gmin rather than the stack. That is the case at tt and at both cold
corners. The sign-off keeps the default gmin. The figures below come from study
runs at a lower gmin, outside the sign-off, and no row, bench or option was
changed for them.

The runs are these. The default figures are from ``signoff sim
signoff/ladder.toml BENCH`` at 961c5f9. The figures at 1e-15 and 1e-18 S are from
``signoff sim STUDY.toml BENCH`` at the same commit, where STUDY.toml is a copy of
signoff/ladder.toml kept outside the repository whose ``[spice]`` options read
``itl1=3000 gmin=1e-15`` (or ``gmin=1e-18``). Repeats by a second route to the
operating point, and the operating points themselves, are from ``python3
benches/gmin_study.py RUN GMIN BENCH OUT --steps GMIN`` at 3e461fa, on the run
folders of those runs. That script solves the sign-off's seed, then an operating
point at the study's gmin, and then the bench.

The gate bench reads each stack from its input to the gate. At the cold corners
the stack could not be read without gmin (see below), so the table gives it from
one device of the stack, 0.42/20 um with the extracted diffusion areas and all
its nets held by sources, times the 24 devices in series. That deck and the
stack decks quoted in this section are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stack at gmin 1e-12 S
     - 1e-15 S
     - 1e-18 S
   * - tt
     - 786 GOhm
     - 7,870 GOhm
     - 8,410 GOhm
   * - ff_hot
     - 20.3 GOhm
     - 22.0 GOhm
     - 22.0 GOhm
   * - fs_hot
     - 8.53 GOhm
     - 8.83 GOhm
     - 8.83 GOhm
   * - ss_cold
     - 2,000 GOhm
     - not converged
     - not converged; one device conducts 9.8e-17 S, so the stack is about
       2e17 Ohm
   * - sf_cold
     - 2,000 GOhm
     - not converged
     - not converged; one device conducts 1.3e-17 S, so the stack is about
       2e18 Ohm

The sizing simulates the stack without diffusion areas. The kit's pfet model
then leaks about 0.3 pS from each diffusion into the well at any gmin, so the
sizing's stack reads 1,560 GOhm at tt and about 6,000 GOhm at ss_cold at 1e-15 S
(678 and 1,465 GOhm at the default). Those figures are that leak, not the
channels. The extracted devices carry their areas and leak about 0.1 fS. At
fs_hot, where the stack is sized, the channels dominate, and the sizing's stack
and the extracted one agree within 2% at every gmin (8.69 and 8.53 GOhm at the
default, 9.00 and 8.83 GOhm at 1e-18 S). The choice of 12 pairs therefore
stands.

These figures move with gmin. The gate time constant is Rpr CG from the gate
bench, and it sets how long the gate's DC level takes to settle after a step of
the input's DC level. The gate levels are those of the OTAs inside vd_diba, from
the operating point of the vd_diba z sweep, with every input at VCM.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - gmin 1e-12 S
     - 1e-15 S
     - 1e-18 S
   * - pr_corner_hz
     - tt
     - 0.383 Hz
     - 0.0382 Hz
     - 0.0358 Hz
   * -
     - ff_hot
     - 16.55 Hz
     - 15.27 Hz
     - 15.24 Hz
   * -
     - fs_hot
     - 38.61 Hz
     - 37.29 Hz
     - 37.24 Hz
   * - gate time constant
     - tt
     - 0.42 s
     - 4.2 s
     - 4.4 s
   * -
     - ss_cold, sf_cold
     - 1.2 s
     - not converged
     - not converged; about 1e5 s from the device figure
   * - positive gates less VCM, nominal and 10 mismatch samples
     - tt
     - +0.32 to +0.38 mV
     - -3.1 to -2.4 mV (9 samples)
     - +2.1 to +5.4 mV
   * - sat_margin_mv of mi_ota_swing
     - tt
     - 168.9 mV
     - 166.3 mV
     -
   * - sat_margin_mv, least of the 10 mismatch samples
     - tt
     - 161.0 mV
     - 158.2 mV
     -
   * - current_ua of mi_ota_supply
     - tt
     - 0.741 uA
     - 0.737 uA
     -

The row mi_ota_pr_corner is decided at fs_hot, where the default gmin reads the
corner 3.5% high, so the row holds with more room without it. At tt the gate
settles ten times more slowly than the benches show. At the cold corners the
kit's model gives the stack so little conduction that the gate's DC level would
be set by leakage over about a day, not by its inputs. Only gmin holds the gates
at their inputs' level there, and no figure of those corners can be had without
it. The gate levels show the same at tt on a small scale. Without gmin they sit
within a few millivolts of VCM, on either side, depending on the gmin that is
left. The saturation margin and the current move at tt only, and this study did
not trace through which device. Their rows are decided at fs_hot and ff_hot, which
do not move.

These figures do not move by more than is shown, at tt, ff_hot and fs_hot and at
both supply ends where the bench runs them. The worst corner of each row stays
the same. The follower, supply and swing benches were run at 1e-15 S only, and
the loop and gate benches at both values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest change from the default
   * - dc_gain_db
     - -0.09 dB (tt at 1.26 V, 1e-15 S); 0.01 dB at the worst corner, fs_hot
   * - unity_hz
     - 1.1% (fs_hot)
   * - phase_margin_deg
     - -0.5 degrees at fs_hot at both gmin values; ff_hot moves +0.36 degrees at
       1e-15 S and not at 1e-18 S, so its worst value, 62.5 degrees, stays
   * - margin_difference_deg
     - 0.36 degrees (ff_hot at 1.26 V, 1e-15 S), under the row's 2 degrees
   * - bandwidth_hz of mi_ota_follower
     - 0.8% (fs_hot, 1e-15 S)
   * - sat_margin_mv at ff_hot and fs_hot, both supply ends
     - 0.01 mV

Below the default gmin, two routes to the operating point do not give exactly
the same figures, so a change of the size of that spread is not a change with
gmin. At tt the dc gain reads 48.17 and 48.20 dB at 1e-15 S by the two routes
(48.22 dB at the default), and the corner 0.03822 and 0.03819 Hz.

Every mi_ota bench that was run at ss_cold and sf_cold ends in ngspice's
transient operating point at 1e-15 and at 1e-18 S, which the benches refuse. Stepping gmin down
from the seed through 1e-12, 1e-13 and 1e-14 S reaches 1e-14 S in the gate bench
at ss_cold, but with the positive gate at 1.10 V, 440 mV over VCM, and 1e-15 S
then fails. The stack alone, between a source at VCM and a floating end, shows
the same, with the end at 1.08 V at 1e-14 S. A DC sweep of the stack alone at
ss_cold gives a negative slope at 1e-18 S, so ngspice does not resolve these
stacks there at all.

Every bench solves a seed operating point at a junction gmin of 1e-9 S and takes
its node voltages as nodesets (see Simulation). The VD-DIBA note gives how far the
final operating point lies from the seed at each gmin. At tt, ff_hot and fs_hot
the final point converges from those nodesets at 1e-15 and 1e-18 S in every
mi_ota bench that was run.
