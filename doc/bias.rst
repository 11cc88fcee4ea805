Bias reference
==============

The bias reference (``bias``) makes the 48 nA bias input of every OTA of the
filter. It is a self-biased beta multiplier of nfet_01v8_lvt and pfet_01v8_lvt
devices in weak inversion, with a tapped res_xhigh_po string as its reference
resistor. Nine PMOS mirror outputs each source 48 nA at tt into the bias diode of
one OTA. Eight feed the OTAs of the four VD-DIBAs, and one feeds the VCM buffer.

The NMOS diode m1 (one unit) and m2 (K units, its source on the resistor) carry
equal currents, set by the PMOS mirror above them. Both NMOS bulks are on vss, so
in weak inversion the current obeys I R = UT ln K rather than n UT ln K, and the
simulated drop is 1.17 UT ln K at tt. The sizing therefore finds the resistor by
simulation.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - rsrc
     - input
     - source of m2, which the level above ties to the tap of the trim code
   * - rtap0 to rtap7
     - output
     - taps of the reference string, at factor(k) times the nominal resistance
       from vss
   * - out1 to out9
     - output
     - mirror outputs, 48 nA each at tt into an OTA bias diode at about 0.35 to
       0.5 V

rsrc is not tied to any tap inside the cell. You must join it to the tap of the
code, through the trim switches in the filter or directly in a testbench.

Circuit
-------

The values below are those of the present sizing, ``sizing/bias.py``, which
writes build/bias/bias.spice and build/bias/bias.json.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Function
   * - m1
     - nfet_01v8_lvt, 3/2 um, 2 fingers
     - diode of the core, gate net ng
   * - m2
     - nfet_01v8_lvt, 3/2 um, 16 fingers (K = 8)
     - degenerated device, source on rsrc, drain on pd
   * - m3
     - pfet_01v8_lvt, 1/6 um, 2 fingers
     - PMOS diode on the m2 side, gate net pd
   * - m4
     - pfet_01v8_lvt, 1/6 um, 2 fingers
     - copy that feeds m1
   * - mo1 to mo9
     - pfet_01v8_lvt, 1/6 um, 2 fingers each
     - outputs out1 to out9
   * - ckick
     - cap_mim_m3_1 of 7 um, 102 fF at tt
     - start-up capacitor from vdd onto the kick node
   * - mkick
     - nfet_01v8_lvt, 0.42/1 um, 4 fingers
     - start-up pull-down of pd, gate on kick
   * - mclear
     - nfet_01v8_lvt, 0.42/1 um, 4 fingers
     - clears kick once the reference runs, gate on ng
   * - r1 to r30
     - res_xhigh_po_0p35, 7.15 to 9.89 um each, 263.6 um in all
     - reference string from vss, body on vss

While vdd rises, ckick carries the kick node up with it, and mkick pulls pd down,
which turns on the PMOS mirror and so the core. Once the core runs, ng turns on
mclear, which holds kick at vss. No branch of the start-up then carries current,
except for the leakage of mkick and mclear.

Trim codes
----------

The filter's 3-bit trim code scales every resistor by one factor,
factor(k) = 0.64 x 1.1347^k for k = 0 to 7 (0.640 to 1.550). The table is
``TRIM_FACTORS`` in sizing/budget.py and is provisional until the trim cell
exists. The string's tap k sits at factor(k) times the nominal resistance of
1.2504 MOhm, so the current is 48 nA at tt at code 4 (factor 1.061, 1.3266 MOhm).

The nominal code of each corner is the code whose factor is nearest 1/(r c), where
r and c are the corner's res_xhigh_po and cap_mim_m3_1 values over tt from the
kit. The sizing works them out from kit runs, and the benches read them from
bias.json.

.. list-table::
   :header-rows: 1

   * - Corner
     - r
     - c
     - 1/(r c)
     - Code
     - Factor
   * - tt
     - 1.000
     - 1.000
     - 1.000
     - 4
     - 1.061
   * - ss_cold
     - 1.150
     - 1.136
     - 0.766
     - 1
     - 0.726
   * - ff_hot
     - 0.850
     - 0.873
     - 1.347
     - 6
     - 1.366
   * - sf_cold
     - 0.850
     - 1.136
     - 1.036
     - 4
     - 1.061
   * - fs_hot
     - 1.150
     - 0.873
     - 0.996
     - 3
     - 0.935

Note that ngspice applies no temperature coefficient to res_xhigh_po, so these are
the codes of the simulated corners. On silicon the resistor moves by about
-2.5e-3/K, and the code is chosen again at the operating temperature. The
project's temperature study, which is not built yet, covers the real coefficient.

Sizing
------

The sizing makes these choices, in this order. Each line of its log
(``make sizing``) gives the figure that decided the choice.

- The core NMOS finger is the narrowest at L = 2 um whose two fingers reach 90%
  of the weak-inversion gm/Id of an 80 um device at 48 nA and tt (3 um, 27.3/V of
  30.3/V).
- The PMOS mirror is 1 um wide, and its length is the shortest on the grid 2, 3,
  4, 6 and 8 um for which an output moves under 1% as its drain moves from 0.35
  to 0.5 V, at every corner. 4 um gives 1.55% at sf_cold, and 6 um gives 0.75%.
- K is the least on the grid 4 to 16 for which a 1 mV offset on the gate of m2
  moves the current by under 1.5%. For each K the resistor that gives 48 nA at tt
  is found first. K = 8 gives 1.34% per mV.
- The kick capacitor is the smallest MIM side on a 0.5 um grid that couples 95%
  of a vdd step onto the kick node at every corner, with the reference dead. The
  7 um unit gives 95.2% at fs_hot. The margin over 90% leaves room for the wiring
  of the layout.
- The string's steps are worked out from the resistance line of res_xhigh_po at
  tt (ohm per um and the ends), each split into equal segments of at most 10 um.
  The nominal resistance is then scaled on the schematic until the outputs give
  48 nA at tt at code 4, within 0.2%.
- Every corner is then solved at its own code, and the start-up branch must
  carry under 1% of 48 nA once running.

The output drift sets the PMOS length, and with it the width of the cell.

Layout
------

The proc ``bias::build`` in ``layout/cells/bias.tcl`` draws the cell from
bias.json with the primitive library and the layout kit (``layout/kit``), and
the cell runner writes build/bias/bias.gds. The cell is 155.3 x 26.4 um (4,093 um2).

- The core's diode m3, the copy m4 and the nine outputs form one interdigitated
  PMOS mirror row in an n-tap ring. m3 is at the centre and m4 next to it. Each
  device has one pair of fingers, so the outputs sit in reflected pairs up to
  62.9 um either side of the centre (mo1 and mo2 outermost).
- m2 is drawn as two rows of 8 fingers either side of the m1 row, which is padded
  with dummies to the same width, so the centroids of m1 and m2 coincide. The
  three rows share one p-tap ring, and their gate tracks are joined across the
  gaps.
- The start-up pair mkick and mclear is an abba pair in its own p-tap ring, next
  to the MIM capacitor, whose bottom plate is tied to the PMOS ring.
- The 30 string segments are drawn by the kit's generator and stand side by side
  in a p-tap ring, 0.6 um clear of the resistor poly. They are joined in a
  serpentine, and each tap is labelled on its join.
- A met2 rail along the bottom joins the three p-tap rings.

The inner nets pd, ng and kick are labelled in the layout, because the benches
reach them in the extracted netlist.

Simulation
----------

The zero-current state is a valid operating point of the core, and ngspice can
find it. A fresh operating point of the res_xhigh_po string can also land far off
the rails in the resistor model's inner nodes. Every operating point is therefore
solved twice. The first solve has a bench current source that pulls 48 nA out of
pd, which cannot hold the dead state. Its node voltages are the nodesets of the
second solve, which has no source inside the cell. A second solve whose least
output is under 10% of 48 nA, or which has any node outside -0.3 V to vdd + 0.3 V,
fails the sizing and the bench. The benches also allow a node only 10 mV past a
rail, inner device nodes included, as the OTA benches do. They check the running
reference and each transient's own operating point, which the ramp takes at
vdd = 0 V and the dip at the full supply.

The transients are integrated with gear. With the trapezoidal rule, the sense
sources read a slow false current of up to a third of the output after a fast
edge, which takes milliseconds to decay while every node voltage and device
current has settled.

Benches
-------

Every bench runs on the extracted netlist with rsrc on the tap of the corner's
nominal code (both pins on one net of the instance line) and with each output
driving an nfet_01v8_lvt diode of 0.5/1 um with 2 fingers, like the bias input
of an OTA, through a sense source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Set-up
     - Figures
   * - bias_supply
     - operating point of the running reference
     - supply_ua (current into vdd, outputs included), least_na and
       greatest_na (output currents), startup_pa (drain currents of mkick and
       mclear)
   * - bias_startup_fast
     - vdd from 0 in 10 us, read 100 us after the ramp
     - least_pct and greatest_pct (output currents over their operating point
       at the same supply), startup_pa
   * - bias_startup_slow
     - vdd from 0 in 1 ms, read 100 us after the ramp
     - the same
   * - bias_dip
     - from the running reference, vdd falls to 0.3 V in 1 us, stays there for
       20 us and returns in 1 us, read 100 us later
     - the same

At tt, ff_hot and fs_hot the core starts on leakage alone. At ss_cold and sf_cold
it stays off without the start-up branch, so the cold corners prove the start-up,
and ff_hot, where the devices on the kick node leak most, proves that the branch
lets go. The start-up and dip rows run at those three corners, at 1.14 V and
1.2 V. The dip stops the core at the cold corners (under 0.1% of its current at
the end of the dip), while at ff_hot it keeps about 25%.

The limits come from the plan's needs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - bias_supply_current
     - at most 0.75 uA
     - The reference, its mirrors, the VCM divider and the trim decoder share
       1.0 uA, and 0.25 uA is left for a divider of 4.8 MOhm or more.
   * - bias_output_low
     - at least 43.2 nA
     - The OTA rows were signed off at exactly 48 nA, the OTA's bandwidth scales
       with its bias, and its sizing keeps the bandwidth 10% over the 1 MHz floor.
   * - bias_output_high
     - at most 67.2 nA
     - Every current of the filter is a mirror of this one, and 1.4 times the
       10 uA budgeted at tt leaves 1 uA under the 15 uA row.
   * - bias_startup_branch, and the branch rows of the transients
     - at most 480 pA
     - mkick draws its current from pd, so 1% of 48 nA lifts every output by 1%.
   * - start-up and dip, least and greatest
     - 98% to 102%
     - A dead core reads near 0% and a pull-down left on reads high.

Second calculations
-------------------

Two tests in benches/tests/test_bias_bench.py check the benches against figures
of their own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Agreement
   * - least_na at tt
     - 48.03 nA on a netlist that the test extracts with Magic
     - 40.54 nA from UT ln K over the 20 extracted segments from vss to rtap4,
       1.3266 MOhm on the kit's resistance line
     - ratio 1.1847, within 5% of it, so the string read to rtap3 (ratio 1.044)
       or rtap5 (ratio 1.344) fails
   * - least_pct of bias_startup_slow at ss_cold
     - 99.95% on the schematic
     - 0.0042% on the schematic without ckick
     - the start-up branch is what starts the cold core

Results
-------

The figures below are from ``signoff run signoff/ladder.toml`` on the extracted
netlist, first in a copy of the project whose configuration held only the bias
cell and then in the whole project's sign-off run at e256776, which gave the
same values to the digits shown. DRC, LVS and extraction passed, and
every row of the bias cell was met.

.. list-table::
   :header-rows: 1

   * - Corner (code)
     - supply_ua
     - least_na
     - greatest_na
     - startup_pa
   * - tt (4)
     - 0.528
     - 48.03
     - 48.03
     - 0.66
   * - ss_cold (1)
     - 0.530
     - 48.22
     - 48.22
     - 0.0006
   * - ff_hot (6)
     - 0.584
     - 53.20
     - 53.20
     - 38.4
   * - sf_cold (4)
     - 0.489
     - 44.46
     - 44.46
     - 0.013
   * - fs_hot (3)
     - 0.634
     - 57.76
     - 57.76
     - 5.2

.. list-table::
   :header-rows: 1

   * - Bench
     - Least of least_pct
     - Greatest of greatest_pct
     - Greatest startup_pa
   * - bias_startup_fast
     - 99.93% at sf_cold, 1.14 V
     - 99.97% at ff_hot, 1.2 V
     - 38.4 pA at ff_hot, 1.2 V
   * - bias_startup_slow
     - 99.93% at sf_cold, 1.14 V
     - 99.97% at ff_hot, 1.2 V
     - 38.4 pA at ff_hot, 1.2 V
   * - bias_dip
     - 99.93% at sf_cold, 1.14 V
     - 99.97% at ff_hot, 1.2 V
     - 38.4 pA at ff_hot, 1.2 V

Every output reads the same current in the extracted netlist, because extraction
adds no mismatch and the outputs see equal loads. The settled transients sit
0.03% to 0.07% under the operating point, and a settling time of 1 ms in place of
100 us gives the same figures.

Open points
-----------

- The least output current, 44.46 nA at sf_cold, is only 2.9% over its floor. The
  spread over the corners follows UT c, because the code corrects r c and not UT.
- The OTA rows were measured at 48 nA, not at the 44.5 to 57.8 nA that this cell
  gives at the corners' codes. The filter benches with the real reference will
  show the combined effect.
- The outputs of the one-finger-pair PMOS row are not common-centroid. A linear
  gradient across the 151.5 um row shows as opposite errors in each reflected
  pair of outputs. No mismatch row covers this cell.
