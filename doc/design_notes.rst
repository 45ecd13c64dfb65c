Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design carries. Figures come from
the schematic, at the typical corner unless a corner is named, in runs made outside CI while designing: the block
benches in ``benches/blocks`` and the channel, trim and flatness benches of ``matchtrim.bench``, driven by hand or by
``signoff sim`` on one bench at one corner. Figures marked extracted come from the same benches with the drawn
output driver and modulation DAC taken from their extracted layouts. They were not repeated on the final design unless
the README quotes them. The entries of the first cut come first; where the revised output stage replaced a fix, the
entry says so.

First cut
=========

DAC unit width
--------------
Units of 1.25 um (an output mirror ratio of about 8) gave an LSB of 73 uA and moved 9% from -20 to 85 C, because a
narrow unit does not track the 5 um fingers of the reference diode. The units are now one diode finger wide (5 um,
about 50 uA each), with output ratios of 17:8 (mod_dac) and 19:6 (bias_dac). The DACs draw about 2.3 mA more from
vddh for it. Replaced in the revised stage by 12.5 uA units on a unit diode of their own geometry (see DAC reference
side).

DAC bit switch placement
------------------------
A bit switch in the source of its unit dropped 5.7 mV and cut the unit current by 7%. The switch is now in the drain,
where its drop does not reach the unit's gate-source voltage.

DAC output mirror size
----------------------
The first output mirrors were lv PMOS of l = 2 um and 6.8 and 9.5 mm of width, chosen for 1% output compliance. They
put several pF on the switch-pair tail and on the out cascode's source. In the channel the VCSEL current then settled
with a time constant of about 300 ps, single bits carried little modulation, and the modulation trim ran out at code
63. The mirrors are now l = 0.5 um, 850 um and 950 um. The static compliance error this leaves is absorbed by the
trim.

Front-end bandwidth
-------------------
The first receiver and limiting amplifier gave 823 mVppd but a chain bandwidth of 3.2 GHz. A search over sizes found
that, with three lv NMOS CML stages at about 16 mA, gain trades one for one against bandwidth (a gain of 7 at
2.8 GHz, a gain of 5 at 4 GHz, a gain below 2 at 7 to 9 GHz), because the pairs must run at 15 to 27 uA/um to keep
their tails saturated at ss, 1.14 V and -20 C, where fT is only 27 to 35 GHz. In the whole channel the swing at the
pre-driver mattered more than bandwidth. The stages were resized for swing (receiver 70 um, 4 mA, 150 ohm; first
stage 80 um, 4.6 mA, 130 ohm; second stage 120 um, 7.6 mA, 58 ohm), which raised the eye height by 9% at tt.

Resting level without iref
--------------------------
An rppd bleeder on each shared load node, large enough to hold it 20 mV below vdd with no tail current, would have
drawn about 6.5 mA. The bleeders are on the outputs instead (about 3 kohm each, 1.1 mA in all), so every output
rests at least 20 mV below vdd with iref absent.

Cascode gate bounce
-------------------
With vcp held only by its 100 uA replica, the out cascode's gate and source capacitance moved vcp by 0.35 V on every
edge and the modulation fell to 2.6 mA. vcp and vcn are now decoupled by 5 pF cap_cmim each.

Keep-alive diode in triode
--------------------------
The first keep-alive diode (hv PMOS 5/1 um) needed 1.8 V of Vsg, which left its mirrors in triode. It is now
20/0.5 um.

Feed-forward value
------------------
The response of the cross-coupled feed-forward is not monotonic in its capacitance. 250 fF was worse than none,
because the capacitor current leads the cascode current by about 135 degrees at 5 GHz and cancels part of it. 500 fF
left single bits short. Large values take over the fast path, and too large a value over-emphasises edges (1.35 pF
gave 41 ps of jitter against 21.9 ps at 1.0 pF in the first sweep).

Out cascode at the edge of saturation
-------------------------------------
At ss, 85 C and vddh = 3.15 V, the 500 um out cascode lost saturation as Vf at 8 mA rose to 2.3 V, and the modulation
fell by 11% over the sweep. The cascode was made 1000 um (its source moved 19 mV over the sweep against 49 mV), with the
replica widened to the same current density. Replaced in the revised stage, where the out cascode carries only the
modulation and the keep-alive and the bias has a cascode of its own.

Supply-order bench ramps
------------------------
With 20 ns supply ramps, the bit switches of the mod_dac coupled enough charge into a code pin through its 1 kohm
source resistance to lift it 34 mV above vdd. Board supplies ramp in microseconds, so the bench now uses 1 us ramps.
Its time step was also 20 ps over the whole 9.5 us run, which took 12 minutes; a 0.2 ns step with the data source's
own breakpoints takes about a minute.

Code pins at the limit
----------------------
With the code pins wired straight to the bit-switch gates, a pin at vdd (1.26 V at ff) rode on about 0.7 mV of
data-rate ripple coupled from the summing node and nbias through its 1 kohm source, and the largest lv stress read
1.2615 V against 1.26 V. Each code pin now reaches its switch gate through a 2 kohm over 38 kohm rppd divider, which
holds the gate 60 mV under the pin and also reads a floating pin as 0.

Slow dummy branch
-----------------
The first dummy load (440 ohm, chosen so the dummy cascode saw the same drain voltage as out) swung 1.4 V with a time
constant of about 0.66 ns. Through the 1 pF feed-forward capacitor it moved the out-side switch gate by about 100 mV
with pattern history, and the flat levels of long runs spread by 0.4 mA. The dummy load is now 40 ohm, so both gates
swing alike.

Pre-driver time constant
------------------------
With 50 ohm loads at 16 mA and the switch and feed-forward load on each gate, a single bit took a gate only about half
way. The loads are 40 ohm at 20 mA, which keeps the 0.8 V swing and shortens the gate time constant. It costs 12 mW,
and the channel at tt is at 129.8 mW against 130 mW.

Sensitivity to the feed-forward value
-------------------------------------
After the changes above, the feed-forward optimum at tt is narrow: 0.75 pF gives 25.5 ps of jitter, 1.0 pF 14.6 ps
and 1.25 pF 35.1 ps. The feed-forward charge follows the pre-driver swing and not the DAC current, so the trim moves
the modulation code to make up for it, and at ss and ff the same capacitor no longer fits. This is the cause of the
open eye and jitter rows at ss and ff.

Neutralisation in the front end
-------------------------------
Cross-coupled neutralising capacitors equal to Cgd (36 to 61 fF) raised the limiting amplifier's small-signal
bandwidth from 2.7 to 3.1 GHz, but lowered the channel's eye height at tt in every placement tried (3.04 to 3.06 mA
against 3.10 mA). The stages are limiting with gains near 2, so their Miller factor is small, and for most of an edge
the capacitor only adds load. The front end carries no neutralisation.

Revised output stage
====================

Switch drop
-----------
The first revised netlist had 60 um switches. At code 40 they dropped about 0.2 V at tt (tail 3.10 V, switch drain
2.89 V), the DAC mirror kept 0.2 V and the DAC gave 3.8 mA where it gives 4.2 mA with room. The switches are 160 um and
drop about 0.1 V, and the cascode gate replica runs at the on cascode's density (22 uA/um) under 4.5 kohm, so the
switch drains sit about 0.41 V under vddh when on.

DAC reference side
------------------
The DACs' reference sides cost about 10 mW in the first cut. The units now run at 12.5 uA from a four-finger unit
diode of their own geometry (5u/0.5u fingers), fed 50 uA by a copy of nbias through an lv PMOS mirror on vdd, and the
output mirrors are 4:32, so the LSB stays 100 uA with a quarter of the reference current. The first copy mirror
(4u/1u) was in triode at ss (its drain at 0.20 V), so the DAC gave 3.5 mA at code 40 at ss; at 16u/1u it gives
4.04 mA.

DAC step above nominal
----------------------
At code 40 the mod DAC gives 4.55 mA at tt and 5.22 mA at ff (extracted, ``signoff/mod_dac.toml``), a step of 106 and
120 uA a code. The units' drains sit at the cascode source, 0.45 V at tt and 0.55 V at ff, while the unit diode's drain
sits at its gate, 0.33 V, and the nbias copy's drain sits 0.13 to 0.25 V above its diode's. Three changes were tried
in the DAC's own bench (schematic, DC): units and diode at L = 1 um gave 106 and 121 uA a code (tt, ff); a copy mirror
of 8u/1u on top of that gave 102 and 116 uA; a 60 um cascode that lowers the units' drains to the diode's level gave
88 uA at tt but 69 uA at ss, a wider spread than before. None is carried; the trim takes up the process spread, and the
DAC rows at ff stand on the pending list.

Keep-alive
----------
An rppd keep-alive gives up current whenever its branch conducts (the probe lost 1 mA that way). The keep-alive is an
lv PMOS current source, 170u/0.5u from a 10u/0.5u diode on ib_keep, with its bulk at vddh and its drain on the
cascode source, about 0.4 to 0.75 V under vddh. It gives 1.7 mA and moves by 0.1 mA between the two states. A longer
source (240u/1u) gave the same step per code, and a smaller one (1.2 mA) slowed the cascode. The cascode sources also
get 50 kohm pull-ups to vddh, so that the lv keep-alive and switch never see vddh across them with every bias absent.

Pre-driver swing over temperature
---------------------------------
The pre-driver swing fell from 0.72 to 0.62 V between -20 and 85 C at tt, in the output driver's block bench with an
ideal 0.8 Vppd input. At 85 C the off side of the 240 um pair still carries 2 mA, because the on side needs 0.89 V of
gate-source voltage for 20 mA and 0.4 V of input leaves 0.49 V on the off side. A 480 um pair gave the same 14% spread.
With 1.2 Vppd at the input the spread is 3.9% (240 um) and 3.6% (480 um). The limiting amplifier's swing sets it, and
the channel row ``swing_temperature`` stands on the pending list until the front end gives that swing.

Eye-centre amplitude over temperature
-------------------------------------
At a fixed code at tt (schematic) the eye-centre amplitude of the PRBS7 over the settled amplitude of long runs is
1.08 at -20 C and 0.85 at 85 C, while the settled amplitude moves under 1%. Holding one part at 27 C while the rest ran
at 85 C (the instance temperature parameter) moved the ratio by at most 0.03 for each of the front end, the steering
devices and the VCSEL junction, so no single block carries it. A feed-forward of 0.6 pF, a keep-alive of 2.5 mA and
the cascode wells on vddh each left the spread of the ratio between 0.18 and 0.23. This is the main cause of the
missed ``mod_trimmed`` row: after a trim at 27 C the modulation reads 4.23 to 4.36 mA at -20 C and 3.42 to 3.60 mA at
85 C (schematic, tt, ``signoff sim ... trim --corner tt --schematic``).

Compliance at the top of the forward-voltage range
--------------------------------------------------
In the same trim run, at 85 C and vddh = 3.15 V the modulation falls from 3.43 mA at Vf = 1.85 V to 2.93 mA at 2.3 V:
the 250 um steering cascode leaves saturation with its source about 0.41 V under vddh. Raising the source takes
room from the switch and the DAC mirror, whose step per code already falls short (``step_per_code``).

Feed-forward value on the extracted layout
------------------------------------------
On the schematic 0.8 pF balanced the edge share at tt (0.2%) but gave +26% at ss and -24% at ff, with trims at codes
25 and 51, because the capacitor's charge follows the rppd and MIM corners (together about 20%) while the trim moves
only the DAC. The extracted layout adds 50 to 100 fF on out, the gates and the cascode sources, and 0.8 pF then gave
+22% at tt with a trim at code 28. On the extracted netlists 0.5, 0.6 and 0.7 pF gave eye heights of 2.91, 3.40 and
3.41 mA at tt, 2.59, 2.58 and 2.54 mA at ss and 2.80, 3.01 and 3.26 mA at ff, with codes 42, 38, 32 (tt), 37, 30, 26
(ss) and 46, 44, 41 (ff). 0.6 pF is used.

Gate edges
----------
The switch gates take 110 to 136 ps from 10 to 90% and a single bit reaches 74 to 83% of the swing (block bench, ss
and tt, 0.8 pF), against 90% wanted. Without the feed-forward capacitors the edges take 65 to 70 ps and a single bit
reaches 90 to 95%, so the capacitors carry half the gate's charge. The charge per edge over the pre-driver's 20 mA
bounds the edge, and more current does not fit the power limit.

Wider switches
--------------
240 um switches with the cascode source 40 mV lower cut the off-switch current at ff and 85 C from 1.25% to 0.31% of
the tail, but the main path's delay grew from 42 to 56 ps at ss and the eye at tt fell to 2.13 mA. The switches stay
160 um, and the off-switch current at ff and 85 C stays over the 0.5% aimed at.

Extracted netlists in the channel
---------------------------------
Magic writes one device a finger, 1339 devices for the two drawn blocks against about 100 in the schematic, and a
trim-pattern run took about 2 minutes against 6 s. ``matchtrim.extraction`` merges parallel fingers on the same nets
into one device with summed widths, areas and perimeters and keeps every capacitor, so a run takes about 8 s. The
merged netlist is what the channel configuration simulates, and signoff checks it against the schematic.

Layout
------
LVS of the DAC needs each bit's unit taps joined, because netgen merges parallel devices but not series stacks, so
every bit has a tap track. Computed coordinates (a finger split in thirds, centred via arrays) fell off the 5 nm grid,
so every box is snapped. A via column centred in a 0.26 um Metal1 strip broke V1.c1, so the via count keeps 0.05 um at
both ends. In the output driver, dummies with source and drain shorted but their gate on a signal net were kept by
LVS, so every dummy gate sits on its own diffusion net. The kit's ntap1 draws nBuLay, which needs 3.2 um to another
net's nBuLay, so M18 stands 4 um from M12. Two ntap1 strips 1.3 um apart left an nBuLay notch (NBL.b) and are one
strip. A wider switch array broke LU.a with taps only at its ends, so an itail tie strip runs under the switches.
