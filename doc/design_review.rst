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
