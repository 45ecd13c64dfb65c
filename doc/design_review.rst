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

Review of the first cut
-----------------------

The landed first cut was simulated at tt, ss and ff from its schematic netlists, with extra probes on the output
stage and the DACs. The fixes below are the ones the revised output stage carries.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC1
     - high
     - Every corner. Most of the eye-centre amplitude was edge charge from the feed-forward: 2.9 mA at tt with the
       mod code at 0, 19 to 28 uA a code at the eye centre against the DAC's 100, trims at codes 36, 17 and 63.
     - The steering cascodes carry only the modulation and a keep-alive, the bias has its own cascode, and no DAC
       mirror drain sits on a cascode source. The channel bench prints the settled amplitude of long runs, the
       eye-centre amplitude of the trim pattern against it and the settled step per code.
     - ``channel`` rows ``edge_share``, ``step_per_code`` and ``mod_code_range`` at every corner; ``mod_trimmed``.
   * - FC2
     - high
     - Every corner. The switch gates took 130 to 200 ps from 10 to 90% and a single bit reached 59 to 74% of the
       swing, with 1 pF of feed-forward on a 40 ohm load.
     - 34 ohm loads at 20 mA and 0.6 pF of feed-forward. A single bit still reaches only 74 to 85% of the swing,
       because the capacitors carry half the gate's charge; the block bench prints the gate edges, the single-bit
       reach and the main path's delay.
     - ``benches/blocks/output_driver.spice`` at ss, by hand (design notes, output stage).
   * - FC3
     - high
     - ss and ff. The eye closed on a different pattern at each corner, over-driven at ss and under-driven at ff.
     - Follows FC1 and FC2.
     - ``channel`` rows ``eye_height`` and ``ddj`` at every corner.
   * - FC4
     - high
     - tt and ff over -20 to 85 C. The eye-centre amplitude at a fixed code moved -14 to +13% while the static DAC
       current moved 1%, because the pre-driver swing fell 14 to 22% with temperature.
     - The pre-driver pair is 240 um and the limiting amplifier drives it loaded as it is, but it still steers only
       76 to 86% of the tail at the eye centre, so the swing moves 11 to 22% with temperature; fully steered it would
       move under 4%. Not fixed; the cause is analysed in the design notes.
     - ``channel`` row ``swing_temperature`` (pending); ``mod_trimmed`` (pending).
   * - FC5
     - medium
     - ff, 85 C. 0.42 mA of the tail leaked through the off switch, so the modulation was 8% low.
     - The level shift holds the off level near the tail. The off switch carries 0.1% at ff, -20 C, but still 1.25%
       at ff, 85 C with the low supplies; wider switches that cut it to 0.31% slowed the main path (design notes).
     - ``benches/blocks/output_driver.spice`` at ff and 85 C, by hand.
   * - FC6
     - medium
     - tt and ff. The out cascode's source, where the bias entered, moved 108 and 184 mV with the data, and the bias
       mirror's output moved with it.
     - The bias reaches out through its own hv PMOS cascode (M18), so the bias mirror's drain no longer sees the
       data. This replaces the fix of SR3.
     - ``channel`` row ``bias_movement``; the bench also prints the tail's movement.
   * - FC7
     - medium
     - ff, code 63: the mod DAC mirror kept 0.19 V against 0.25 V of saturation voltage. ss, 3.15 V, Vf 2.3 V: the
       out cascode kept 16 mV.
     - The output mirror is twice as wide (32 units of 50 um against 4 in the diode), the switches are wider, and the
       cascode gate is set so that the switch drains sit about 0.41 V under vddh. The DAC mirror keeps 0.30 V; the
       250 um steering cascode nears triode at ss, 85 C and Vf = 2.3 V, and flatness is lost (pending).
     - ``channel`` prints ``dac_mirror_vsd_min_v``; row ``flatness`` at ss; row ``mod_code_range``.
   * - FC8
     - medium
     - ss at 85 and -20 C. The pre-driver tail was 86 mV short of saturation and the limiting amplifier's tails were
       in triode.
     - The limiting amplifier's tails run at 1.7 uA/um from a diode of their own and keep 55 to 96 mV over their
       saturation voltage at ss at both temperature ends. The pre-driver's tail is still 72 mV short at ss, 85 C; it
       stands on the pending list (front_end_drive).
     - ``benches/blocks/limiting_amp.spice`` prints the tail margins; the corner crossings (design notes).
   * - FC9
     - medium
     - tt. 129.8 mW against the 130 mW limit.
     - The DACs' reference sides run at a quarter of the first cut's current (12.5 uA units, mirrors of 8), the bias
       DAC supplies the bias less the out side's keep-alive, and the front end takes 17.5 mW.
     - ``channel`` row ``power`` at tt (126.9 mW).
   * - FC10
     - medium
     - The trim search extrapolated one line from codes 32 and 48 and could end on a code whose neighbour across the
       target was never measured.
     - Secant steps until two measured neighbouring codes bracket the target, then the nearer; a target beyond the
       range is an error naming the corner and the values at codes 0 and 63.
     - ``tests/test_trim.py``: a bent and a flat curve, a target beyond each end, unequal values in both orders.

Review of the revised output stage
----------------------------------

A reading of the revised plan against the first cut's figures worked five cases by hand. Each is fixed in the plan
and in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - OS1
     - high
     - A 15 ps gate time constant on 0.5 pF needs 30 ohm and 27 mA, over the power limit, and 20 mA on 30 ohm gives
       only 0.54 V of swing.
     - 20 mA on 34 ohm, about 0.7 V of swing. The gate is judged by the single-bit reach at ss, not by a time
       constant.
     - ``benches/blocks/output_driver.spice`` at ss; ``channel`` row ``power``.
   * - OS2
     - high
     - A balanced 0.3 pF with the mod code at 0 still leaves 1.9 mA at the eye centre, so a code-0 bound cannot hold.
     - No code-0 figure. The settled amplitude, the step per code and the eye-centre amplitude against the settled
       one at the trimmed code are printed instead.
     - ``channel`` rows ``edge_share`` and ``step_per_code``.
   * - OS3
     - high
     - Bias at the steering cascode's source moves with the total current, and a 0.45 mA keep-alive lets the source
       move 0.2 to 0.27 V on every edge.
     - The bias has its own cascode. The keep-alive is 1.7 mA a side from long lv PMOS sources at vddh, which keep
       their current within 0.1 mA as the source node moves.
     - ``channel`` row ``bias_movement``; the block bench's main-path delay.
   * - OS4
     - high
     - The 1000 um cascode kept 16 mV at ss, 3.15 V and Vf 2.3 V, and the DAC mirror sat at its saturation voltage.
     - Headroom rebuilt at ss, 85 C, code 52 for every device, with the cascode source about 0.45 V under vddh.
     - Row ``flatness`` at ss over temperature; ``flatness_2v5`` is expected to stay a reported miss.
   * - OS5
     - high
     - The text took the pre-driver cascode gate from the vdd domain, which starves the pair at ss, -20 C, 1.14 V.
     - The gate vcn is made on the vddh side from a vdd-domain current, as built since the first cut.
     - ``supply_order`` and the corner crossings.

Probe of the revised output stage
---------------------------------

The revised stage was tried roughly on the first cut's netlists before it was designed. Its findings set the levers
that the design uses.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - PR1
     - high
     - Feed-forward at the charge-balance value (0.2 to 0.4 pF) left the eye under 1 mA and 42 to 99 ps of jitter;
       0.8 to 1.0 pF was best but trimmed at codes 27, 51 and 63.
     - The value comes from the sweep on the new stage, judged also by the edge share at the trimmed code.
     - ``make feedforward`` (table in the README); ``channel`` row ``edge_share``.
   * - PR2
     - medium
     - With 2 mA of keep-alive a 500 um cascode's source still moved 0.20 to 0.25 V, and a 1000 um cascode loaded out.
     - 250 um cascodes, keep-alive 1.7 mA, and a small source node with no DAC drain on it.
     - The block bench's main-path delay.
   * - PR3
     - medium
     - 0.5 pF of gate load plus 0.4 pF of feed-forward took 94 ps from 10 to 90% on 34 ohm.
     - The capacitor is bounded by the single-bit reach at ss.
     - ``benches/blocks/output_driver.spice`` at ss.
   * - PR4
     - medium
     - The settled step was 60 to 66 uA a code because the DAC mirror kept only 0.14 to 0.20 V.
     - Wider output mirror and a lower cascode source, so the tail sits about 0.3 V under vddh.
     - ``channel`` row ``step_per_code``.
   * - PR5
     - high
     - The main path lagged the gates by 40 ps, behind 0.6 to 0.76 pF on the cascode source.
     - No DAC drain and no wide keep-alive on the cascode source; 250 um cascodes.
     - The block bench prints ``main_path_delay_ps``.
   * - PR6
     - high
     - An rppd keep-alive gave up about 1 mA whenever its branch conducted, so the settled swing was 3.52 mA for a
       4.50 mA switch swing.
     - The keep-alive is an lv PMOS current source with its bulk at vddh.
     - ``channel`` row ``step_per_code``.
   * - PR7
     - medium
     - Every probe drew 133 to 155 mW at tt and ff.
     - The DAC reference sides cut from about 10 to 3 mW before the keep-alive is spent.
     - ``channel`` row ``power`` at tt.

Corner closure
--------------

Closing the corners with mismatch on the extracted blocks turned up these cases. Each was found by a run named in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CC1
     - high
     - Every copy of nbias had its drain one hv gate-source voltage under vdd, 0.13 to 0.17 V under the diode's at ss,
       so the DACs ran 8% low at ss and 7% high at ff and rose 4 to 7% from -20 to 85 C. ``bias_trimmed`` missed at 7
       of 36 points and the modulation DAC's step was 89.7 uA a code at ss.
     - The reference makes the cascode gate vcasn from an lv and an hv diode in series, and every sink and DAC copy
       takes it.
     - ``signoff/mod_dac.toml`` row ``step_code40``; channel row ``bias_trimmed``.
   * - CC2
     - medium
     - The bench VCSEL's junction had silicon's default gap, so its forward voltage rose 0.9 mV/K and the flatness sweep
       reached 2.35 V at 85 C but only 2.26 V at -20 C.
     - GaAs gap (1.42 eV) in ``benches/vcsel.spice``, -0.16 mV/K.
     - Row ``flatness`` at -20, 27 and 85 C.
   * - CC3
     - high
     - At ss, 85 C, 3.15 V and Vf = 2.3 V the 250 um out cascode had 0.46 V across it against 0.54 V of saturation
       voltage, and the flatness was 12 to 14% with the corrected bench.
     - 600 um steering cascodes met the row but ran the trim out of code at ff, where the raised source starves the
       DAC mirror. The design keeps 250 um with the source 45 mV higher and 1 um DAC output mirrors; not met.
     - Row ``flatness``, on the pending list.
   * - CC4
     - high
     - With the cascode source raised the switch tail sits above the off gate at ff, and at 85 C the off switch
       carried 0.49 mA of a 4 mA tail with 600 um cascodes.
     - A 10 ohm shared pre-driver load lifted the off gates above the tail but cost the on switches the same drive,
       and the eye at tt fell to 2.45 mA. Not fixed: 0.24 mA (6%) at ff and 85 C in the built design.
     - ``benches/blocks/output_driver.spice`` (``off_switch_pct``); ``signoff/output_driver.toml`` row ``step``.
   * - CC5
     - high
     - The eye-centre amplitude over the settled one falls from about 1.26 to 1.03 between -20 and 85 C at ss and from
       1.02 to 0.87 at tt, so a 27 C trim cannot hold 5%. Two thirds of it is the pre-driver, whose off side conducts
       at 85 C, and the rest the cascode source's 1/gm and capacitance.
     - None found within the power limit; three attempts and their figures in the design notes.
     - Rows ``mod_trimmed`` and ``edge_share``, both on the pending list.
   * - CC6
     - medium
     - With accurate DACs the trimmed code follows the feed-forward's share of the eye, which follows the rppd and MIM
       corners. With the old cascode source the ss code fell to 25, and no feed-forward value kept the codes between
       28 and 52 with wider cascodes.
     - The cascode source 45 mV higher lifts the ss code to 27; not met (41, 27 and 52).
     - Row ``mod_code_range``, on the pending list.

Model and records
-----------------

Building the behavioural model and the long records met three more findings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MR1
     - medium
     - Both DACs compress: the first step is 12 to 15% above the mean LSB and the INL bows to 1.0 LSB (bias) and
       1.5 LSB (modulation) near mid-code at every corner, because the output mirror's diode voltage rises with the
       current while the output device's drain is held near vddh. A model that sums the bits alone reads code 40 2%
       high. The DNL stays within 0.15 LSB, so the trim, which measures, is not affected.
     - The model carries the mirror's compression, fitted on the bits alone at each corner.
     - ``make linearity`` (record in ``doc/records/linearity.csv``); the model bench's DAC fit, row ``model_agreement``.
   * - MR2
     - medium
     - ss, 85 C, 3.15 V. The out current in the one state falls only 1.5% between out at 1.6 and 2.3 V at DC, but the
       eye-centre amplitude falls 12%. The compliance loss is mostly dynamic, so a static model cannot predict the
       flatness row.
     - The model keeps a static knee, and the datasheet says that flatness is to be taken from the transistors.
     - The model bench's compliance sweep at ss; row ``flatness``, on the pending list.
   * - MR3
     - low
     - The model's PRBS7 eye is more open than the transistors': at codes 40 and 25 its eye height is 3.52, 2.90 and
       3.40 mA against 3.21, 2.37 and 3.37 mA (tt, ss, ff), and its jitter 4.2, 5.4 and 2.1 ps against 14.6, 21.9 and
       2.6 ps. Each stage has one time constant for both edges, and the source of the transistors' larger jitter was
       not traced. The model matches the amplitude and the mean, which its row judges.
     - The datasheet gives eye height and jitter from the transistors only and lists the model's beside them.
     - The model bench prints both eyes at every corner.

Review of the corner closure
----------------------------

Four review runs took the design of the corner closure apart on copies of its netlists: the gate drive and the
feed-forward over temperature (GD), the compliance stack (HS), the slow corner's speed and the front end (SC), and the
model, records and documents (MV), followed by a review of the revised plan against bare-device sweeps (PV). The rows
below are those the gate drive answers. HS1 to HS5, MV1, MV2, MV4, MV5, PV3 and PV4 belong to the compliance stack and
are open: their rows (``flatness``, ``mod_code_range``, ``model_agreement`` at the trimmed codes and codes 28 and 52)
are on the pending list or not yet built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - GD1
     - high
     - The eye-centre amplitude over the settled one spread 13.5, 18.6 and 13.2% between -20 and 85 C (tt, ss, ff).
       The pre-driver did not switch fully and its swing fell with its tail current.
     - The pre-driver's tail is set by a swing loop that holds a replica half's load drop to an iref drop in rppd, so
       the settled swing follows rppd alone. Full switching needs the front end (SC1, SC2) and is not reached.
     - Channel rows ``swing_temperature`` and ``edge_share``; output driver rows ``pair_split`` and
       ``swing_loop_overshoot``; ``mod_trimmed``.
   * - GD2
     - high
     - With fixed gates 0.6 pF over-drove and the sign of the edge share reversed at ss and ff; the eye's flat top let
       the sampling phase jump 30 ps.
     - The eye centre is taken midway between the mean rising and falling crossings of the mid level. The
       feed-forward is chosen again from a sweep on the new gates; with today's front end the gates are not fast enough
       for 0.35 pF.
     - Unit tests ``test_flat_top_is_sampled_midway_between_the_crossings``,
       ``test_slow_fall_moves_the_centre_by_half_the_difference`` and ``test_missing_crossings_fail`` in
       ``tests/test_eye.py``; ``make feedforward`` (README table); row ``edge_share``.
   * - GD3
     - medium
     - The lv PMOS keep-alive whose drain moves with the cascode's gate-source voltage left 2.7% of spread; a keep-alive
       rising with temperature made the settled drift 4.7%.
     - The keep-alive is a mirror of ib_keep at 1.9 mA, constant over temperature. Its change between states stays at
       82 to 88 uA at code 52, because it has no cascode (PV2).
     - Output driver rows ``keep_alive_margin`` (met) and ``keep_alive_change`` (on the pending list).
   * - GD4
     - high
     - At ff and 85 C the off switch carried 150 uA (3%) with the off level 0.45 V under vddh, and the tail was still
       settling after five bits.
     - The off level is load_top, regulated onto a switch replica on the tail node, so it follows the tail and the
       threshold. The tail keeps its 3 pF, because 0.5 pF let it move 130 mV with the data.
     - Output driver row ``off_switch`` (ff, 85 C), met with the regulator at the floor of its range there
       (``offlevel_range`` on the pending list); the gate bench's ``settle_pct``; channel figures
       ``settled_cold_ma``, ``settled_hot_ma``, ``settled_change_pct``.
   * - SC1
     - high
     - An ideal 35 ps drive at the pre-driver inputs gave an eye of 2.95 mA and 17.4 ps at ss against 2.14 mA and
       31.4 ps with the real front end.
     - The front end was resized in six attempts (design notes, Front end); none reached 50 ps edges at ss within the
       power limit, and the previous front end is kept.
     - Pending item ``front_end_drive``; rows ``eye_height`` and ``ddj`` at ss.
   * - SC2
     - high
     - The amplifier's edges stayed at 104 to 164 ps for 15 to 29 mW, loaded by the pair's 460 fF.
     - Not fixed: the pair stays 240 um for its tail margin (PV5), and a faster amplifier costs more power than the
       power row leaves.
     - Pending item ``front_end_drive``; channel row ``amplifier_limits``.
   * - SC3
     - medium
     - With 0.25 pF the gate edges took 63 to 75 ps at 16 to 20 mA at ss; 14 mA lost the eye.
     - The pre-driver keeps 20 mA on 34 ohm; its edges and single-bit reach are printed at every corner.
     - Output driver row ``single_bit_reach``, on the pending list.
   * - SC4
     - medium
     - The pre-driver's tail was 70 mV out of saturation at ss.
     - A 2500u/0.3u tail at 19.4 mA; the amplifier keeps its 40 mV shared drop. 78 and 45 mV over its saturation
       voltage at ss at -20 and 85 C, not met when hot.
     - Output driver row ``tail_margin``.
   * - SC5
     - medium
     - The out cascode's source moved 314 to 464 mV between states at ss.
     - Kept in view: it sets the keep-alive's change, which waits for the compliance stack.
     - The gate bench's keep-alive figures.
   * - MV3
     - medium
     - The modulation code was given as 100 uA a step while the eye-centre step was 26 to 39 uA.
     - The channel bench prints the eye-centre step between codes 32 and 48 of the trim pattern, and the README gives
       both steps.
     - Channel row ``eye_step_per_code``, on the pending list; unit tests in ``tests/test_bench.py``.
   * - PV1
     - high
     - An off level at a fixed offset from the tail that suits ff and 85 C leaves the on switch 0.76 to 0.84 V of drive
       at ss, and its drop 0.25 to 0.31 V at code 52.
     - The off level follows an lv PMOS replica of the switch on the tail at 0.03 uA/um; the on switch has about 1.0 V
       of drive at ss and a drop of 0.08 to 0.10 V at code 52, and its gate sees at most 1.21 V from its well (ss,
       -20 C, in the channel).
     - The gate bench's ``drop_on_v``, ``gate_drain_v`` and ``gate_well_v``; rows ``lv_stress`` and ``off_switch``.
   * - PV2
     - high
     - A 2.5 mA keep-alive in the 0.31 V above the cascode source changes 0.17 to 0.24 mA between states.
     - The replica current follows the code, which leaves it 203 mV over its saturation voltage at ss, 85 C and
       code 52 (gate bench, extracted); its change is not met (GD3).
     - Output driver rows ``keep_alive_margin`` and ``keep_alive_change``.
   * - PV5
     - high
     - A smaller pre-driver pair needs more gate-source voltage than its tail can give at ss.
     - The pair stays 240 um; the tail is 2500u/0.3u.
     - Output driver row ``tail_margin``.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RC1
     - high
     - Benches judged the first trim pattern 1 to 4 ns after a balanced start; at tt the running channel carried
       3.72 mA at the trimmed codes.
     - Every judged pattern follows over 40 ns of data.
     - Channel row ``mod_running_trimmed``.
   * - CW1
     - high
     - A code write from CMOS buffers lifted a unit switch's gate held at vdd to 1.46 V from its bulk at tt, through
       32 to 36 fF between neighbouring gate lines.
     - vss shields between the gate lines.
     - DAC row ``lv_stress_writes``.
   * - MR1
     - high
     - ff, code 63: a fixed replica current left the DAC mirror 0.24 to 0.26 V of room; it gave 5.2 to 5.5 of
       6.3 mA and one trim ran out of code.
     - Replica current follows the code.
     - Channel row ``mod_range_top``.
   * - LB1
     - high
     - Bias code 0, mod code 63: the bias cascode's gate followed the mod code, and the bias mirror saw 1.45 V (tt)
       and 1.55 V (ss).
     - A bias DAC replica sets that gate from the bias code.
     - Row ``lv_stress_low_bias``.
   * - PU1
     - high
     - Power-up from 0 V: the vcb replica stayed off, and the VCSEL carried 6.2 of 8.9 mA at tt.
     - An hv NMOS draws 2 uA of the fixed 50 uA from vcb.
     - Rows ``startup_state`` and ``startup_current``.
