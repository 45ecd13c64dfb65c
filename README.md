# matchtrim laser driver

The matchtrim laser driver is a single-channel 10 Gb/s VCSEL driver, hard IP on IHP SG13G2, for the optical uplink
of a pixel-detector readout chip. It takes a 200 mVppd CML data stream and sources a bias current and a modulation
current into the anode of a grounded-cathode VCSEL. Its main figure is the modulation current at the eye centre,
which is set by a 6-bit code and trimmed once at 27 C for each process corner. Bias is the mean VCSEL current, so
the two levels are bias ± modulation/2. Every block is a transistor-level circuit on the kit's sg13_lv and sg13_hv
devices, rppd resistors and cap_cmim capacitors.

```
            vdd 1.2 V                                      vddh 3.3 V
 inp ──┬─[input_receiver]──[limiting_amp]──┬──[output_driver]──────────────── out ── bondwire ── VCSEL ── vss
 inn ──┘  100 ohm, 1 CML stage   2 stages  │  pre-driver on vddh, lv PMOS         ▲
                                           │  switches, hv steering cascodes,     │ bias current through
 iref ──[reference]── nbias, sinks ────────┤  keep-alives, cap_cmim feed-forward  │ its own hv cascode
 mod[5:0] ─────────────────[mod_dac]───────┘ tail current                         │
 bias[5:0] ────────────────[bias_dac]─────────────────────────────────────────────┘
```

The leaf cells are xschem schematics in `xschem/`. The top level, `spice/laser_driver.spice`, is hand-written SPICE
that instantiates them and carries estimated wire loads between the blocks. The output driver and the modulation DAC
are drawn by one KLayout script each in `layout/`, and every channel bench simulates them from their extracted
layouts.

## Results

The figures below come from `signoff run signoff/laser_driver.toml` in the CI run (`.ci/run` in a fresh clone) of the
commit "Channel runs whose operating point falls back to a source ramp run again with a stricter pivot", with the output driver and the modulation DAC taken from their extracted
layouts (capacitance only, parallel fingers merged) and the other blocks from their schematics: PRBS7 at 10 Gb/s, 200 mVppd at the pins, trim to 4 mA and
6 mA at 27 C for each corner, then the run at the corner. Every eye is judged on the running channel (see Trim). The
trim rows run both temperature ends and both vddh ends at each corner with three fixed-seed mismatch samples. signoff
labels these figures "schematic"; the cell netlist of every run says that output_driver and mod_dac are "extracted by
the project". The status is signoff's verdict. The previous column gives the design whose bias cascode gate replica had a state
without current, from the working-tree run of the commit "Bias cascode gate from a replica of the bias path", and the model column the Verilog-A model's figures from the model bench, on PRBS7 at the
fixed codes 40 and 25, beside the transistors' at the same codes.

| Row | Limit | tt | ss | ff | Status | Previous (tt, ss, ff) | Model, codes 40 and 25 (tt, ss, ff) |
|---|---|---|---|---|---|---|---|
| function, bit errors | 0 | 0 | 0 | 0 | met | 0, 0, 0 | |
| eye_height, junction current | ≥ 2.8 mA | 2.96 | 2.45 | 2.90 | not met (met at tt and ff) | 2.96, 2.45, 2.90 | 3.58, 3.03, 3.59 (transistors 3.04, 2.35, 3.09) |
| ddj | ≤ 20 ps | 19.5 | 24.6 | 17.2 | not met (met at tt and ff) | 19.5, 24.6, 17.2 | 5.5, 7.5, 1.9 (transistors 18.9, 22.4, 13.9) |
| lv_stress, PRBS7 run | ≤ 1.26 V | 1.14 | 1.11 | 1.19 | met | 1.14, 1.11, 1.19 | |
| lv_stress_low_bias, PRBS7 at bias code 0 under mod codes 40 and 63, bias code 1 under 63 | ≤ 1.26 V | 1.14 | 1.15 | 1.19 | met | 1.14, 1.15, 1.19 | |
| lv_stress_supply_order | ≤ 1.26 V | 1.18 | 1.21 | 1.23 | met | 1.18, 1.21, 1.23 | |
| startup_state, every transistor node 5 us after a power-up from 0 V or a release of vcb from vddh, against the DC operating point | ≤ 20 mV | < 0.001 | < 0.001 | < 0.001 | met | 1849 at tt (not run at ss and ff) | |
| startup_current, the VCSEL current in the same runs | ≤ 0.5% | < 0.001 | < 0.001 | < 0.001 | met | 30.4 at tt (not run at ss and ff) | |
| power, vdd and vddh | ≤ 130 mW | 123.7 | | | met | 123.7 | |
| mod_trimmed | 3.8 to 4.2 mA | 3.20 to 4.28 | 3.17 to 4.17 | 3.05 to 4.30 | not met | 3.22 to 4.22, 3.19 to 4.12, 3.04 to 4.31 | |
| bias_trimmed | 5.7 to 6.3 mA | 5.81 to 6.10 | 5.77 to 6.09 | 5.90 to 6.14 | met | 5.80 to 6.11, 5.72 to 6.14, 5.82 to 6.21 | |
| mod_untrimmed (reported) | | 3.64 to 4.56 | 3.91 to 4.80 | 3.17 to 4.22 | | 3.58 to 4.25, 3.87 to 4.49, 3.11 to 3.94 | |
| bias_untrimmed (reported) | | 6.65 to 6.99 | 6.51 to 6.88 | 6.77 to 7.12 | | 6.41 to 6.70, 6.29 to 6.60, 6.53 to 6.81 | |
| flatness, 1.6 to 2.3 V, ss at -20, 27, 85 C | ≤ 5% | | 9.5, 10.6, 11.9 | | not met | 9.2, 10.3, 11.6 | not modelled: the model's knee is static, see Model |
| flatness_2v5 (stretch) | ≤ 5% | | 20.4 to 22.6 | | not met | 20.0 to 22.2 | |
| model_agreement | ≤ 5% | 0.33 | 0.79 | 1.61 | met | 0.34, 0.76, 1.61 | amplitude 4.11, 3.92, 3.99 mA (transistors 4.13, 3.89, 4.06) |

The project's own rows on the channel bench show whether the DAC sets the modulation:

| Row | Limit | tt | ss | ff | Status | Previous (tt, ss, ff) |
|---|---|---|---|---|---|---|
| mod_code_range, trimmed mod code | 28 to 52 | 37 | 29 | 43 | met | 37, 29, 43 |
| mod_running_trimmed, trim pattern at the trimmed codes, 27 C | 3.8 to 4.2 mA | 3.99 | 4.00 | 3.99 | met | 3.99, 4.00, 3.99 |
| mod_range_top, trim pattern at mod code 63 and bias code 25, 27 C, three samples | ≥ 4.0 mA | 5.15 to 5.36 | 5.30 to 5.49 | 4.69 to 5.14 | met | 5.06 to 5.09, 5.24 to 5.30, 4.61 to 4.81 |
| edge_share, eye centre against settled, -20 and 85 C | ±5% | +12.1, -7.4 | +57.1, +23.3 | -7.8, -20.8 | not met | +12.1, -7.4, +57.1, +23.3, -7.8, -20.8 |
| step_per_code, settled, codes 38 to 42 | 90 to 110 uA | 109.8 | 104.3 | 109.4 | met | 109.8, 104.4, 109.4 |
| eye_step_per_code, eye centre, codes 32 to 48 | ≥ 80 uA | 48.6 | 40.0 | 53.2 | not met | 48.6, 40.1, 53.3 |
| swing_temperature, settled pre-driver swing, -20 against 85 C | ≤ 3% | 13.6 | 12.2 | 19.6 | not met | 13.6, 12.2, 19.6 |
| bias_movement, bias DAC output with the data | ≤ 2% | 0.43 | 0.57 | 0.47 | met | 0.43, 0.55, 0.48 |
| amplifier_limits, gate swing at 150 against 250 mVppd | ≤ 2% | 7.4 | 11.6 | 5.4 | not met | 7.4, 11.6, 5.4 |

The settled amplitude of long runs moves 6.8, 12.3 and 2.8% between -20 and 85 C (tt, ss, ff), printed by the
channel bench as `settled_change_pct`.

Every trim ends in range: at code 63 the weakest sample at ff still reaches 4.69 mA, and the trimmed mod codes span
33 to 38 at tt, 20 to 32 at ss and 41 to 45 at ff over the mismatch samples (bias codes 16 to 26). Two of the ss
samples trim under 28, the least code that row `mod_code_range` keeps for the VCSEL's spread; that row judges the
channel run alone, which trims to 29. At the eye centre one ss sample gains only 29 uA a code (the edge charge of
row `eye_step_per_code`), so an offset of 0.36 mA moves its trim by 12 codes. The mismatch samples are not the
previous column's dice: the bias DAC gains a device, and each fixed seed then draws another die; the old dice were
not run on the new circuit.

The drawn blocks' own configurations judge them alone, extracted. `signoff/output_driver.toml` holds the steered step
into the VCSEL load with a 4.0 mA tail (3.89, 3.85 and 3.89 mA against 3.8 to 4.1), the gate drive at mod code 52 at
both temperature ends, and the two loops' step responses. Their current into the steering cascodes' replica is the
design's own, 45 uA and I_dac/64 (126 uA at code 52, 107.5 uA at 4.0 mA):

| Row | Limit | tt (-20, 85 C) | ss (-20, 85 C) | ff (-20, 85 C) | Status |
|---|---|---|---|---|---|
| pair_split | ≥ 98% | 97.4, 95.6 | 97.7, 97.0 | 96.1, 90.9 | not met |
| single_bit_reach | ≥ 90% at ss | | 72.5, 72.2 | | not met |
| tail_margin | ≥ 50 mV at ss | | 78, 44 | | not met at 85 C |
| off_switch | ≤ 0.5% at ff, 85 C | (0.03, 0.06) | (0.02, 0.03) | 0.25 at 85 C | met |
| keep_alive_margin | ≥ 50 mV at ss | | 265, 203 | | met |
| keep_alive_change | ≤ 40 uA | 83, 83 | 82, 83 | 88, 87 | not met |
| swing_loop_overshoot | ≤ 10% | 0 | 0 | 0 | met |
| offlevel_loop_overshoot | ≤ 10% | 0.01 | 0.07 | 0.00 | met |

The gate bench also prints, at each point, the swing (0.67, 0.66, 0.75, 0.74, 0.59 and 0.54 V in the order above),
the gate's 10 to 90% edges (94 to 139 ps), the main path's delay from the gate crossing to the out cascode's source
(22 to 45 ps), the on switch's drop at 5.2 mA (0.08 to 0.16 V) and its gate-drain and gate-well voltages (at most 1.11
and 1.18 V). `signoff/mod_dac.toml` judges the DAC (output at code 40, step per code, DNL at code 32, and the lv stress while
codes are written through the kit's sg13g2_buf_2, 1.13, 1.07 and 1.19 V at tt, ss and ff), and the bias
DAC, which stays a schematic, has `signoff/bias_dac.toml` of kind models. Each drawn block's configuration carries a
planted layout fault, caught by LVS. The DAC's carries two circuit faults: bit 5 halved in the schematic alone, caught
by LVS, and bit 3 given four units instead of eight in the schematic and the layout alike, which LVS passes and the row
at code 32 catches (DNL 4.3 LSB); that slip moves the model's bit-3 weight and its amplitude at code 40. The bias
DAC's planted circuit fault is caught by its output row.

The gate drive has the structure the plan asks for: a swing loop that holds the settled swing to an rppd drop
(1.2% over temperature at ss and 2.6% at tt in the gate bench, 9.3% at ff, where the bench's inputs steer only 91%
of the tail when hot), an off level that follows the switch threshold on the tail node, and a keep-alive that does not
move with temperature. In the channel the eye and jitter rows hold at tt and ff and miss at ss (2.46 mA and 24.5 ps),
because the front end's edges (115 to 123 ps at ss) leave the gates crossing where both switches are weak. The front
end also does not switch the pre-driver pair fully when hot, so the settled swing falls 12 to 20% from -20 to 85 C in
the channel. Six resizings of the front end did not reach its 50 ps edges within the power limit. The trimmed
modulation therefore still moves with temperature. The rows not met stand in `signoff/pending` with their reasons,
and `doc/design_notes.rst` records the causes and the attempts made.

## Model

`model/laser_driver.va` is a behavioural model of the channel for OpenVAF, continuous-time only, with the pins of
`laser_driver`. The input is terminated by two resistors to a decoupled centre. The front end is the receiver's pole,
a tanh limiter and the amplifier's two poles, all with one time constant, and the pre-driver a second limiter and two
poles, which give the gate difference. The gate difference steers the tail current through a tanh and the main path's
pole. The modulation and bias DACs sum their bits as unit counts through the output mirror's compression,
unit * w / (1 + droop * w^power), and the out current is bias, keep-alive and steered tail under a logistic compliance
knee. The feed-forward adds its capacitance times the rate of the opposite gate (half the gate difference), and the out
node carries its own capacitance. Every current scales with the current into iref.

The model bench (`python3 -m matchtrim.model`, bench `model` in `signoff/laser_driver.toml`) fits every parameter at
the corner being judged from block runs on the same netlists as the channel (the output driver and the modulation DAC
extracted): the DC transfer of the whole channel from a differential current at the pins (termination, both
limiters, the steering curve and the keep-alive), the out current against the out voltage (the knee), both DACs with
each bit alone at the levels their outputs hold in the channel, an AC run at out (its capacitance), and a step pattern
through the channel, in which each block's time constant is fitted from its own input to its own output. It compiles
the model with `openvaf`, runs model and transistors on the same PRBS7 at codes 40 and 25, after the same trim
patterns as the channel bench, and prints both eyes and `mod_error_pct`. The step pattern also follows those trim
patterns, so the time constants are fitted on the running channel. `make prbs15` runs the model, fitted the same way at each corner, on the whole PRBS15 and writes
`doc/records/prbs15.csv` (the record there was made on the previous gate drive, commit d471d4e, and not made again).
`make linearity` records both DACs' DNL and INL over all 64 codes at each corner on
transistors in `doc/records/linearity.csv`.

The model matches the eye-centre amplitude within 1.7% at every corner (0.33, 0.79 and 1.61% at tt, ss and ff in the
run of Results) and the mean within 1.7%. Its eye is more
open and its jitter smaller than the transistors' (table above), and its compliance is a static knee, while most of
the flatness loss at ss is dynamic, so eye height, jitter and flatness are to be taken from the transistors.

## Output stage

The modulation DAC's current is the tail of two lv PMOS switches (160 um) whose n-wells sit on the tail. Each switch
drain feeds an hv PMOS steering cascode (250 um), one into out and one into a 40 ohm dummy load. Each cascode source
also gets 1.9 mA from an lv PMOS keep-alive (300u/0.5u, a mirror of ib_keep, so its current does not move with
temperature), which keeps the cascode on through its off bits, and the out side's keep-alive is part of the bias. The
bias DAC's current reaches out through its own 100 um hv PMOS cascode, so the bias mirror never sees the data. That
cascode's gate (vcb) comes from a replica of the bias path in the bias DAC: a spare unit of its output mirror, through
a 1/32 copy of the bias cascode and a 2:1 hv NMOS mirror, draws I_bias/64 through a 1/64 diode of the cascode on 4.8
kohm, which also carries a fixed 50 uA. A small hv NMOS beside the fixed sink draws up to 2.3 uA of those 50 uA from
vcb through the diode, so the diode conducts whenever iref is present and the replica has no state without current:
after a power-up, or a release of vcb from vddh, vcb falls to its biased level within 0.65 us, and the row
`startup_state` shows it at every corner and both temperature ends (bench `power_up` in the run of Results, output
driver and modulation DAC extracted). The gate then follows the bias code and not the
mod code, and the bias node sits 0.40 to 0.47 V under vddh at bias code 0, 0.32 to 0.37 V at code 1, 0.41 to 0.45 V
at code 25 and 0.34 to 0.54 V at code 63 (mod code 40, tt, ss and ff at their own temperatures, DC operating points run by
hand on the netlists of the run of Results, output driver and modulation DAC extracted). The steering cascodes' gate comes from an hv PMOS replica under 4.0
kohm that carries 45 uA from the reference and I_dac/64 from the modulation DAC (a spare unit of its output mirror,
I_dac/32, through a 2:1 hv NMOS mirror), so the replica runs near the on cascode's density at every code. The switch
drains then sit 0.38, 0.45 and 0.54 V under vddh at mod codes 25, 40 and 63 (tt, 27 C, DC on the extracted DAC), and
the room for the DAC mirror and the on switch grows with the code that a corner's trim needs. At ss and 85 C the hv
PMOS needs about 0.5 V across it, so with vddh at 3.15 V the out cascode leaves saturation as out nears 2.3 V (see the
flatness row). At code 52 the keep-alive keeps 203 mV over its saturation voltage at ss and 85 C (the output driver's
gate bench).

The pre-driver is an lv NMOS pair (240 um, 20 mA) under hv NMOS cascodes, with 34 ohm rppd loads hanging from
load_top. Two loops bias it:

| Loop | Senses | Drives | Holds |
|---|---|---|---|
| swing loop | a replica half at 1/50 (pair, cascode, 1.7 kohm load) with its gates at a copy of the amplifier's high level (vdd less 100 uA in 580 ohm) | the tail gate, through a diode at 1/50 of the tail | the replica's load drop equal to 60 uA from nbias in 11.5 kohm, so the swing (0.70 V at tt) follows rppd alone |
| off-level regulator | load_top against an lv PMOS replica of the switch on the tail node, biased at 0.4 uA in 60 um | an 800 um hv PMOS pass device from vddh to load_top, decoupled by 4 pF | the off gates at the switch threshold, whatever the tail's level, corner and temperature |

The on level is one swing below the off level, so the on switch gets about 1.0 V of drive at ss and its gate sees at
most 1.24 V from its well (ss, -20 C and mod code 29, in the channel bench of the run of Results). Without bias the pass device is held on by a 1 uA hv pull-down
and load_top rests at vddh through 50 kohm, so the switch gates rest at vddh. The pre-driver cascode gate is made from
vddh and collapses when vdd or iref is absent. Both loops settle without overshoot after a 10% step of their
reference (`benches/output_driver_loops.spice`). The gate figures at every corner and temperature end come from
`benches/output_driver_gates.spice` in `signoff/output_driver.toml`.

## Feed-forward

A cap_cmim runs from each switch gate to the opposite branch's cascode drain. When the out branch turns on, the dummy
switch gate rises and its capacitor pushes a current edge straight into out, which charges the out node and the
bondwire ahead of the main path. `make feedforward` resizes both capacitors alike in copies of the schematic and of
the extracted output driver, and runs the channel bench at tt and ss, trimmed for each value, at the corner and at both
temperature ends. On the gate drive with its two loops the whole sweep (0, 0.25, 0.3, 0.35, 0.4, 0.45 and 0.6 pF) has
not been run yet on the extracted layout and stands on the pending list. What was run, at tt on the extracted output
driver and modulation DAC (the other blocks schematic), trimmed at 27 C:

| feed-forward (fF) | run | bit errors | eye height (mA) | DDJ (ps) | mod code | eye-centre over settled, -20, 27 and 85 C (%) |
|---|---|---|---|---|---|---|
| 500 | the sweep's resizing and run, by hand for this value | 0 | 2.26 at -20 C, 1.22 at 85 C | 20.4, 34.8 | 46 | -8.0, (not finished), -21.0 |
| 650 | the same, by hand | 0 | 2.62 | 20.7 | 39 | +4.2, -4.0, -12.6 |
| 800 | `signoff run signoff/laser_driver.toml` (Results) | 0 | 2.96 | 19.5 | 37 | +12.1, +3.5, -7.4 |

The 500 and 650 fF rows were judged on the first trim pattern and PRBS7 period after the start, before the benches
judged the running channel, so they do not compare with the 800 fF row. In every row the eye-centre amplitude over
the settled one falls by 13 to 20% from -20 to 85 C at tt, because the front end does not switch the pre-driver pair
fully when hot (its settled gate swing falls 14% in the channel), so no value keeps the ratio within 5% at both ends
and the choice of 0.35 pF made for held gates does not apply. Runs on the schematic at codes 40 and 25 had favoured
0.7 to 0.8 pF (design notes, Gate drive), and 0.8 pF is used until the sweep has run on the extracted layout.

## Layout

| Block | Size | Picture |
|---|---|---|
| output_driver | 241 x 220 um | `doc/output_driver_layout.png` |
| mod_dac | 188 x 179 um | `doc/mod_dac_layout.png` |

The DAC's 63 units are one device each, in a common-centroid array of three rows with a ring of dummies, every bit's
centroid at the array centre and the unit diode's four fingers around bit 0. The bit-gate lines run on Metal2 along
the rows and on Metal3 up to their pin resistors, with a vss shield between neighbours. The output mirror's diode and mirror
units are interleaved point-symmetrically with dummies. In the output driver the switch pair and the pre-driver pair
are interdigitated (ABBA), the steering cascodes are a mirrored pair with dummy fingers, the pre-driver loads are split
in halves, and the two feed-forward capacitors are mirrored with their top plates crossed. The replica half's pair
sits beside the pre-driver pair at the same orientation, its tail and the tail's diode are end fingers of the tail's
two rows, each loop amplifier's pair is interdigitated with dummy fingers and its mirror common-centroid, the switch
replica sits in the switches' well, and the keep-alives are two mirrored ABBA rows. Both scripts place the kit's
PCells and draw their own wires, and `make layouts` builds the GDS.

![output driver](doc/output_driver_layout.png)
![modulation DAC](doc/mod_dac_layout.png)

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| inp, inn | input | vdd | CML data, 100 ohm differential, AC-coupled on the board |
| out | output | vddh | VCSEL anode, the cathode is on the board's ground |
| iref | input | vdd | 100 uA reference current, sourced into the pin by the host |
| mod[5:0] | input | vdd | modulation code, static CMOS levels (nodes mod5 to mod0), 100 uA a step |
| bias[5:0] | input | vdd | bias code, static CMOS levels (nodes bias5 to bias0), 100 uA a step on top of 1.9 mA |
| vdd | supply | | 1.2 V (1.14 to 1.26 V) |
| vddh | supply | | 3.3 V (3.15 to 3.45 V) |
| vss | ground | | |

A floating code pin reads as 0. The nominal codes are 40 for modulation and 25 for bias.

Either supply may come up first, over 1 us or longer. At power-down vdd goes down before vddh or together with it: vddh
falling while vdd stays up takes a bias DAC unit switch past 1.26 V at ff, whatever the ramp. Faster ramps, and 1 us
ramps at ff and 85 C, can also take sg13_lv devices past 1.26 V.

## Blocks

| Cell | Supply | Circuit | Current at tt |
|---|---|---|---|
| input_receiver | vdd | two 50 ohm rppd to a decoupled common-mode node, one lv NMOS CML stage | 3.2 mA |
| limiting_amp | vdd | two lv NMOS CML stages with rppd loads, driving the pre-driver pair | 2.5 mA and 6.7 mA, tails biased at 1.7 uA/um from nbias |
| output_driver | vddh, vdd | pre-driver with a swing loop and an off-level regulator, lv PMOS switches, hv steering cascodes with lv PMOS keep-alives, bias cascode with its gate on vcb, 0.8 pF feed-forward, cascode bias | 20 mA pre-driver, 1.9 mA a keep-alive, 0.6 mA of loops and replicas |
| mod_dac | vdd, vddh | 63 lv NMOS units of 12.5 uA (one m-instance a bit) on a unit diode, hv NMOS cascode, lv PMOS mirror 4:32 of 1 um length, a spare mirror unit that adds I_dac/64 to the cascode replica's current on vcp | 4 mA out at code 40, 0.13 mA in the room leg |
| bias_dac | vdd, vddh | as mod_dac, and a replica of the bias path (a spare mirror unit, 1/32 and 1/64 copies of the bias cascode, 4.8 kohm, 2 uA drawn from vcb) that sets the bias cascode's gate vcb from the bias code | 2.5 mA out at code 25, 0.18 mA in the replica |
| reference | vdd, vddh | lv NMOS diode for iref, two 100 uA sinks and a 45 uA sink under hv NMOS cascodes, the cascode gate vcasn from an lv and an hv diode in series | 0.45 mA |

Every CML load pair in the vdd domain hangs from vdd through a shared rppd, and every CML output has a bleeder, so no
output rests at vdd even with iref absent. The cascode sources, the tail and the bias node have 50 kohm rppd pull-ups
to vddh, so no lv device sees vddh with every bias absent.

## VCSEL bench model

The benches load out with `benches/vcsel.spice`. The junction current, which every eye figure judges, is the current
in the diode alone.

| Element | Value |
|---|---|
| bondwire, anode and return lumped | 1.0 nH |
| chip pad and ESD estimate, on out | 150 fF |
| VCSEL pad capacitance | 80 fF |
| series resistance | 50 ohm |
| junction capacitance | 200 fF, beside the diode |
| junction diode | IS = 5.3e-15 A, N = 2 (1.45 V at 8 mA, 27 C), EG = 1.42 eV (GaAs, -0.16 mV/K at 8 mA) |
| forward-voltage offset | series source, 0 V nominal (Vf = 1.85 V at 8 mA) |

## Trim

The trim is a Python procedure (`matchtrim/trim.py`) run in one ngspice session, so that it sees one mismatch draw.
It measures the modulation amplitude at the eye centre of a 32-bit pattern with runs of one to five bits, sent
repeatedly and judged once the channel has settled, at codes 32 and 48, and refines by secant steps until two
measured neighbouring codes bracket 4 mA, then keeps the nearer. A
target beyond the code range is an error that names the corner and the values at codes 0 and 63. The bias code
follows the same way for a 6 mA mean, from codes 18 and 32. A trim costs six to eight runs of the whole channel. The
eye centre is the phase, common to all bits, midway between the mean rising and the mean falling crossings of the mid
level.

Every run starts at the operating point with the input at zero difference, and once data starts the off-level
regulator's reference and load_top settle over tens of nanoseconds, and the eye-centre amplitude with them. The
benches therefore judge the trim pattern on its 14th repetition, which starts 42.4 ns after the data, and the PRBS7 on
its second period, after 15 repetitions of the trim pattern. In runs of the repeated pattern at tt, ss and ff and at
both temperature ends (design notes, Settling after the data starts) the 14th repetition lies within 0.17% of the
17th, and the second PRBS7 period within 0.15% and 0.3 ps of the fourth.

## Use

The project needs ngspice 45, OpenVAF (for the model bench), xschem, KLayout with the kit's PCells, Magic and Netgen
(for signoff's extraction and LVS), Python 3 with numpy, pytest and matplotlib (for the datasheet's plots), the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. Until then the open items stand in
`signoff/pending`, and a run ends in SIGNOFF OPEN.

Run the channel at tt on the extracted layouts and print its figures:

    make channel

Run the tests, as CI does (netlists from the schematics, the layouts and their merged extraction, unit tests of
`matchtrim`, then `signoff run` whole on each configuration in `signoff/`):

    make test

`make feedforward` runs the feed-forward sweep (`python3 benches/feedforward_sweep.py --schematic` runs it on the
schematics), `make pictures` redraws the layout pictures, `make blocks` runs each
block's own bench in `benches/blocks/` at tt, and `make datasheet` redraws the datasheet's plots and table from the
last sign-off run. `make prbs15` and `make linearity` make the long records, outside CI.

A whole CI run (`.ci/run` in a fresh clone, empty HOME) took 6249 s of wall time on eight cores on the commit "Channel
runs whose operating point falls back to a source ramp run again with a stricter pivot", against an aim of 30 minutes,
while a flatness bench ran beside it for its first half hour. The aim is missed. The channel configuration's rows take
about 95 minutes of it (5726 s): the trim bench's 36 trims, the channel, flatness, range, low-bias, start-up and model
benches, each judged after more than 40 ns of data where it runs data; how that time splits between the benches was
not measured. The output driver's rows take about 3 minutes (198 s).

## Repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | laser_driver.spice, the top level with wire-load estimates |
| layout/ | one KLayout script for each drawn block, and the picture script |
| benches/ | the VCSEL model, the supply-order deck, the drawn blocks' and the bias DAC's benches, block benches, the feed-forward sweep |
| matchtrim/ | PRBS source, eye and settled measurements, trim search, finger merging of extracted netlists, raw-file reader, ngspice session, command benches, the model's fits and bench, the linearity record, the datasheet's plots |
| model/ | the Verilog-A model |
| signoff/ | configurations, the copy of the locked limits, pending; extra/ holds the linearity record's configuration, outside CI |
| tests/ | unit tests, and the planted faults in faults/ |
| doc/ | datasheet and its plots, design review, design notes, layout pictures, records |
