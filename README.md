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
                                           │  switches, hv cascodes, cap_cmim     │ bias current
 iref ──[reference]── nbias, sinks ────────┤  feed-forward                        │ (into the out
 mod[5:0] ─────────────────[mod_dac]───────┘ tail current                         │  cascode's source)
 bias[5:0] ────────────────[bias_dac]─────────────────────────────────────────────┘
```

The leaf cells are xschem schematics in `xschem/`. The top level, `spice/laser_driver.spice`, is hand-written SPICE
that instantiates them and carries estimated wire loads between the blocks.

## Results

All figures below come from the schematic netlists, from the whole sign-off run `signoff run
signoff/laser_driver.toml` that CI makes on every landing (PRBS7 at 10 Gb/s, 200 mVppd at the pins, trim to 4 mA and
6 mA at 27 C for each corner, then the run at the corner). The trim rows run both temperature ends and both vddh ends
at each corner with three fixed-seed mismatch samples.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| function_tt, bit errors | 0 | 0 | | | met |
| function, bit errors | 0 | 0 | 0 | 0 | met |
| eye_height, junction current | ≥ 2.8 mA | 3.10 | 1.76 | 2.02 | met at tt only |
| ddj | ≤ 20 ps | 14.6 | 38.0 | 25.6 | met at tt only |
| lv_stress, PRBS7 run | ≤ 1.26 V | 1.14 | 1.08 | 1.20 | met |
| lv_stress_supply_order | ≤ 1.26 V | 1.17 | 1.11 | 1.23 | met |
| power, vdd and vddh | ≤ 130 mW | 129.8 | | | met |
| mod_trimmed | 3.8 to 4.2 mA | 3.23 to 4.41 | 3.19 to 3.94 | 2.79 to 4.47 | not met |
| bias_trimmed | 5.7 to 6.3 mA | 5.84 to 6.11 | 5.77 to 6.09 | 6.06 to 6.21 | met |
| mod_untrimmed (reported) | | 3.45 to 4.67 | 3.92 to 5.06 | 2.62 to 3.94 | |
| bias_untrimmed (reported) | | 6.08 to 6.48 | 5.62 to 6.06 | 6.55 to 6.87 | |
| flatness, 1.6 to 2.3 V, ss at -20, 27, 85 C | ≤ 5% | | 2.30, 2.05, 4.26 | | met |
| flatness_2v5 (stretch) | ≤ 5% | | 4.95, 7.35, 12.5 | | not met |
| model_agreement | ≤ 5% | | | | model not built |

The rows not met stand in `signoff/pending` with their reasons. The eye and jitter rows at ss and ff and the trimmed
modulation come from one cause: the feed-forward charge that makes single bits fast follows the pre-driver swing, not
the DAC current, and its best value at tt (1.0 pF) does not fit the other corners or both temperature ends.

## Feed-forward

A cap_cmim runs from each switch gate of the steering pair to the opposite branch's cascode drain. When the out branch
turns on, the dummy switch gate rises and its capacitor pushes a current edge straight into out, which charges the out
node and the bondwire ahead of the cascode. The table comes from `make feedforward`, which resizes both capacitors in
a copy of the netlists and runs the channel bench at tt on the schematic (trim, then PRBS7) for each value.

| feed-forward (fF) | bit errors | eye height (mA) | DDJ (ps) | power (mW) |
|---|---|---|---|---|
| 0 | 0 | 2.44 | 18.4 | 133.6 |
| 500 | 0 | 0.78 | 47.6 | 135.3 |
| 750 | 0 | 2.08 | 25.5 | 134.9 |
| 1000 | 0 | 3.10 | 14.6 | 129.8 |
| 1250 | 0 | 1.76 | 35.1 | 125.4 |

The response is not monotonic. A small capacitor leads the cascode current by a large phase and cancels part of it,
and too large a capacitor over-emphasises the edges. The power changes because the trim lands on another modulation
code for each value. 1.0 pF is used.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| inp, inn | input | vdd | CML data, 100 ohm differential, AC-coupled on the board |
| out | output | vddh | VCSEL anode, the cathode is on the board's ground |
| iref | input | vdd | 100 uA reference current, sourced into the pin by the host |
| mod[5:0] | input | vdd | modulation code, static CMOS levels (nodes mod5 to mod0), 100 uA a step |
| bias[5:0] | input | vdd | bias code, static CMOS levels (nodes bias5 to bias0), 150 uA a step |
| vdd | supply | | 1.2 V (1.14 to 1.26 V) |
| vddh | supply | | 3.3 V (3.15 to 3.45 V) |
| vss | ground | | |

A floating code pin reads as 0. The nominal codes are 40 for modulation and 27 for bias.

## Blocks

| Cell | Supply | Circuit | Current at tt |
|---|---|---|---|
| input_receiver | vdd | two 50 ohm rppd to a decoupled common-mode node, one lv NMOS CML stage | 4 mA |
| limiting_amp | vdd | two lv NMOS CML stages with rppd loads | 4.6 mA and 7.6 mA |
| output_driver | vddh | level-shifted pre-driver (lv NMOS pair under hv NMOS cascodes), lv PMOS switches with their wells on the tail, hv PMOS cascodes, 1.0 pF feed-forward, cascode bias, keep-alive | 20 mA pre-driver |
| mod_dac | vdd, vddh | 6 bits of lv NMOS units (one m-instance a bit), hv NMOS cascode, lv PMOS mirror 8:17 | 4 mA out at code 40 |
| bias_dac | vdd, vddh | as mod_dac, mirror 6:19 | 4.05 mA out at code 27 |
| reference | vdd | lv NMOS diode for iref, three 100 uA sinks under hv NMOS cascodes | 0.4 mA |

Every CML load pair in the vdd domain hangs from vdd through a shared rppd that drops about 40 mV, and every CML
output has a bleeder, so no output rests at vdd even with iref absent. The pre-driver's loads hang from vddh through a
shared rppd, so its outputs sit 0.45 V below vddh when off and 1.25 V below when on. The pre-driver cascode gate is
made from vddh and collapses when vdd or iref is absent. The bias current enters at the out cascode's source, so that
cascode always carries 4 to 8 mA.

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
| junction diode | IS = 5.3e-15 A, N = 2 (1.45 V at 8 mA, 27 C) |
| forward-voltage offset | series source, 0 V nominal (Vf = 1.85 V at 8 mA) |

## Trim

The trim is a Python procedure (`matchtrim/trim.py`) run in one ngspice session, so that it sees one mismatch draw.
It measures the modulation amplitude at the eye centre of a 32-bit pattern with runs of one to five bits at codes 32
and 48, interpolates the code for 4 mA, and keeps the nearer of that code and its neighbour. The bias code follows the
same way for a 6 mA mean, at codes 20 and 34. A trim costs six to eight runs of the whole channel. The eye centre of
a bit is the sampling phase, common to all bits, at which the vertical eye is largest.

## Use

The project needs ngspice 45, xschem, Python 3 with numpy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. Until
then the open items stand in `signoff/pending`, and a run ends in SIGNOFF OPEN.

Run the channel at tt and print its figures:

    make channel

Run the tests, as CI does (netlists from the schematics, unit tests of `matchtrim`, then `signoff run` whole on each
configuration in `signoff/`):

    make test

`make feedforward` makes the table above, and `make blocks` runs each block's own bench in `benches/blocks/` at tt.

A whole CI run (`.ci/run` in a fresh clone, empty HOME) took 509 s of wall time on eight cores, against an aim of 30 minutes.

## Repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | laser_driver.spice, the top level with wire-load estimates |
| benches/ | the VCSEL model, the supply-order deck, block benches, the feed-forward sweep |
| matchtrim/ | PRBS source, eye measurement, trim search, raw-file reader, ngspice session, command benches |
| signoff/ | configuration, the copy of the locked limits, pending |
| tests/ | unit tests |
| doc/ | design review and design notes |
