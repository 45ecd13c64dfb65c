Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner, with real loads.
Each finding below is a case that failed on the plan, the fix that the design carries, and the run that shows the fix
holds. A covering run that belongs to a part not yet built is named as such and stands on the pending list
(``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Typical corner, PRBS7. With the pre-driver loads hung straight from vddh the switch gates crossed only 0.45 V
       below vddh. Both lv PMOS switches were then nearly off at the crossing and the tail collapsed the DAC mirror on
       every edge. The 80 um switches were also short of gate drive at ss.
     - A shared rppd above the pre-driver loads shifts both levels down, off 0.45 V and on 1.25 V below vddh, so the
       gates cross near the half-current point. Switch n-wells on the tail node. Switches sized at ss and 85 C for
       1.0 V of drive. Pre-driver current 20 mA.
     - ``channel`` at every corner (``ddj``, ``eye_height``), which prints the DAC mirror's least Vsd during the run
       (``dac_mirror_vsd_min_v``); ``mod_trimmed`` at ss and -20 C.
   * - DR2
     - high
     - Fast corner, vdd = 1.26 V. An off-side CML output resting at vdd put the next gate 1.26 V above its bulk, and a
       coupled edge took it past the limit.
     - Every CML load pair in the vdd domain hangs from vdd through a shared rppd that drops at least 30 mV.
     - ``lv_stress`` at ff.
   * - DR3
     - high
     - Any corner. lv NMOS reference mirrors sinking current from diodes on vddh put 1.9 to 2.6 V on their drains.
     - Every reference output that lands on a vddh node has an sg13_hv NMOS cascode with its gate from the vdd domain.
     - ``lv_stress`` at every corner, ``lv_stress_supply_order``.
   * - DR4
     - high
     - vddh up, vdd at 0 V, iref sourced. The pre-driver's lv pair carried only leakage under cascodes whose gates stayed
       up, and its drains rose to 1.27 to 1.31 V.
     - The pre-driver cascode gate is made from a sink current of the reference that stops when vdd is down, so the
       gate collapses with vdd.
     - ``supply_order`` bench (row ``lv_stress_supply_order``) at every corner, which also holds vdd at 0 V while
       vddh is up, at 3.45 V at ff.
   * - DR5
     - medium
     - Every corner. The out node was budgeted at 450 fF, but the cascode, the bias source and the feed-forward
       capacitors alone come to 0.62 to 0.77 pF before the pad.
     - Out is budgeted at about 0.8 pF plus 150 fF of pad, and the feed-forward capacitors are sized against it.
     - The feed-forward sweep at tt (data-dependent jitter against capacitor value) in the README.
   * - DR6
     - medium
     - A die at 97.6 uA a code. A plain successive approximation stops at code 40 (3.904 mA, -2.4%) where code 41 gives
       4.002 mA, so quantisation costs a whole step and the error stack passes 5%.
     - The trim interpolates between two measured codes and keeps the nearer of the found code and its neighbour, for
       modulation and bias alike.
     - Unit tests of the trim search (``tests/test_trim.py``) with steps of 88, 97.6, 100 and 103 uA and a step error
       on either side of the target; rows ``mod_trimmed`` and ``bias_trimmed``.
   * - DR7
     - medium
     - Typical corner. 200 mVppd from a 50 ohm a side source into the 100 ohm termination leaves 100 mVppd at the pins,
       half the specified input.
     - The bench source is 400 mVppd open-circuit, so the pins see 200 mVppd, and the channel bench prints the pin
       amplitude.
     - ``channel`` prints ``input_mvpp`` at every corner.
   * - DR8
     - medium
     - CI on eight cores. 63 unit instances in each DAC and a 12-step search made a trim run take 3 to 5 minutes and the
       trim rows 26 to 42 minutes.
     - DAC bits are single instances with m = 2^k. The trim takes 6 to 8 runs. Trim rows use three samples. Planted
       faults aim at short benches, never at trim rows.
     - The CI wall time of the whole run, recorded in the README.
   * - DR9
     - medium
     - Rows with a lone maximum. A signed flatness or model error meets the bound by its sign alone, and an end-to-end
       difference reads 0% for a sweep that rises and comes back.
     - Flatness is the spread over every point, 100 (max - min) / mean, and the model error is absolute.
     - Unit tests in ``tests/test_figures.py`` with rising, falling and non-monotonic sweeps.

Second review
-------------

A second reading of the plan and the specification worked four more cases by hand. Each held for the plan as it
stood, and each is entered here with the fix the design carries and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - high
     - ss, 3.15 V, -20 C. The trim measured only at Vf = 1.85 V and the flatness row judged only the relative spread,
       so a die at 3.84 mA after trim that sagged 4.5% towards Vf = 2.3 V passed both rows while the VCSEL got
       3.67 mA, 8% low. The accuracy budget gave forward voltage no share of the 5%.
     - The trim bench measures every condition at Vf = 1.6, 1.85 and 2.3 V, and ``mod_ma`` and ``bias_ma`` are the
       values farthest from 4 mA and 6 mA. Forward voltage is thereby judged inside the 5% of the trim rows.
     - Rows ``mod_trimmed`` and ``bias_trimmed``, with the per-Vf figures printed beside them.
   * - SR2
     - high
     - ss, -20 C, vdd = 1.14 V. Pre-driver cascode gates taken from the vdd domain sit at 1.14 V at most, which puts
       the lv pair's drains near 0.14 V and starves the pair and its 20 mA tail.
     - The cascode gate vcn is made inside the output driver from vddh: the reference's sink current ib_vcn is
       mirrored by hv PMOS into an hv NMOS diode over an lv NMOS diode, which gives about 1.77 V at tt. ib_vcn stops
       when vdd is down or iref is absent, so vcn then collapses to about 0.1 V.
     - ``channel`` at ss (85 C) in CI. One channel run at ss, -20 C and 1.14 V outside CI gave 0 bit errors, with an
       eye height of 1.69 mA and 39 ps of jitter that miss their rows as they do at ss, 85 C. The corner crossings
       are on the pending list.
   * - SR3
     - medium
     - Any corner. A 600 um out cascode carrying only a small keep-alive during zeros must move its source by about
       0.35 V on every transition, about one bit of charging at 4 mA, and no speed budget held it.
     - The bias current enters at the out cascode's source, so that cascode carries 4 to 8 mA and stays on through
       zeros. In the first integrated runs at tt its source moved about 80 mV between levels.
     - ``channel`` rows ``eye_height`` and ``ddj`` at every corner.
   * - SR4
     - medium
     - vdd = 1.26 V, vddh = 3.45 V, data running, iref not yet on. No CML stage draws current, so every CML output
       rests at vdd and a coupled edge passes 1.26 V. The switch keep-alive is off too.
     - Every CML output has an rppd bleeder to vss, so it rests at least 20 mV below vdd with no tail current. The
       switch drains and the tail have 50 kohm rppd pull-ups to vddh, so nothing floats with every bias absent.
     - ``supply_order`` bench, row ``lv_stress_supply_order``: after both supply orders it removes iref, starts data,
       and brings iref back while the data runs.
