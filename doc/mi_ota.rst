Multiple-input OTA
==================

The multiple-input OTA (``mi_ota``) is the building block of every VD-DIBA. It is
an NMOS input pair with a PMOS mirror load, followed by a Miller-compensated
class-AB output stage. Each gate of the pair is a multiple-input gate: it sums two
inputs through equal MIM capacitors CG, and its DC level is set by one
pseudo-resistor stack from each input. In the VD-DIBA the two OTAs close their
loops through these sums, for example OTA1 sums v+ with VCM on its positive gate
and v- with its own output on its negative gate.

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

Every input must sit at VCM (0.67 V) at DC, because the multiple-input gates take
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
     - nfet_01v8_lvt, 1/1 um, 2 and 12 fingers
     - bias diode and tail source, 288 nA in the tail
   * - m1, m2
     - nfet_01v8_lvt, 2.5/2 um, 4 fingers each
     - input pair, common-centroid
   * - m4, m3
     - pfet_01v8_lvt, 1/2 um, 4 fingers each
     - mirror load
   * - m5
     - pfet_01v8_lvt, 1/2 um, 4 fingers
     - output, gate on the first-stage output n1
   * - m6
     - nfet_01v8_lvt, 1/1 um, 18 fingers
     - output, gate AC-coupled from n1 through cac and biased from ibias
       through one pseudo-resistor pair, 432 nA
   * - cp1, cp2, cn1, cn2
     - cap_mim_m3_1, two 11.1 um units each, 0.5 pF
     - summing capacitors CG of the two gates
   * - cc, rz
     - cap_mim_m3_1 of 11.6 um, res_xhigh_po of 0.35 by 14.5 um
     - Miller capacitor with its zero-nulling resistor (about 107 kOhm)
   * - cac
     - cap_mim_m3_1 of 12.7 um
     - coupling capacitor of the class-AB gate
   * - rp1, rp2, rn1, rn2
     - 10 back-to-back pairs of pfet_01v8_lvt, 0.42/20 um
     - pseudo-resistors of the multiple-input gates, sized at fs_hot
   * - rab
     - 1 pair of pfet_01v8_lvt, 0.42/20 um
     - pseudo-resistor of the class-AB gate

The sizing makes these choices, in this order:

- The currents are whole numbers of the 24 nA unit of the bias diode: 288 nA in
  the tail and 432 nA in the output stage, 720 nA in all against the plan's 0.8 uA.
- The pair's finger is the narrowest that reaches 90% of the weak-inversion gm/Id
  of a very wide device at tt.
- The output PMOS has the most fingers that still leave 130 mV across the mirror
  copy m3 at fs_hot. The fast low-Vt PMOS at 85 C has the least Vsg, and the
  copy sees the Vsg of m5, so m5 runs denser than the mirror.
- VCM is the lowest level on a 10 mV grid that gives the tail 180 mV at ss_cold
  and sf_cold at 1.14 V, and the pair must then keep 100 mV at sf_cold.
- The pseudo-resistor stack has enough pairs for a corner of 50 Hz at fs_hot with
  a 15% margin.
- The Miller capacitor follows from the pair's gm at ff_hot and a loop unity
  target of 0.9 MHz. The one-pole estimate ignores the output pole, so the
  simulated unity frequency is about 20% lower.
- The zero-nulling resistor is 1.8 over the output stage's gm at tt, which puts
  the Miller zero in the left half-plane.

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

Benches
-------

Every bench runs on the extracted netlist with a 750 kOhm load to VCM and 1 pF to
ground, and with the 48 nA bias input from a bench current source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - mi_ota_loop
     - follower with the loop broken by a voltage source at inn2, AC from 0.01 Hz
     - dc_gain_db (out over gp - gn at 0.01 Hz), unity_hz, phase_margin_deg
   * - mi_ota_follower
     - unity-gain follower (inp1 = in, inp2 = inn1 = VCM, inn2 = out), AC
     - bandwidth_hz, 3 dB below the gain at 1 kHz
   * - mi_ota_supply
     - follower at op
     - current_ua into vdd
   * - mi_ota_swing
     - follower, 200 mVpp at 5 kHz for three periods
     - sat_margin_mv, the least vds - vdsat over the last two periods
   * - mi_ota_gate
     - gates brought out of a copy of the netlist and driven by an AC current
     - pr_corner_hz, the highest 1/(2 pi Rpr CG) of the four inputs

The saturation margin leaves out the pseudo-resistors, which work in cut-off,
and the diode-connected devices mb and m4, whose drain follows their gate.

Results
-------

The figures below are from ``signoff run signoff/ladder.toml``, run by .ci/run in a
clean clone of commit 993a9ef, on the netlist that Magic extracted from the
layout. The worst corner is the one with the least margin to the row's limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
   * - mi_ota_dc_gain
     - at least 38 dB
     - 47.2 dB
     - 43.8 dB at fs_hot
   * - mi_ota_bandwidth
     - at least 1 MHz
     - 1.16 MHz
     - 1.07 MHz at ss_cold
   * - mi_ota_phase_margin
     - at least 60 degrees
     - 66.4 degrees
     - 61.5 degrees at ff_hot
   * - mi_ota_current
     - at most 0.8 uA
     - 0.753 uA
     - 0.780 uA at ff_hot
   * - mi_ota_sat_margin
     - at least 100 mV
     - 174 mV
     - 117 mV at ss_cold (tail mt)
   * - mi_ota_pr_corner
     - at most 50 Hz
     - 0.38 Hz
     - 45.6 Hz at fs_hot
   * - mi_ota_sat_margin_supply_ends
     - at least 100 mV
     - 174 mV at 1.14 V
     - 62 mV at sf_cold and 1.14 V (pair m1), not met
   * - mi_ota.area_um2
     - none of its own
     - 4,571 um2
     -

The supply-end row is not met. At sf_cold the slow PMOS needs a large Vsg, which
lowers the first-stage output, and at 1.14 V the input pair keeps only 62 mV on
the peaks of the 200 mVpp signal. Fewer output PMOS fingers lift that node less,
but the copy m3 then falls under 100 mV at fs_hot, where the fast low-Vt PMOS has
the least Vsg. The row stays in signoff/pending.

At fs_hot the bench reads 7.24 GOhm and 482 fF for each input branch, 45.6 Hz.
As a second calculation, ten pairs of 0.756 GOhm (one pair simulated alone at
fs_hot) and two 11.1 um MIM units of the kit's model at fs_hot (443 fF in all,
without the wiring) give 1/(2 pi Rpr CG) = 47.5 Hz.
