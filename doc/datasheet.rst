=========================
matchtrim laser driver
=========================

The matchtrim laser driver is a single-channel 10 Gb/s VCSEL driver, hard IP on IHP SG13G2. It takes a 200 mVppd CML
data stream and sources a bias current and a modulation current into the anode of a grounded-cathode VCSEL. The
modulation current at the eye centre is set by a 6-bit code and the mean current by a second 6-bit code. Both codes are
pins, chosen once at 27 C for the die's process corner. Bias is the mean VCSEL current, so the two levels are
bias ± modulation/2. At the 6 mA and 4 mA setting the VCSEL carries 4 mA and 8 mA.

Every block is a transistor-level circuit on the kit's sg13_lv and sg13_hv devices, rppd resistors and cap_cmim
capacitors. The front end runs on vdd (1.2 V). The output stage runs on vddh (3.3 V) and steers the modulation DAC's
current between out and a dummy load through lv PMOS switches under hv PMOS cascodes. A cap_cmim from each switch gate
to the opposite branch's cascode drain feeds a current edge into out ahead of the main path, which offsets the
junction capacitance and the bondwire. The bias current reaches out through its own hv cascode and never sees the data.

Block diagram
=============

::

               vdd 1.2 V                                      vddh 3.3 V
    inp ──┬─[input_receiver]──[limiting_amp]──┬──[output_driver]──────────────── out ── bondwire ── VCSEL ── vss
    inn ──┘  100 ohm, 1 CML stage   2 stages  │  pre-driver on vddh, lv PMOS         ▲
                                              │  switches, hv steering cascodes,     │ bias current through
    iref ──[reference]── nbias, sinks ────────┤  keep-alives, cap_cmim feed-forward  │ its own hv cascode
    mod[5:0] ─────────────────[mod_dac]───────┘ tail current                         │
    bias[5:0] ────────────────[bias_dac]─────────────────────────────────────────────┘

.. list-table::
   :header-rows: 1
   :widths: 18 10 50 22

   * - Cell
     - Supply
     - Circuit
     - Current at tt
   * - input_receiver
     - vdd
     - two 50 ohm rppd to a decoupled common-mode node, one lv NMOS CML stage
     - 3.2 mA
   * - limiting_amp
     - vdd
     - two lv NMOS CML stages with rppd loads, driving the pre-driver pair
     - 2.5 mA and 6.7 mA
   * - output_driver
     - vddh, vdd
     - pre-driver with a swing loop and an off-level regulator, lv PMOS switches, hv steering cascodes with lv PMOS
       keep-alives, bias cascode with its gate on vcb, 0.8 pF feed-forward, cascode bias
     - 20 mA pre-driver, 1.9 mA a keep-alive
   * - mod_dac
     - vdd, vddh
     - 63 lv NMOS units of 12.5 uA in common centroid, hv NMOS cascode, lv PMOS output mirror, a spare mirror unit
       that adds I_dac/64 to the steering cascodes' replica
     - 4 mA out at code 40
   * - bias_dac
     - vdd, vddh
     - as mod_dac, and a replica of the bias path that sets the bias cascode's gate vcb from the bias code
     - 2.5 mA out at code 25
   * - reference
     - vdd, vddh
     - lv NMOS diode for iref, two 100 uA sinks and a 45 uA sink under hv NMOS cascodes
     - 0.45 mA

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Function
   * - inp, inn
     - input
     - vdd
     - CML data, 100 ohm differential, AC-coupled on the board
   * - out
     - output
     - vddh
     - VCSEL anode, with the cathode on the board's ground
   * - iref
     - input
     - vdd
     - 100 uA reference current, sourced into the pin by the host
   * - mod[5:0]
     - input
     - vdd
     - modulation code, static CMOS levels, 100 uA a step
   * - bias[5:0]
     - input
     - vdd
     - bias code, static CMOS levels, 100 uA a step on top of 1.9 mA
   * - vdd
     - supply
     -
     - 1.2 V
   * - vddh
     - supply
     -
     - 3.3 V
   * - vss
     - ground
     -
     -

A floating code pin reads as 0. Without trim the codes are 40 for modulation and 25 for bias.

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - vddh
     - 3.15
     - 3.3
     - 3.45
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - reference current into iref
     -
     - 100
     -
     - uA
   * - data rate
     -
     - 10
     -
     - Gb/s
   * - input amplitude at the pins
     -
     - 200
     -
     - mVppd
   * - VCSEL forward voltage at 8 mA
     - 1.6
     - 1.85
     - 2.3
     - V
   * - supply ramp time, each supply, 0 V to its level; power-down: vdd first or together
     - 1
     -
     -
     - us

Either supply may come up first, over 1 us or longer. At power-down vdd goes down before vddh or together with it: vddh
falling while vdd stays up takes a bias DAC unit switch past 1.26 V at ff, whatever the ramp. Faster ramps, and 1 us
ramps at ff and 85 C, can also take sg13_lv devices past 1.26 V.

The characteristics hold for the VCSEL load below, which every testbench places on out. The junction current, which
every eye figure judges, is the current in the diode alone.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Element
     - Value
   * - bondwire, anode and return lumped
     - 1.0 nH
   * - chip pad and ESD estimate, on out
     - 150 fF
   * - VCSEL pad capacitance
     - 80 fF
   * - series resistance
     - 50 ohm
   * - junction capacitance, beside the diode
     - 200 fF
   * - junction diode
     - IS = 5.3e-15 A, N = 2, EG = 1.42 eV
   * - forward-voltage offset, series source
     - 0 V nominal (Vf = 1.85 V at 8 mA)

The corners are tt (1.2 V, 3.3 V, 27 C), ss (1.14 V, 3.15 V, 85 C, rppd and MIM at their high corner) and ff (1.26 V,
3.45 V, -20 C, rppd and MIM at their low corner). The input source is 50 ohm a side with 30 ps edges and 400 mVppd
open-circuit, AC-coupled through 100 nF.

Trim procedure
==============

The IP holds no trim logic. The host drives both codes as static levels and chooses them once, at 27 C with vdd at
1.2 V and vddh at 3.3 V, by measuring the die's own modulation amplitude and mean current (for example from the
optical power at the receiver) while it sends the trim pattern. The codes are then held at every temperature and
supply. Because the trim sees the die, it removes the die's mismatch as well as its process corner. The testbenches
run the same procedure on the simulated channel, in one ngspice session so that it sees one mismatch draw:

1. With the bias code at 25, the trim pattern is sent repeatedly. It is 32 bits with runs of one to five bits and
   equal numbers of ones and zeros.
2. The modulation amplitude is measured at the eye centre at mod codes 32 and 48, once the channel has settled. The
   testbenches start from the operating point and judge the pattern's 14th repetition, 42.4 ns after the data starts.
   The eye centre is the phase, common to all bits, midway between the mean rising and the mean falling crossings of
   the mid level, and the amplitude is the mean junction current at the centres of ones minus that at the centres of
   zeros.
3. The code for 4 mA is interpolated and measured, and secant steps refine it until two measured neighbouring codes
   bracket 4 mA. The nearer of the two is kept, so the quantisation error is at most half a step.
4. With that mod code, the bias code follows in the same way from codes 18 and 32, for a mean junction current of
   6 mA.

A target that the code range cannot reach is an error that names the corner and the values at codes 0 and 63, and is
never reported as the end code. A trim costs six to eight runs of the whole channel. The trimmed mod code should land
between 28 and 52, which keeps a margin for the VCSEL's spread.

The codes found in the sign-off run (output driver and modulation DAC extracted, the other blocks schematic) are:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Channel run, mod and bias
     - Mismatch samples, mod
     - Mismatch samples, bias
   * - tt
     - 37, 20
     - 33 to 38
     - 19 and 20
   * - ss
     - 29, 25
     - 20 to 32
     - 23 to 26
   * - ff
     - 43, 16
     - 41 to 45
     - 16

The channel runs trim inside the 28 to 52 that keeps a margin for the VCSEL's spread, and the row
``mod_code_range`` judges them alone. Two of the three mismatch samples at ss trim under it, to 20 and 27: at the eye
centre one of them gains only 29 uA a code, so an offset of its die of 0.36 mA moves its trim by 12 codes (row
``eye_step_per_code``).

Electrical characteristics
==========================

The table comes from signoff run signoff/laser_driver.toml in the CI run of the commit "Channel runs whose operating
point falls back to a source ramp run again with a stricter pivot", which every figure in this document names as "the sign-off run". The channel runs PRBS7 at 10 Gb/s from 200 mVppd at the
pins with the codes trimmed at 27 C for the corner, then measures at the corner. Every eye is judged on the running
channel, the trim pattern on its 14th repetition and the PRBS7 on its second period after 15 repetitions of the trim
pattern. The trim rows run both temperature
ends and both vddh ends at each corner with three fixed-seed mismatch samples, and take the value farthest from the
target over Vf of 1.6, 1.85 and 2.3 V. The flatness rows sweep the forward voltage at ss and 3.15 V at -20, 27 and
85 C. The untrimmed rows use codes 40 and 25. Stretch rows and reported rows gate nothing, and a row that is not run
at tt has no typical figure.

signoff labels every figure schematic. The cell netlist of every run takes the output driver and the modulation DAC
from their layouts, extracted by the project with capacitance only and parallel fingers merged, and the other blocks
from their schematics.

.. include:: datasheet_table.rst

Eye
---

.. figure:: datasheet_eye.png

   PRBS7 eye of the junction current at tt, ss and ff, one UI either side of the eye centre, over the second PRBS7
   period from its ninth bit. Signoff run signoff/laser_driver.toml, channel bench, output driver and modulation DAC extracted, the other
   blocks schematic.

The eye is open to 2.8 mA at tt and ff (2.96 and 2.90 mA, with 19.5 and 17.2 ps of data-dependent jitter). At ss it
is 2.45 mA with 24.6 ps, because the front end's slow edges leave the gates crossing where both switches are weak.

Modulation and bias
-------------------

.. figure:: datasheet_trim_codes.png

   Eye-centre amplitude of the trim pattern against mod code at bias code 25, and mean junction current against bias
   code at the trimmed mod code, at 27 C and nominal supplies, for every channel run and every mismatch sample that
   trims. Signoff run signoff/laser_driver.toml, channel and trim benches, output driver and modulation DAC
   extracted, the other blocks schematic.

.. figure:: datasheet_trimmed.png

   Modulation and bias after trim (filled) and at codes 40 and 25 (open), at each corner, temperature end, vddh end
   and mismatch sample that trims, with the ±5% band shaded. Signoff run signoff/laser_driver.toml, trim bench, output driver
   and modulation DAC extracted, the other blocks schematic.

Every trim ends in range: at mod code 63 and 27 C the trim pattern reaches 5.15 to 5.36 mA at tt, 5.30 to 5.49 mA at
ss and 4.69 to 5.14 mA at ff over the three mismatch samples (row ``mod_range_top``, at least 4.0 mA). Over the 36
trim runs the bias after trim holds 5.77 to 6.14 mA, and the modulation after trim spans 3.05 to 4.30 mA. The
modulation moves with temperature, because the front end does not switch the pre-driver fully when hot and the
settled amplitude drifts, and it falls most at 85 C, 3.15 V and Vf 2.3 V, where the out cascode leaves saturation.

Forward voltage
---------------

.. figure:: datasheet_flatness.png

   Eye-centre amplitude of the trim pattern against the VCSEL forward voltage at 8 mA, at ss and vddh = 3.15 V, for
   -20, 27 and 85 C. Signoff run signoff/laser_driver.toml, flatness bench, output driver and modulation DAC
   extracted, the other blocks schematic.

The amplitude falls as the forward voltage rises, because the 250 um out cascode nears the edge of saturation at ss.
Over 1.6 to 2.3 V it moves 9.5 to 11.9%. At DC the out current in the one state falls only 1.5% over the same range
at ss and 85 C (compliance sweep of the model bench in the sign-off run), so most of the loss is the main path slowing
near the knee rather than lost current.

Power
=====

.. figure:: datasheet_power.png

   Power at tt with PRBS7 running, split into the vdd domain, the vddh current that leaves through out (vddh times
   the mean junction current) and the rest of vddh. Signoff run signoff/laser_driver.toml, channel bench, output
   driver and modulation DAC extracted, the other blocks schematic.

The power row counts both supplies with the VCSEL branch included, and the limit of 130 mW holds at tt. The split
below comes from the channel bench of the sign-off run at tt (output driver and modulation DAC extracted, the other
blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - Power at tt (mW)
   * - vdd domain
     - 17.4
   * - vddh, current through out
     - 19.9
   * - vddh, the rest (pre-driver and its loops, DACs, reference side, keep-alives, dummy load)
     - 86.3
   * - total
     - 123.7

The out share is vddh times the mean junction current over the PRBS7 run. The VCSEL with its series resistance
dissipates about half of it, and the output stage's cascodes the rest. The row is judged at tt alone. In the sign-off
run the channel draws 113.6 mW at ss and 133.4 mW at ff.

Layout
======

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Block
     - Size
     - Drawn by
   * - output_driver
     - 241 x 220 um
     - KLayout script, kit PCells
   * - mod_dac
     - 188 x 179 um
     - KLayout script, kit PCells

.. figure:: output_driver_layout.png

   Output driver layout. The switch pair and the pre-driver pair are interdigitated, the steering cascodes are a
   mirrored pair with dummy fingers, and the two feed-forward capacitors are mirrored with their top plates crossed.

.. figure:: mod_dac_layout.png

   Modulation DAC layout. The 63 units are one device each in a common-centroid array of three rows with a ring of
   dummies, and every bit's centroid is at the array centre. A vss shield runs between neighbouring bit-gate lines.

The bias DAC, the reference, the input receiver and the limiting amplifier have no layout yet and are simulated
from their schematics.

What the IP does not contain
============================

The IP contains no logic, so there is no logic testbench and no digital flow. The output driver contains two feedback
loops, the swing loop and the off-level regulator, whose step responses are rows of the output driver's configuration.
The modulation DAC's room leg, which adds I_dac/64 to the steering cascodes' replica, depends on the cascode gate only
through its own output conductance (a loop gain under 0.01, DC on the extracted DAC), so it is not a feedback loop.
The same holds for the bias DAC's replica, which sets the bias cascode's gate vcb: 1 uA into vcb moves the replica's
sink by 5 to 33 nA at bias codes 25 and 63 (a loop gain under 0.04, tt, ss and ff, DC operating points run by hand on
the sign-off run's netlists, output driver and modulation DAC extracted), except at ss and code 63, where the sink's own drain conductance at vcb = 0.44 V takes
0.25 uA more and opposes the change. The replica has no state without current: an hv NMOS beside its fixed 50 uA sink
draws up to 2.3 uA of that current from vcb through the replica's diode, so the diode conducts whenever iref is
present and vcb cannot rest at vddh. After a power-up from 0 V, or a release of vcb from vddh, vcb falls to its biased
level within 0.65 us, and the rows ``startup_state`` and ``startup_current`` show the whole channel at its operating
point 5 us later at every corner and both temperature ends (bench ``power_up`` of the sign-off run, output driver and
modulation DAC extracted). No block biases itself, because every bias comes from
the current into iref.

Behavioural model
=================

``model/laser_driver.va`` is a behavioural model of the channel for OpenVAF, continuous-time and free of event
functions, with the pins of ``laser_driver``, so that it takes the transistors' place in a testbench. It is compiled
with ``openvaf model/laser_driver.va`` and loaded in ngspice with ``pre_osdi``, and an instance of module
``laser_driver`` with the fitted parameters stands in for the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Equation
   * - input
     - 50 ohm from each pin to a decoupled centre (``r_term``, ``v_centre``)
   * - front end
     - receiver pole on ``front_gain`` times the pin voltage, limiter ``front_amplitude * tanh(x / front_amplitude)``,
       two amplifier poles, all with ``front_tau``
   * - pre-driver
     - limiter ``gate_amplitude * tanh(gate_gain * x / gate_amplitude)`` and two poles with ``gate_tau``, giving the
       gate difference g (dummy gate minus out gate)
   * - steering
     - share of the tail towards out ``0.5 (1 + steer_share * p)``, p following ``tanh(g / steer_voltage)`` through
       one pole with ``path_tau``
   * - DACs
     - ``base + unit * w / (1 + droop * w^power)``, w the sum of the unit counts ``weight0`` to ``weight5`` of the bits
       set, for the mod and the bias codes
   * - out
     - bias, ``keep`` and the steered tail, scaled by the current into iref and divided by
       ``1 + exp((V(out) - v_knee) / v_soft)``, plus ``c_forward`` times the rate of g/2, with ``c_out`` to ground
   * - supplies
     - ``i_vdd`` and ``i_vddh``, the quiescent currents less the out current

The model bench fits every parameter at the corner being judged, on the netlists of the sign-off run (output driver
and modulation DAC extracted): the channel's DC transfer from a differential current at the pins gives the
termination, both limiters, the steering curve and the keep-alive; a sweep of the out voltage gives the knee; both
DACs with each bit alone give the counts and the compression; an AC run gives the out capacitance; and a step pattern
through the channel, after the trim patterns that the channel bench sends, gives each block's time constant from its
own input to its own output. The model and the transistors then run the channel bench's stream at codes 40 and 25 and
are judged on the same PRBS7 period.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, PRBS7 at codes 40 and 25
     - tt
     - ss
     - ff
   * - eye-centre amplitude, model (mA)
     - 4.11
     - 3.92
     - 3.99
   * - eye-centre amplitude, transistors (mA)
     - 4.13
     - 3.89
     - 4.06
   * - ``model_agreement``, amplitude error (%), limit 5
     - 0.33
     - 0.79
     - 1.61
   * - mean, model against transistors (mA)
     - 6.79 / 6.68
     - 6.70 / 6.61
     - 6.88 / 6.79
   * - eye height, model against transistors (mA)
     - 3.58 / 3.04
     - 3.03 / 2.35
     - 3.59 / 3.09
   * - DDJ, model against transistors (ps)
     - 5.5 / 18.9
     - 7.5 / 22.4
     - 1.9 / 13.9

The model meets its row at every corner (1.6% at ff the largest), and its mean is within 1.7%. Its eye is more open and its jitter smaller than
the transistors', and its compliance knee is static while most of the flatness loss at ss is dynamic, so eye height,
jitter and flatness are to be taken from the transistors. On the whole PRBS15 the model, fitted the same way at each
corner, gives an eye height of 3.52, 2.90 and 3.40 mA, 4.2, 5.4 and 2.2 ps of jitter and an amplitude of 3.97, 3.70
and 3.85 mA with no bit errors (tt, ss, ff, ``make prbs15``, ``doc/records/prbs15.csv``). That record was made on the
previous gate drive (commit d471d4e) and has not been made again.

Both DACs compress a little at the top of their range, because the output mirror's diode voltage rises with the
current while the output device's drain is held near vddh. The first step is 12 to 15% above the mean LSB, the INL
bows to 1.5 LSB (modulation) and 1.0 LSB (bias) near mid-code and the DNL stays within 0.15 LSB at every corner
(``make linearity`` on transistors, ``doc/records/linearity.csv``). The trim measures the amplitude, so it does not
depend on this.

Rows not met
============

The rows below are missed in the sign-off run. The figures are the worst and the
best over the row's corners and conditions.

.. list-table::
   :header-rows: 1
   :widths: 18 14 30 38

   * - Row
     - Limit
     - Figures
     - Cause
   * - ``eye_height``
     - at least 2.8 mA
     - 2.45 mA at ss, 2.96 at tt, 2.90 at ff
     - The front end's slow edges leave the gates crossing where both switches are weak.
   * - ``ddj``
     - at most 20 ps
     - 24.6 ps at ss, 19.5 at tt, 17.2 at ff
     - As the eye height.
   * - ``mod_trimmed``
     - 3.8 to 4.2 mA
     - 3.05 to 4.30 mA, 29 of the 36 runs outside; least 3.20, 3.17 and 3.05 mA at tt, ss and ff
     - After a trim at 27 C the eye-centre amplitude over the settled one falls between -20 and 85 C, and the settled
       amplitude drifts, because the front end does not switch the pre-driver fully when hot; at 3.15 V and Vf 2.3 V
       the out cascode leaves saturation.
   * - ``flatness``
     - at most 5%
     - 11.9, 10.6 and 9.5% at ss (85, 27 and -20 C)
     - The out cascode needs 0.54 V at ss and 85 C. Wider cascodes met the row but ran the trim out of code at ff.
   * - ``edge_share``
     - -5 to 5%
     - 57.1% at ss and -20 C, -20.8% at ff and 85 C, -7.4 to 12.1% at tt
     - The feed-forward's charge follows the passive corners, and the main path's speed follows temperature.
   * - ``swing_temperature``
     - at most 3%
     - 19.6% at ff, 13.6 at tt, 12.2 at ss
     - The front end does not steer the pre-driver's tail fully when hot; the swing loop holds the settled swing
       within 1.2 to 2.6% at tt and ss in the output driver's gate bench.

The stretch rows ``ddj_stretch`` (24.6 ps at ss against 12 ps) and ``flatness_2v5`` (20.4 to 22.6% against 5%) are
missed too and gate nothing. The project's rows ``eye_step_per_code`` and ``amplifier_limits`` and four rows of the output
driver's own configuration are missed as well (README, Results). The causes and the attempts made are recorded in the
design notes, in the sections Compliance at the top of the forward-voltage range, Code range across corners and Gate
drive.
