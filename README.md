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

The figures below come from `signoff run signoff/laser_driver.toml` on commit d471d4e, with the output driver and
the modulation DAC taken from their extracted layouts (capacitance only, parallel fingers merged) and the other blocks
from their schematics: PRBS7 at 10 Gb/s, 200 mVppd at the pins, trim to 4 mA and 6 mA at 27 C for each corner, then
the run at the corner. The trim rows run both temperature ends and both vddh ends at each corner with three
fixed-seed mismatch samples. signoff labels these figures "schematic"; the cell netlist of every run says that
output_driver and mod_dac are "extracted by the project". The first cut's figures were schematic throughout. The model
column gives the Verilog-A model's figures from the model bench of the same run, on PRBS7 at the fixed codes 40 and
25 (not trimmed), beside the transistors' at the same codes. The datasheet, `doc/datasheet.rst`, gives every row with
its minimum, typical and maximum.

| Row | Limit | tt | ss | ff | Status | First cut (tt, ss, ff) | Model, codes 40 and 25 (tt, ss, ff) |
|---|---|---|---|---|---|---|---|
| function, bit errors | 0 | 0 | 0 | 0 | met | 0, 0, 0 | |
| eye_height, junction current | ≥ 2.8 mA | 3.20 | 2.14 | 3.24 | met at tt and ff | 3.10, 1.76, 2.02 | 3.52, 2.90, 3.40 (transistors 3.21, 2.37, 3.37) |
| ddj | ≤ 20 ps | 13.2 | 31.4 | 10.4 | met at tt and ff | 14.6, 38.0, 25.6 | 4.2, 5.4, 2.1 (transistors 14.6, 21.9, 2.6) |
| lv_stress, PRBS7 run | ≤ 1.26 V | 1.14 | 1.10 | 1.19 | met | 1.14, 1.08, 1.20 | |
| lv_stress_supply_order | ≤ 1.26 V | 1.18 | 1.13 | 1.23 | met | 1.17, 1.11, 1.23 | |
| power, vdd and vddh | ≤ 130 mW | 127.7 | | | met | 129.8 | |
| mod_trimmed | 3.8 to 4.2 mA | 3.12 to 4.41 | 3.07 to 4.27 | 2.88 to 4.45 | not met | 3.23 to 4.41, 3.19 to 3.94, 2.79 to 4.47 | |
| bias_trimmed | 5.7 to 6.3 mA | 5.81 to 6.14 | 5.76 to 6.13 | 5.80 to 6.08 | met | 5.84 to 6.11, 5.77 to 6.09, 6.06 to 6.21 | |
| mod_untrimmed (reported) | | 3.44 to 4.43 | 3.83 to 4.71 | 2.93 to 4.03 | | | |
| bias_untrimmed (reported) | | 6.32 to 6.68 | 6.22 to 6.61 | 6.46 to 6.79 | | | |
| flatness, 1.6 to 2.3 V, ss at -20, 27, 85 C | ≤ 5% | | 10.6, 11.1, 12.4 | | not met (met in the first cut) | 2.30, 2.05, 4.26 | not modelled: the model's knee is static, see Model |
| flatness_2v5 (stretch) | ≤ 5% | | 23.5 to 23.6 | | not met | 4.95 to 12.5 | |
| model_agreement | ≤ 5% | 1.88 | 0.65 | 0.78 | met | | amplitude 3.97, 3.70, 3.85 mA (transistors 3.90, 3.73, 3.88) |

The project's own rows on the channel bench show whether the DAC sets the modulation:

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| mod_code_range, trimmed mod code | 28 to 52 | 41 | 27 | 52 | not met at ss (met before the DACs were made accurate) |
| edge_share, eye centre against settled, -20 and 85 C | ±5% | -9.1 to 4.2 | 7.9 to 29.2 | -20.1 to -8.7 | not met |
| step_per_code, settled, codes 38 to 42 | 90 to 110 uA | 64.8 | 67.6 | 72.7 | not met |
| swing_temperature, pre-driver, -20 against 85 C | ≤ 3% | 14.8 | 10.6 | 23.1 | not met |
| bias_movement, bias DAC output with the data | ≤ 2% | 0.62 | 0.87 | 0.56 | met |

The drawn blocks' own configurations judge them alone, extracted: `signoff/output_driver.toml` (steered step into the
VCSEL load with a 4.0 mA tail, 3.8 to 4.1 mA) and `signoff/mod_dac.toml` (output at code 40, step per code, DNL at
code 32). The bias DAC, which stays a schematic, has `signoff/bias_dac.toml` of kind models. Each drawn block's
configuration carries a planted layout fault, caught by LVS. The DAC's carries two circuit faults: bit 5 halved in the
schematic alone, caught by LVS, and bit 3 given four units instead of eight in the schematic and the layout alike,
which LVS passes and the row at code 32 catches (DNL 4.3 LSB); that slip moves the model's bit-3 weight and its
amplitude at code 40. The bias DAC's planted circuit fault is caught by its output row.

The revised output stage closes the eye and the jitter at tt and ff. It does not close ss, where the gates and the
front end are too slow for single bits. Since the reference's copies have their drains at the diode's level, both
DACs hold their step within 3% over the corners and the bias after trim is met. The modulation after trim still moves
with temperature, because the main path slows as it heats and the feed-forward does not, and the compliance at
Vf = 2.3 V, which the first cut's wide cascode carrying the bias held, is lost: wide enough cascodes starve the DAC
mirror at ff. The rows not met stand in `signoff/pending` with their reasons, and `doc/design_notes.rst` records the
causes and the attempts made.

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
the model with `openvaf`, runs model and transistors on the same PRBS7 at codes 40 and 25, and prints both eyes and
`mod_error_pct`. `make prbs15` runs the model, fitted the same way at each corner, on the whole PRBS15 and writes
`doc/records/prbs15.csv`. `make linearity` records both DACs' DNL and INL over all 64 codes at each corner on
transistors in `doc/records/linearity.csv`.

The model matches the eye-centre amplitude within 1.9% and the mean within 1.6% at every corner. Its eye is more
open and its jitter smaller than the transistors' (table above), and its compliance is a static knee, while most of
the flatness loss at ss is dynamic, so eye height, jitter and flatness are to be taken from the transistors.

## Output stage

The modulation DAC's current is the tail of two lv PMOS switches (160 um) whose n-wells sit on the tail. Each switch
drain feeds an hv PMOS steering cascode (250 um), one into out and one into a 40 ohm dummy load. Each cascode source
also gets 1.7 mA from an lv PMOS keep-alive, so the cascode stays on through its off bits, and the out side's
keep-alive is part of the bias. The bias DAC's current reaches out through its own 100 um hv PMOS cascode, so the bias
mirror never sees the data. The cascode gate comes from an hv PMOS replica at the on cascode's density under 4.0 kohm,
which sets the switch drains about 0.37 V under vddh. At ss and 85 C the hv PMOS needs about 0.5 V across it, so with
vddh at 3.15 V the out cascode leaves saturation as out nears 2.3 V (see the flatness row).

The pre-driver is an lv NMOS pair (240 um, 20 mA) under hv NMOS cascodes, with 34 ohm rppd loads that hang from vddh
through a shared 22.5 ohm rppd. Its outputs sit 0.45 V under vddh when off and about 1.15 V under when on, so the
switch gates cross near the half-current point. The pre-driver cascode gate is made from vddh and collapses when vdd
or iref is absent.

## Feed-forward

A cap_cmim runs from each switch gate to the opposite branch's cascode drain. When the out branch turns on, the dummy
switch gate rises and its capacitor pushes a current edge straight into out, which charges the out node and the
bondwire ahead of the main path. The table comes from `make feedforward`, which resizes both capacitors alike in
copies of the schematic and of the extracted output driver and runs the channel bench at tt on the extracted layouts,
trimmed for each value and at the codes trimmed for the chosen value.

| feed-forward (fF) | bit errors | eye height (mA) | DDJ (ps) | power (mW) | mod code | edge share, trimmed (%) | step (uA a code) | edge share at codes 41, 21 (%) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 3.30 | 17.5 | 127.9 | 44 | -7.8 | 84 | -7.5 |
| 400 | 0 | 2.28 | 19.3 | 129.1 | 51 | -13.6 | 69 | -9.9 |
| 500 | 0 | 2.72 | 10.6 | 128.2 | 46 | -8.2 | 65 | -5.3 |
| 600 | 0 | 3.20 | 13.2 | 127.7 | 41 | -1.7 | 65 | -1.7 |
| 700 | 0 | 3.17 | 18.2 | 126.4 | 34 | 13.6 | 71 | 2.7 |
| 800 | 0 | 3.03 | 21.9 | 125.7 | 29 | 28.4 | 79 | 7.6 |

The edge share is the eye-centre amplitude of the trim pattern against the settled amplitude of the PRBS7's runs of
five and more, in percent. Without the capacitors the main path alone leaves the eye-centre amplitude 8% short of the
settled one and the jitter at 17.5 ps. 400 fF leads the cascode current and cancels part of it, as in the first cut.
0.6 pF brings the edge share to -1.7% and the jitter to 13.2 ps, and at the codes trimmed for it the capacitor moves
the eye-centre amplitude by about 6% between 0 and 0.6 pF, the feed-forward's share of the eye at tt. 0.5 pF has less
jitter but an eye under 2.8 mA, and larger values over-emphasise the edges and push the trim down the code range. The
capacitor's charge follows the rppd and MIM corners, so the share is +8 to +29% at ss and -9 to -20% at ff over
temperature (see Results). 0.6 pF is used. The figures are from the extracted output driver and modulation DAC, the
other blocks schematic, at tt, 27 C, from `make feedforward` on this revision.

## Layout

| Block | Size | Picture |
|---|---|---|
| output_driver | 182 x 193 um | `doc/output_driver_layout.png` |
| mod_dac | 175 x 171 um | `doc/mod_dac_layout.png` |

The DAC's 63 units are one device each, in a common-centroid array of three rows with a ring of dummies, every bit's
centroid at the array centre and the unit diode's four fingers around bit 0. The output mirror's diode and mirror
units are interleaved point-symmetrically with dummies. In the output driver the switch pair and the pre-driver pair
are interdigitated (ABBA), the steering cascodes are a mirrored pair with dummy fingers, the pre-driver loads are split
in halves, and the two feed-forward capacitors are mirrored with their top plates crossed. Both scripts place the
kit's PCells and draw their own wires, and `make layouts` builds the GDS.

![output driver](doc/output_driver_layout.png)
![modulation DAC](doc/mod_dac_layout.png)

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| inp, inn | input | vdd | CML data, 100 ohm differential, AC-coupled on the board |
| out | output | vddh | VCSEL anode, the cathode is on the board's ground |
| iref | input | vdd | 100 uA reference current, sourced into the pin by the host |
| mod[5:0] | input | vdd | modulation code, static CMOS levels (nodes mod5 to mod0), 100 uA a step |
| bias[5:0] | input | vdd | bias code, static CMOS levels (nodes bias5 to bias0), 100 uA a step on top of 1.7 mA |
| vdd | supply | | 1.2 V (1.14 to 1.26 V) |
| vddh | supply | | 3.3 V (3.15 to 3.45 V) |
| vss | ground | | |

A floating code pin reads as 0. The nominal codes are 40 for modulation and 25 for bias.

## Blocks

| Cell | Supply | Circuit | Current at tt |
|---|---|---|---|
| input_receiver | vdd | two 50 ohm rppd to a decoupled common-mode node, one lv NMOS CML stage | 3.2 mA |
| limiting_amp | vdd | two lv NMOS CML stages with rppd loads, driving the pre-driver pair | 2.5 mA and 6.7 mA, tails biased at 1.7 uA/um from nbias |
| output_driver | vddh | level-shifted pre-driver, lv PMOS switches, hv steering cascodes with lv PMOS keep-alives, bias cascode, 0.6 pF feed-forward, cascode bias | 20 mA pre-driver, 1.7 mA a keep-alive |
| mod_dac | vdd, vddh | 63 lv NMOS units of 12.5 uA (one m-instance a bit) on a unit diode, hv NMOS cascode, lv PMOS mirror 4:32 of 1 um length | 4 mA out at code 40 |
| bias_dac | vdd, vddh | as mod_dac | 2.5 mA out at code 25 |
| reference | vdd, vddh | lv NMOS diode for iref, three 100 uA sinks under hv NMOS cascodes, the cascode gate vcasn from an lv and an hv diode in series | 0.5 mA |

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
It measures the modulation amplitude at the eye centre of a 32-bit pattern with runs of one to five bits at codes 32
and 48, and refines by secant steps until two measured neighbouring codes bracket 4 mA, then keeps the nearer. A
target beyond the code range is an error that names the corner and the values at codes 0 and 63. The bias code
follows the same way for a 6 mA mean, from codes 18 and 32. A trim costs six to eight runs of the whole channel. The
eye centre of a bit is the sampling phase, common to all bits, at which the vertical eye is largest.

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

`make feedforward` makes the table above, `make pictures` redraws the layout pictures, `make blocks` runs each
block's own bench in `benches/blocks/` at tt, and `make datasheet` redraws the datasheet's plots and table from the
last sign-off run. `make prbs15` and `make linearity` make the long records, outside CI.

A whole CI run (`.ci/run` in a fresh clone, empty HOME) took 1646 s of wall time on eight cores on commit 8315c55,
against an aim of 30 minutes. The channel configuration takes about 24 minutes of it.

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
