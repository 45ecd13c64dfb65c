============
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
With the units' cascode gate on vdd the mod DAC gave 4.55 mA at code 40 at tt and 5.22 mA at ff (extracted,
``signoff/mod_dac.toml``), a step of 106 and 120 uA a code, and its step rose 7% from -20 to 85 C at tt. The units'
drains sat at the cascode source, 0.45 V at tt and 0.55 V at ff, while the unit diode's drain sits at its gate, 0.33 V,
and the nbias copy's drain sat 0.13 to 0.25 V above its diode's. Units and diode at L = 1 um gave 106 and 121 uA a
code (tt, ff, schematic, DC), a smaller copy mirror on top of that 102 and 116 uA, and a 60 um cascode that lowers the
units' drains 88 uA at tt but 69 uA at ss. The fix carried is a replica: an hv NMOS diode (M11, at the cascode's
code-40 density) on top of the unit diode makes the cascode's gate ncas, one hv gate-source voltage above nunit, so the
units' drains sit within about 30 mV of the diode's. The copy of nbias gets an hv cascode (M12) so that its drain sits
near its diode's, and the copy mirror moves to hv PMOS on vddh to give ncas room. In the DAC's DC bench the step is
then 97 uA at tt (96 to 99 uA from -20 to 85 C), 91 uA at ss and 104 uA at ff, against 109, 96 and 126 uA before.
The extracted DAC in its own configuration gives 94.9, 89.7 and 101.1 uA a code between codes 39 and 41 (tt, ss,
ff), so the ss figure missed the 90 uA bound by 0.3 uA. It is met since the copies' cascode gate moved to vcasn
(Corner closure).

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
the cascode wells on vddh each left the spread of the ratio between 0.18 and 0.23 (the block bench later showed the
pre-driver carrying about two thirds of it, see Corner closure). This is the main cause of the
missed ``mod_trimmed`` row: after a trim at 27 C the modulation reads 4.23 to 4.36 mA at -20 C and 3.42 to 3.60 mA at
85 C (schematic, tt, ``signoff sim ... trim --corner tt --schematic``).

Compliance at the top of the forward-voltage range
--------------------------------------------------
In the same trim run, at 85 C and vddh = 3.15 V the modulation falls from 3.43 mA at Vf = 1.85 V to 2.93 mA at 2.3 V:
the 250 um steering cascode leaves saturation with its source about 0.41 V under vddh. Raising the source takes
room from the switch and the DAC mirror, whose step per code already falls short (``step_per_code``). Replaced by the
wider cascodes under Corner closure.

Feed-forward value on the extracted layout
------------------------------------------
On the schematic 0.8 pF balanced the edge share at tt (0.2%) but gave +26% at ss and -24% at ff, with trims at codes
25 and 51, because the capacitor's charge follows the rppd and MIM corners (together about 20%) while the trim moves
only the DAC. The extracted layout adds 50 to 100 fF on out, the gates and the cascode sources, and 0.8 pF then gave
+22% at tt with a trim at code 28. On the extracted netlists 0.5, 0.6 and 0.7 pF gave eye heights of 2.91, 3.40 and
3.41 mA at tt, 2.59, 2.58 and 2.54 mA at ss and 2.80, 3.01 and 3.26 mA at ff, with codes 42, 38, 32 (tt), 37, 30, 26
(ss) and 46, 44, 41 (ff). 0.6 pF is used. The sweep was redone on the design of the corner closure (README
table, tt): 0.5, 0.6 and 0.7 pF gave 2.72, 3.20 and 3.17 mA with codes 46, 41 and 34, and 0.6 pF is kept.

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

Front end against its real load
-------------------------------
The limiting amplifier's bench had loaded it with 170 fF a side. Loaded with the output driver's 240 um pre-driver
pair instead (460 fF a side at 0.4 V, most of it at the top of the rising edge), the first cut steered only 72% (ff,
85 C) to 90% (ss, -20 C) of the pre-driver's tail at the eye centre, its edges took 93 to 113 ps, and both amplifier
tails were out of saturation at ss (-66 and -23 mV of Vds over Vdsat at -20 C, -85 and -44 mV at 85 C). The tails now
run at 1.7 uA/um from a diode fed through a PMOS turnaround from nbias, so their Vdsat is 0.10 to 0.14 V at ss, and the
common-mode drops are smaller: the tails keep 55 to 96 mV at ss and the front end takes 17.5 mW at tt against 20.2 mW.
The receiver's common-mode divider sits at 0.91 vdd, and the stages are resized (receiver 115 um at 3.2 mA on 150 ohm,
first stage 60 um at 2.5 mA on 145 ohm, second stage 85 um at 6.7 mA on 68 ohm).

Full switching of the pre-driver pair is a low-level limit rather than a swing limit. A DC sweep of the driver cell
with the high level 40 mV under vdd needs the low level under 0.40 V (ss, -20 C) to 0.69 V (ff, 85 C) for 99% of the
tail, because at ff and 85 C the on device is in triode with its drain at 0.34 V. Three attempts at full switching
were made: the resized chain at 18 mW steered 75.6% at ff and 85 C; a capacitively degenerated second stage gained
nothing and cost its tail 40 mV; a search with no power bound reached 88% at 28 mW. A 150 ohm second stage reached 98
to 99.9% at ss only by letting its high level fall 0.3 to 0.6 V, which collapsed the pre-driver's tail, so the bench
now prints the high level and the pre-driver current. Edges under 50 ps at ss would take 14 to 20 mA in the last stage
alone (three attempts: 112 to 125 ps plain, 71 to 94 ps degenerated at 26 mW, 97 to 131 ps at 30 to 40 mW). The front
end's own jitter is 9.0 ps at tt at 18 mW, against 4 ps aimed at (3.4 to 4.1 ps at 26 to 28 mW). Raising the
pre-driver cascode gate to lift the on drain to 0.5 V gave the pair's tail 20 mV more but put the off drain at 1.17 V
at ss, too near the 1.26 V limit, and was not kept.

Corner closure
==============

Unless an entry says otherwise, the figures below were run with ``signoff sim`` on one bench at one corner, on copies
of the merged extraction and of the schematic netlists with the devices under study resized in the copies. The
figures of the built design are the README's.

Reference sinks and DAC copies
------------------------------
Every copy of nbias had its lv drain under an hv cascode whose gate sat on vdd, so the drain sat one hv gate-source
voltage under vdd, 0.33 to 0.38 V at ss against the diode's 0.47 to 0.50 V. At code 31 and ss the bias DAC's copy of
nbias gave 46.0 uA at -20 C and 47.9 uA at 85 C against 50 uA, and the keep-alive's sink 89.7 and 93.2 uA against 100.
The bias DAC's output rose 6.7% from -20 to 85 C at ss and spread from 2.82 to 3.35 mA over ss, tt and ff (DC bench of
the bias DAC with the reference, code 31, output 0.27 V under vddh). The reference now makes the cascode gate vcasn
from one lv and one hv diode in series, at the densities of the nbias diode and of the sink cascodes, fed 50 uA
through an hv PMOS mirror from a copy whose own cascode gate stays on vdd, so vcasn has no zero-current state. The
three sinks and both DACs' copies take their cascode gate from vcasn (the DACs' vcasn pin replaces their vdd pin, which
fed only that gate). The copies' drains now sit within about 20 mV of the diode's, the sinks give 98.8 to 101.6 uA,
the bias DAC's output moves 2.8% from -20 to 85 C at ss (the rest is the output mirror), and it spreads 3.02 to 3.28 mA
over the corners. The modulation DAC's extracted step between codes 39 and 41 is 99.2, 97.9 and 100.6 uA (tt, ss, ff,
``signoff/mod_dac.toml``) against 94.9, 89.7 and 101.1 before.

VCSEL junction over temperature
-------------------------------
The bench's junction diode had ngspice's default gap of 1.11 eV. With N = 2 and 1.45 V at 8 mA that made the junction
voltage rise 0.9 mV/K, so the flatness sweep defined at 27 C reached 2.35 V at 85 C and only 2.26 V at -20 C. A VCSEL's
forward voltage falls with temperature. The model now has the GaAs gap of 1.42 eV, and the forward voltage at 8 mA
moves from 1.857 V at -20 C to 1.840 V at 85 C, so every temperature sweeps 1.6 to 2.3 V to within 10 mV.

Compliance at the top of the forward-voltage range
--------------------------------------------------
At ss, 85 C, vddh = 3.15 V and Vf = 2.3 V the 250 um out cascode carried 4.7 mA with 0.46 V across it against a
saturation voltage (PSP's vdss) of 0.54 V, the 100 um bias cascode had 0.64 V against 0.65 V, and the DAC mirror kept
0.16 V above its own. The hv PMOS needs about 0.8 V of overdrive at this density and temperature, so wider cascodes
and a source raised into the DAC mirror's margin were tried. Attempts, flatness at ss for -20, 27 and 85 C:

- new reference and VCSEL model alone: 12.2, 12.5 and 13.6%;
- cascode source 45 mV higher (R7 31.1 um): 10.6, 11.1 and 12.4%;
- 400 um cascodes, 200 um bias cascode, source 70 mV higher: 5.6, 6.5 and 7.7%;
- 500 um and 250 um, source 90 mV higher, 0.7 pF feed-forward: 4.0, 4.4 and 5.1%;
- 550 um, or 500 um with the source 15 mV higher still: 5.02 and 5.05% at 85 C;
- 600 um and 250 um, source 90 mV higher (R7 23.5 um), 0.7 pF: 3.5, 3.8 and 4.5%.

The 600 um design was drawn (20 um cascode fingers, 1 um DAC output mirrors) and run on its extraction. Its flatness
met the row (3.0, 3.4 and 3.8%, ``signoff run`` with the 10 ohm shared load described below), but at ff the trim ran
out of code with either shared load: 3.95 mA at code 63 at 27 C with 22.5 ohm. The raised
source leaves the DAC mirror only 0.13 to 0.17 V at ff, where vddh is highest and the hv PMOS needs least, and the
eye-centre amplitude there is 13 to 26% under the settled one. A source referred to ground rather than to vddh would
suit both ends, but the kit offers no ground-referred voltage other than I times an rppd, which spreads 10%. The
design keeps the 250 um cascodes with the source 45 mV higher than before (R7 31.1 um, 4.0 kohm), which holds the
trim inside the code range, and ``flatness`` stays on the pending list with its figures in the README. Both DACs
keep the 1 um output mirrors (100 um fingers, the same W/L) for their output resistance at low drain voltage.

Off-switch current at ff
------------------------
In the 600 um design the switch tail sat about 0.22 V under vddh at ff, 0.18 V above the off gate, and the off switch
carried 55 uA at -20 C and 0.49 mA at 85 C of a 4 mA tail (block bench, extracted). A 10 ohm shared pre-driver load
lifted the off gates 0.25 V and cut this to 29 uA (15 ohm gave 97 uA, 7.5 ohm 18 uA), but in the channel it took the
same 0.25 V from the on switches' drive: the eye at tt fell to 2.45 mA with 25 ps of jitter and the codes went to 29,
17 and 61. The shared load stays 22.5 ohm. In the built design (250 um cascodes, R7 4.0 kohm) the off switch carries
11 uA at ff and -20 C and 0.24 mA (6%) at ff and 85 C, and the keep-alive loses 0.08 mA between the two states,
because its drain moves with the cascode's gate-source voltage.

Eye-centre amplitude over temperature, by block
-----------------------------------------------
The output driver's block bench with ideal 35 ps input edges carries most of the temperature effect. At ss a single
zero took the junction current to 151% of the step at -20 C and 121% at 85 C, a single one to 114% and 104%. Heating
only the pre-driver (its devices and loads at 85 C, the rest at -20 C, through the instance temperature) gave 131% and
107%, the switches and keep-alives 147% and 117%, and the cascodes and their replica 148% and 111%, so the pre-driver
carries about two thirds. Its swing falls from 0.80 to 0.72 V because the off side of the pair carries 0.38 mA at
-20 C and 1.24 mA at 85 C with the same input. The cascode source is the other slow node: with the switch off it has
0.45 pF behind 136 ohm at 85 C and 118 ohm at -20 C (1/gm of the cascode at the keep-alive's 1.7 mA), 62 and 52 ps.
Attempts at the spread of the eye-centre amplitude over the settled one (ratio at -20 C and at 85 C, fixed codes):

- limiting amplifier's last stage at 8.0 and 9.0 mA (swing +20% and +35%): tt 1.05 and 0.90, 1.08 and 0.91; ss 1.26
  and 1.02, 1.22 and 1.01, against 1.02 and 0.87, 1.26 and 1.03 before, with the jitter at ss up to 39 to 46 ps;
- feed-forward 0.43 and 0.3 pF: ss 1.19 and 0.96, 1.00 and 0.82, with the eye at ss and 85 C down to 1.9 and 1.2 mA;
- 150 um cascodes at the replica's density: ss 1.41 and 1.11, tt 1.08 and 0.89.

None changes the spread by more than a fifth, because every part of the main path slows with temperature while the
feed-forward does not. The ``mod_trimmed`` row stays on the pending list.

Code range across corners
-------------------------
With the DACs now accurate at every corner, the trimmed modulation code is set by the feed-forward's share of the
eye, whose charge follows the rppd and MIM corners (about +21% at ss and -19% at ff). With 250 um cascodes, 0.6 pF and
the old cascode source the codes were 41, 25 and 50 (tt, ss, ff), and 0.5 pF gave 45, a failed trim at ss and 53 with
an eye of 2.67 mA at tt. The source 45 mV higher brought ss to 28 on the resized copies, and the drawn design gives
41, 27 and 52 in the full run, so the codes span 25 against a range of 24. The wider cascodes slow the main path
most at ff, where the feed-forward is smallest: 400 um with 0.6 pF gave 44, 32 and 59, 500 um with 0.7 pF 42, 28
and 58, 600 um with 0.7 pF 43, 29 and 59, and 600 um with 0.76 pF 38, 26 and 56, all on resized copies of the
extraction. No combination tried keeps all three codes between 28 and 52, so ``mod_code_range`` stands on the pending
list.

Corner crossings
================

The mod_dac and bias_dac rows below were run before the DAC unit reference got its replica cascode (see DAC step
above nominal), and the DACs' own configurations judge the present circuit at tt, ss and ff. The input_receiver and
limiting_amp rows were rerun after the front end was redesigned, on the working tree after commit a0851e7 (at which every other row was run) with front-end schematics and benches identical to commit 78484ad, and these benches print their own tail margins and 10 to 90% edges.

Each block's shortest bench (``benches/blocks/*.spice``) was run once by hand in ngspice 45, outside CI, on the schematic netlists from ``make netlists`` at commit a0851e7. Every run used one thread and no mismatch, with the corner set by the deck's ``.lib`` lines, its ``.param vdd vddh`` line and an added ``.temp``. The supply-order deck ``benches/supply_order.spice`` was run at ff through ``signoff sim ... --schematic`` and then by hand with vdd held at 0 V, each followed by its post script ``python3 -m matchtrim.bench supply_order``. All 42 block runs and the three supply-order runs converged and printed every figure. The only warnings were the resistor model's vmax notes during the operating-point search of limiting_amp and output_driver at A, ss and ff, and none during the transients.

.. list-table:: Points run
   :header-rows: 1

   * - Point
     - MOS
     - Resistors and capacitors
     - Temperature
     - vdd
     - vddh
   * - A
     - ss
     - wcs
     - -20 C
     - 1.14 V
     - 3.15 V
   * - B
     - ff
     - bcs
     - 85 C
     - 1.14 V
     - 3.15 V
   * - C
     - ff
     - wcs
     - 27 C
     - 1.2 V
     - 3.3 V
   * - D
     - ss
     - bcs
     - 27 C
     - 1.2 V
     - 3.3 V
   * - tt
     - tt
     - typ
     - 27 C
     - 1.2 V
     - 3.3 V
   * - ss
     - ss
     - wcs
     - 85 C
     - 1.14 V
     - 3.15 V
   * - ff
     - ff
     - bcs
     - -20 C
     - 1.26 V
     - 3.45 V

The limits applied are the architecture's. The receiver and amplifier together have a 4 ps share of the jitter, and the amplifier must give 800 mVppd with edges under 50 ps at ss. The output driver's single bits must reach 90% of the gate swing, the off switch must carry under 0.5% of the tail and the step must lie between 3.8 and 4.1 mA. A DAC's LSB must lie between 90 and 110 uA with 4.0 mA at code 40. The reference has no stated tolerance, so its sinks are held here to 100 uA within 10%. The amplifier's rise and fall figures are the bench's 20 to 80% times, the worst of 30 edges, so a 10 to 90% time is longer. The bench prints no tail saturation, so a second run of the limiting_amp deck at each point recorded the smallest Vds minus Vdsat (PSP's ``vdss``) of the three tail devices after 1 ns. These margins are listed as tails, receiver then the amplifier's two stages.

Several misses also occur at tt, so they are not effects of the crossings. The receiver's bandwidth is 6.0 to 7.6 GHz against its 15 GHz target at every point. Loaded with the output driver, the amplifier steers only 76.3 to 86.0% of the pre-driver's tail at the eye centre (83.2% at tt), its 10 to 90% edges take 111 to 126 ps (118 ps at tt), and the front end's jitter is 6.7 to 11.6 ps (9.0 ps at tt) against its 4 ps share. The front end's lv stress of 1.08 to 1.19 V, set by the receiver's input gates, passes the 1.26 V limit but exceeds the 1.1 V aim at tt, ff, C and D. With iref absent the front end's outputs rest 28.8 to 33.0 mV below vdd, which is under the 30 mV drop the architecture gives at A, B and ss. The output driver's single-one reach misses 90% at every point.

.. list-table:: Block benches at the crossings
   :header-rows: 1
   :widths: 12 6 40 8 34

   * - Block
     - Point
     - Key figures
     - Verdict
     - What fails and likely cause
   * - input_receiver
     - tt
     - out 438 mVpp, headroom 201 mV, lv 1.137 V, ddj 1.06 ps, gain 2.27, 6.7 GHz, tail 296 mV, 4.32 mW
     - pass
     - lv stress 1.137 V, above the 1.1 V aim, from the input gates at 0.91 vdd
   * - input_receiver
     - ss
     - out 450 mVpp, headroom 208 mV, lv 1.085 V, ddj 1.18 ps, gain 2.26, 6.5 GHz, tail 198 mV, 3.88 mW
     - pass
     -
   * - input_receiver
     - ff
     - out 428 mVpp, headroom 194 mV, lv 1.188 V, ddj 1.01 ps, gain 2.28, 6.9 GHz, tail 391 mV, 4.83 mW
     - pass
     - lv stress 1.188 V, above the 1.1 V aim
   * - input_receiver
     - A
     - out 512 mVpp, headroom 182 mV, lv 1.084 V, ddj 1.32 ps, gain 2.59, 6.0 GHz, tail 211 mV, 3.77 mW
     - pass
     -
   * - input_receiver
     - B
     - out 366 mVpp, headroom 202 mV, lv 1.080 V, ddj 0.73 ps, gain 1.95, 7.6 GHz, tail 287 mV, 4.24 mW
     - pass
     - lowest gain and swing, from low load resistance at 85 C
   * - input_receiver
     - C
     - out 482 mVpp, headroom 226 mV, lv 1.139 V, ddj 1.56 ps, gain 2.45, 6.1 GHz, tail 338 mV, 4.43 mW
     - pass
     - lv stress 1.139 V, above the 1.1 V aim
   * - input_receiver
     - D
     - out 399 mVpp, headroom 177 mV, lv 1.134 V, ddj 0.67 ps, gain 2.14, 7.5 GHz, tail 256 mV, 4.23 mW
     - pass
     - lv stress 1.134 V, above the 1.1 V aim
   * - limiting_amp
     - tt
     - out 869 mVppd, eye 458 mV, low level 0.661 V, headroom 102 mV, 10 to 90% rise 117.7 ps, fall 117.4 ps, ddj 9.05 ps, split 83.2%, pre-driver 21.2 mA, tails 292, 149, 137 mV, pre-driver tail 5.9 mV, 17.5 mW, lv 1.137 V
     - fail
     - Split 83.2% against 99%, and jitter 9.0 ps against the 4 ps share. The 0.661 V low level is too high for the pre-driver pair to steer its whole tail, and the 68 ohm second stage gives 118 ps edges into the pair's gates, so successive bits interfere. The lv stress of 1.137 V is above the 1.1 V aim.
   * - limiting_amp
     - ss
     - out 797 mVppd, eye 383 mV, low level 0.636 V, headroom 102 mV, 10 to 90% rise 125.5 ps, fall 125.3 ps, ddj 11.06 ps, split 78.9%, pre-driver 19.0 mA, tails 192, 55, 60 mV, pre-driver tail -72 mV, 14.9 mW, lv 1.085 V
     - fail
     - Edges of 125.5 ps exceed 50 ps, the split is 78.9%, jitter 11.1 ps and the swing 797 mVppd, just under 800. The pre-driver's tail is 72 mV short of saturation, because the 1.04 V high level at 1.14 V leaves the pair's common source at 0.15 V. The first stage's tail keeps 55 mV, just over the 50 mV required.
   * - limiting_amp
     - ff
     - out 939 mVppd, eye 539 mV, low level 0.683 V, headroom 105 mV, 10 to 90% rise 111.7 ps, fall 111.6 ps, ddj 7.77 ps, split 85.2%, pre-driver 21.8 mA, tails 391, 245, 210 mV, pre-driver tail 80 mV, 20.7 mW, lv 1.188 V
     - fail
     - Split 85.2% and jitter 7.8 ps. The lv stress of 1.188 V is above the 1.1 V aim.
   * - limiting_amp
     - A
     - out 847 mVppd, eye 429 mV, low level 0.635 V, headroom 76 mV, 10 to 90% rise 118.5 ps, fall 118.5 ps, ddj 10.32 ps, split 85.5%, pre-driver 20.1 mA, tails 202, 71, 96 mV, pre-driver tail -42 mV, 14.1 mW, lv 1.085 V
     - fail
     - Edges of 118.5 ps exceed 50 ps, the split is 85.5% and jitter 10.3 ps. The pre-driver's tail is 42 mV short of saturation at 1.14 V, while the amplifier's own tails keep 71 and 96 mV.
   * - limiting_amp
     - B
     - out 695 mVppd, eye 394 mV, low level 0.652 V, headroom 139 mV, 10 to 90% rise 114.4 ps, fall 114.2 ps, ddj 7.41 ps, split 76.3%, pre-driver 20.8 mA, tails 286, 151, 112 mV, pre-driver tail -11 mV, 17.8 mW, lv 1.080 V
     - fail
     - Split 76.3%, the lowest, because the on device of the pre-driver pair is in triode at ff and 85 C. The swing of 695 mVppd is under 800 because the bcs loads cut it. Jitter 7.4 ps, and the pre-driver's tail is 11 mV short of saturation at 1.14 V.
   * - limiting_amp
     - C
     - out 1102 mVppd, eye 541 mV, low level 0.548 V, headroom 98 mV, 10 to 90% rise 120.4 ps, fall 120.1 ps, ddj 11.56 ps, split 86.0%, pre-driver 21.1 mA, tails 335, 155, 137 mV, pre-driver tail 7.2 mV, 18.6 mW, lv 1.139 V
     - fail
     - Split 86.0% and jitter 11.6 ps, the worst, because the wcs load RC slows the fast pairs' large swing. The lv stress of 1.139 V is above the 1.1 V aim.
   * - limiting_amp
     - D
     - out 662 mVppd, eye 388 mV, low level 0.763 V, headroom 105 mV, 10 to 90% rise 111.1 ps, fall 110.8 ps, ddj 6.73 ps, split 80.1%, pre-driver 20.9 mA, tails 252, 147, 137 mV, pre-driver tail 3.1 mV, 16.5 mW, lv 1.134 V
     - fail
     - Swing 662 mVppd under 800 because the bcs loads meet the slow pairs' lower gain, and edges of 111.1 ps exceed 50 ps. The highest low level (0.763 V) gives a split of 80.1%. Jitter 6.7 ps, and lv stress 1.134 V is above the 1.1 V aim.
   * - output_driver
     - tt
     - swing 0.681 V, fall 104 ps, rise 97 ps, reach 81.4 and 86.4%, delay 34.0 ps, off switch 0.029%, step 3.900 mA
     - fail
     - Single-one and single-zero reach under 90%, because gate edges of about 100 ps take a whole bit
   * - output_driver
     - ss
     - swing 0.729 V, fall 116 ps, rise 107 ps, reach 77.4 and 84.7%, delay 40.3 ps, off switch 0.019%, step 3.883 mA
     - fail
     - Reach under 90%, with the gates 10% slower from the wcs load RC. The delay is back at the first cut's 40 ps.
   * - output_driver
     - ff
     - swing 0.572 V, fall 99 ps, rise 88 ps, reach 85.5 and 86.3%, delay 32.4 ps, off switch 0.106%, step 3.894 mA
     - fail
     - reach under 90%
   * - output_driver
     - A
     - swing 0.789 V, fall 111 ps, rise 102 ps, reach 78.6 and 88.9%, delay 38.4 ps, off switch 0.0001%, step 3.937 mA
     - fail
     - Reach under 90%. The swing is 11 mV under the 0.8 V ceiling and differs by 7.9% from ss at 85 C with the same process, passives and supplies, against the 3% swing_temperature limit.
   * - output_driver
     - B
     - swing 0.537 V, fall 99 ps, rise 91 ps, reach 84.3 and 85.9%, delay 32.6 ps, off switch 1.251%, step 3.747 mA
     - fail
     - The off switch carries 1.25% of the tail (limit 0.5%) and the step is 3.747 mA (limit 3.8), besides the reach. The smallest pre-driver swing (bcs loads at 85 C) leaves the off gate too close to the tail node for the hot, low-threshold lv PMOS. The locked ff corner is at -20 C and gives 0.106%, so it never shows this.
   * - output_driver
     - C
     - swing 0.680 V, fall 116 ps, rise 108 ps, reach 79.9 and 81.4%, delay 24.4 ps, off switch 0.378%, step 3.839 mA
     - fail
     - Reach under 90% (lowest single-zero reach), because the wcs load RC slows the gates. The off switch is within 0.12% of its limit.
   * - output_driver
     - D
     - swing 0.639 V, fall 91 ps, rise 91 ps, reach 83.4 and 90.7%, delay 41.7 ps, off switch 0.004%, step 3.921 mA
     - fail
     - Single-one reach 83.4%. The single zero passes here alone. The main path is the slowest of all points.
   * - mod_dac
     - tt
     - code 40 4.334 mA, LSB 105.5 uA, smallest step 98.4 uA, DNL 0.15 LSB, compliance 7.4%, lv 1.170 V
     - pass
     - code 40 8.4% high
   * - mod_dac
     - ss
     - code 40 3.826 mA, LSB 92.7 uA, smallest step 85.3 uA, DNL 0.17 LSB, compliance 7.0%, lv 1.115 V
     - marginal
     - smallest step 85.3 uA under 90
   * - mod_dac
     - ff
     - code 40 4.988 mA, LSB 121.9 uA, smallest step 114.7 uA, DNL 0.13 LSB, compliance 7.9%, lv 1.225 V
     - fail
     - LSB 121.9 uA and code 40 25% high. See the note on the DAC mirrors below.
   * - mod_dac
     - A
     - code 40 3.446 mA, LSB 84.3 uA, smallest step 79.7 uA, DNL 0.16 LSB, compliance 8.0%, lv 1.114 V
     - fail
     - LSB 84.3 uA and code 40 14% low, with the unit drains at 0.34 V
   * - mod_dac
     - B
     - code 40 4.783 mA, LSB 115.6 uA, smallest step 105.9 uA, DNL 0.15 LSB, compliance 7.1%, lv 1.109 V, 52 uA out with iref absent
     - fail
     - LSB 115.6 uA and code 40 20% high. With iref absent the output still carries 52 uA, from leakage at 85 C.
   * - mod_dac
     - C
     - code 40 4.854 mA, LSB 118.1 uA, smallest step 109.8 uA, DNL 0.14 LSB, compliance 7.4%, lv 1.173 V
     - fail
     - LSB 118.1 uA and code 40 21% high
   * - mod_dac
     - D
     - code 40 3.848 mA, LSB 93.8 uA, smallest step 87.7 uA, DNL 0.16 LSB, compliance 7.4%, lv 1.167 V
     - marginal
     - smallest step 87.7 uA under 90
   * - bias_dac
     - tt
     - code 27 3.097 mA, LSB 110.6 uA, smallest step 105.2 uA, DNL 0.12 LSB, compliance 5.4%, lv 1.170 V
     - marginal
     - LSB 110.6 uA, just over 110
   * - bias_dac
     - ss
     - code 27 2.736 mA, LSB 97.2 uA, smallest step 91.8 uA, DNL 0.14 LSB, compliance 4.9%, lv 1.115 V
     - pass
     -
   * - bias_dac
     - ff
     - code 27 3.567 mA, LSB 127.9 uA, smallest step 122.3 uA, DNL 0.10 LSB, compliance 5.9%, lv 1.225 V
     - fail
     - LSB 127.9 uA, from the mirrors as in the mod DAC
   * - bias_dac
     - A
     - code 27 2.467 mA, LSB 88.1 uA, smallest step 83.9 uA, DNL 0.13 LSB, compliance 6.1%, lv 1.114 V
     - fail
     - LSB 88.1 uA
   * - bias_dac
     - B
     - code 27 3.423 mA, LSB 121.8 uA, smallest step 115.3 uA, DNL 0.11 LSB, compliance 4.9%, lv 1.109 V, 52 uA out with iref absent
     - fail
     - LSB 121.8 uA
   * - bias_dac
     - C
     - code 27 3.470 mA, LSB 124.0 uA, smallest step 118.0 uA, DNL 0.11 LSB, compliance 5.4%, lv 1.173 V
     - fail
     - LSB 124.0 uA
   * - bias_dac
     - D
     - code 27 2.749 mA, LSB 98.1 uA, smallest step 93.2 uA, DNL 0.13 LSB, compliance 5.4%, lv 1.167 V
     - pass
     -
   * - reference
     - tt
     - sinks 96.4 uA at 0.7 V and 99.2 uA at vddh, mirror drain 0.373 V against nbias 0.440 V, lv 0.757 V
     - pass
     -
   * - reference
     - ss
     - sinks 91.1 and 93.8 uA, drain 0.288 V against 0.474 V, lv 0.684 V
     - pass
     - 8.9% low
   * - reference
     - ff
     - sinks 102.4 and 105.7 uA, drain 0.466 V against 0.406 V, lv 0.836 V
     - pass
     -
   * - reference
     - A
     - sinks 87.4 and 90.4 uA, drain 0.257 V against 0.500 V, lv 0.701 V
     - marginal
     - 12.6% low, because the hv cascode's gate at vdd (1.14 V) leaves the lv mirror 0.26 V of drain against its diode's 0.50 V
   * - reference
     - B
     - sinks 100.4 and 102.8 uA, drain 0.398 V against 0.378 V, lv 0.715 V, 0.40 uA with iref absent
     - pass
     -
   * - reference
     - C
     - sinks 101.2 and 104.0 uA, drain 0.429 V against 0.393 V, lv 0.776 V
     - pass
     -
   * - reference
     - D
     - sinks 91.6 and 94.6 uA, drain 0.317 V against 0.489 V, lv 0.745 V
     - pass
     - 8.4% low

The DAC's LSB is set by three mirrors, and each copies its diode at a different drain voltage. A probe of the mod DAC at code 40 showed the copy of nbias with 0.47 to 0.67 V of drain against the diode's 0.41 to 0.50 V, and the units with 0.34 to 0.54 V (the sum node under the hv cascode, whose gate is vdd) against their diode's 0.27 to 0.41 V. The output mirror runs at 0.25 V against its diode's 0.48 to 0.58 V, with 7 to 8% of compliance. The L = 0.5 um devices therefore carry currents that follow vdd, threshold and temperature, from -14% at A to +25% at ff at code 40. The bias DAC is the same circuit with its output 0.4 V below vddh, which raises its LSB by about 5%. Note that the architecture gives the bias DAC a 150 uA LSB and 4.05 mA at code 27, which the schematic no longer aims at (3.10 mA at tt).

.. list-table:: Supply order
   :header-rows: 1
   :widths: 30 14 36 20

   * - Run
     - lv_stress_v
     - Device and terminal pair
     - Verdict
   * - ff through signoff, reference
     - 1.2265 V
     - xdut.xamplifier.xm4, bulk to drain (la_n), at 9.505 us as iref returns with data running
     - pass, 34 mV of margin
   * - ff by hand, same deck (check of the method)
     - 1.2265 V
     - xdut.xamplifier.xm4, bulk to drain
     - identical
   * - ff, vdd source at 0 V, vddh ramps to 3.45 V, iref sourced
     - 1.1637 V
     - xdut.xmod.xm33, bulk to gate (gate3), at 6.50 us
     - pass
   * - as above with the code-pin drives also at 0 V
     - 0.406 V
     - xdut.xreference.xm3, drain to gate, at 8.50 us
     - pass

In the vdd-at-0 run only vdd's source was changed, so the code-pin drives still ramp to 1.26 V as in the deck. The worst pair is then the bit 3 switch of the mod DAC, whose gate follows the mod3 pin while both supplies are down. With the pins held at 0 V as well, no lv device sees more than 0.41 V.

Crossings after corner closure
------------------------------

The blocks that changed in the corner closure (reference, both DACs and the output driver) were run again by hand at the
same seven points: each block's deck in ``benches/blocks`` with the point's ``.lib`` lines, supplies and ``.temp``
edited in, in ngspice 45 on the schematic netlists of the built design from ``make netlists``, one thread, no mismatch. All 28 runs
converged. The front-end blocks did not change and were not run again. The output driver's single-bit reach and its
off-switch current at the hot fast points remain the misses described above.

.. list-table:: Changed blocks at the crossings
   :header-rows: 1
   :widths: 12 6 52 8 22

   * - Block
     - Point
     - Key figures
     - Verdict
     - What fails
   * - reference
     - tt
     - nbias 0.440 V, vcasn 1.267 V, sinks 98.8 to 101.6 uA, sink drain 0.425 V, lv 0.749 V
     - pass
     -
   * - reference
     - ss
     - nbias 0.474 V, vcasn 1.345 V, sinks 98.3 to 100.5 uA, sink drain 0.446 V, lv 0.678 V
     - pass
     -
   * - reference
     - ff
     - nbias 0.406 V, vcasn 1.180 V, sinks 99.3 to 102.8 uA, sink drain 0.402 V, lv 0.828 V
     - pass
     -
   * - reference
     - A
     - nbias 0.500 V, vcasn 1.407 V, sinks 98.0 to 100.5 uA, sink drain 0.469 V, lv 0.694 V
     - pass
     -
   * - reference
     - B
     - nbias 0.378 V, vcasn 1.109 V, sinks 99.3 to 101.8 uA, sink drain 0.374 V, lv 0.708 V
     - pass
     -
   * - reference
     - C
     - nbias 0.393 V, vcasn 1.149 V, sinks 99.3 to 102.2 uA, sink drain 0.389 V, lv 0.768 V
     - pass
     -
   * - reference
     - D
     - nbias 0.489 V, vcasn 1.386 V, sinks 98.3 to 100.9 uA, sink drain 0.463 V, lv 0.738 V
     - pass
     -
   * - mod_dac
     - tt
     - code 40 4.072 mA, LSB 99.3 uA, smallest step 93.2 uA, DNL 0.15 LSB, compliance 4.6%, lv 1.170 V
     - pass
     -
   * - mod_dac
     - ss
     - code 40 3.999 mA, LSB 97.2 uA, smallest step 90.0 uA, DNL 0.15 LSB, compliance 4.4%, lv 1.115 V
     - pass
     -
   * - mod_dac
     - ff
     - code 40 4.152 mA, LSB 101.5 uA, smallest step 95.9 uA, DNL 0.14 LSB, compliance 4.9%, lv 1.225 V
     - pass
     -
   * - mod_dac
     - A
     - code 40 3.915 mA, LSB 96.2 uA, smallest step 92.0 uA, DNL 0.09 LSB, compliance 4.9%, lv 1.114 V
     - pass
     -
   * - mod_dac
     - B
     - code 40 4.143 mA, LSB 100.4 uA, smallest step 92.6 uA, DNL 0.17 LSB, compliance 4.4%, lv 1.109 V
     - pass
     -
   * - mod_dac
     - C
     - code 40 4.143 mA, LSB 100.9 uA, smallest step 94.5 uA, DNL 0.16 LSB, compliance 4.6%, lv 1.173 V
     - pass
     -
   * - mod_dac
     - D
     - code 40 3.999 mA, LSB 97.7 uA, smallest step 92.0 uA, DNL 0.13 LSB, compliance 4.6%, lv 1.167 V
     - pass
     -
   * - bias_dac
     - tt
     - code 27 2.867 mA, LSB 102.4 uA, smallest step 97.3 uA, DNL 0.13 LSB, compliance 3.3%, lv 1.170 V
     - pass
     -
   * - bias_dac
     - ss
     - code 27 2.816 mA, LSB 100.5 uA, smallest step 95.4 uA, DNL 0.12 LSB, compliance 3.0%, lv 1.115 V
     - pass
     -
   * - bias_dac
     - ff
     - code 27 2.927 mA, LSB 104.6 uA, smallest step 99.6 uA, DNL 0.13 LSB, compliance 3.7%, lv 1.225 V
     - pass
     -
   * - bias_dac
     - A
     - code 27 2.746 mA, LSB 99.1 uA, smallest step 95.4 uA, DNL 0.07 LSB, compliance 3.7%, lv 1.114 V
     - pass
     -
   * - bias_dac
     - B
     - code 27 2.924 mA, LSB 103.7 uA, smallest step 97.8 uA, DNL 0.14 LSB, compliance 3.0%, lv 1.109 V
     - pass
     -
   * - bias_dac
     - C
     - code 27 2.920 mA, LSB 104.0 uA, smallest step 98.7 uA, DNL 0.14 LSB, compliance 3.3%, lv 1.173 V
     - pass
     -
   * - bias_dac
     - D
     - code 27 2.812 mA, LSB 100.7 uA, smallest step 96.1 uA, DNL 0.11 LSB, compliance 3.3%, lv 1.167 V
     - pass
     -
   * - output_driver
     - tt
     - swing 0.681 V, gate 104 and 97 ps, single-bit reach 81.2 and 86.3%, main path 29.9 ps, off switch 0.07%, step 3.872 mA
     - miss
     - single-bit reach under 90%
   * - output_driver
     - ss
     - swing 0.729 V, gate 115 and 107 ps, single-bit reach 77.0 and 85.0%, main path 35.3 ps, off switch 0.05%, step 3.862 mA
     - miss
     - single-bit reach under 90%
   * - output_driver
     - ff
     - swing 0.572 V, gate 98 and 89 ps, single-bit reach 85.4 and 86.1%, main path 28.5 ps, off switch 0.26%, step 3.859 mA
     - miss
     - single-bit reach under 90%
   * - output_driver
     - A
     - swing 0.788 V, gate 110 and 101 ps, single-bit reach 78.3 and 89.1%, main path 33.9 ps, off switch 0.00%, step 3.910 mA
     - miss
     - single-bit reach under 90%
   * - output_driver
     - B
     - swing 0.537 V, gate 99 and 93 ps, single-bit reach 84.1 and 85.7%, main path 28.4 ps, off switch 2.17%, step 3.652 mA
     - miss
     - single-bit reach under 90%, off switch over 0.5%, step under 3.8 mA
   * - output_driver
     - C
     - swing 0.680 V, gate 116 and 112 ps, single-bit reach 79.6 and 81.1%, main path 18.7 ps, off switch 1.02%, step 3.762 mA
     - miss
     - single-bit reach under 90%, off switch over 0.5%, step under 3.8 mA
   * - output_driver
     - D
     - swing 0.639 V, gate 91 and 91 ps, single-bit reach 83.3 and 90.8%, main path 38.5 ps, off switch 0.01%, step 3.895 mA
     - miss
     - single-bit reach under 90%

Behavioural model
=================

The model's structure and its fits were worked out with the model bench's own code on the netlists of the sign-off
run of commit 8315c55 (extracted output driver and modulation DAC), one corner at a time. The figures of the model
as built are the README's and the datasheet's.

Front-end structure
-------------------
The first model put the front end's limiter ahead of two equal poles and the pre-driver's limiter ahead of one. Each
block's fit to its own input and output in the step run was within 5% rms, but on PRBS7 at tt the model gave an
eye-centre amplitude of 3.42 mA against the transistors' 3.90 mA and an eye of 1.93 mA against 3.21 mA. The amplifier
limits stage after stage, so its edges come late and then steep: half a bit after a lone one the transistors'
amplifier output stood at 0.24 V of its 0.43 V level, the linear chain at 0.11 V. The model now puts the receiver's
pole ahead of the limiter and the amplifier's two poles after it, all three with one fitted time constant (26 ps at
tt), and the pre-driver's limiter ahead of two poles (20 ps). Fitted the same way, the lone bits of the step run land
within 0.03 V of the transistors' and the PRBS7 amplitude within 2% at every corner.

DAC superposition
-----------------
The sum of the bits' currents, each bit alone, was 1.9% above the DAC's current at code 40 and 5.2% above it at code
63 (tt). The output mirror compresses: its diode's source-gate voltage rises with the current while the tail holds the
output device about 0.3 V from vddh, so the first step is 15% above the mean LSB and the INL bows to 1.5 LSB near
mid-code (``make linearity``). The model sums the bits as unit counts and applies the compression
unit * w / (1 + droop * w^power), fitted on the six bits alone with binary counts, after which each bit's count is
solved from its own current. On 14 codes from 0 to 63 the fitted curve is within 0.06% at code 40 and 0.31% at code 63
(tt). A bit with the wrong unit count shows in its own fitted count and not in the curve.

Compliance in the model
-----------------------
The model's compliance is a static knee fitted to the out current in the one state against the out voltage. At ss
(85 C, vddh 3.15 V) that current falls 0.125 mA (1.5%) between 1.6 and 2.3 V, while the sign-off run's flatness bench at ss and 85 C
loses 0.42 mA of eye-centre amplitude over the same range (3.52 to 3.10 mA). Most of the ``flatness`` miss is
therefore the main path slowing as the cascode nears its knee, which the model does not carry, so flatness is not to
be read from the model.

Gate drive
==========

Unless an entry says otherwise, the figures below are from the schematic, run by hand on scratch copies of the
netlists: the output driver's gate bench (``benches/output_driver_gates.spice`` or an earlier copy of it, ideal bias
currents and a 4.0 or 5.2 mA tail, inputs at the amplifier's levels through 50 ohm with 35 ps edges), and the channel
deck that ``signoff sim signoff/laser_driver.toml channel`` writes, run at mod code 40 and bias code 25 over the PRBS7
part alone. The figures of the built design are the README's.

Swing loop and its replica
--------------------------
The pre-driver's tail is set by a loop that holds the load drop of a replica half at 1/50 (pair, cascode and a load
50 times the real one) to the drop of 60 uA from nbias in an rppd, so the swing follows rppd and nothing else. Its
first form drove the replica pair from the amplifier's outputs, as the real pair is driven. The channel's inputs are
AC-coupled and rest at zero difference, so at the operating point both replica inputs sat at the common mode, the
replica's tail was in triode and the loop raised the tail gate to make up for it. When the data started the real tail
left triode and carried 15 to 20% more than intended for the rest of the run, because the loop settles in
microseconds. At ss and -20 C the on switch then saw 1.31 V from gate to well. The replica pair's gates now sit at a
copy of the amplifier's high level, vdd less the drop of 100 uA from nbias in 580 ohm, with a 15 kohm bleeder that
keeps them 40 mV under vdd when iref is absent (without it the supply-order run at ff read 1.2594 V, a gate resting
at vdd). The peak gate-to-well voltage at ss and -20 C is 1.21 V.

The swing reference current first came from a 2 um copy of the nbias diode, whose current rose 4.6% from -20 to
85 C at ss and moved the swing with it (0.612 and 0.649 V). One finger of the diode's own width holds it within 0.2%,
and the settled swing then moves 1% (0.794 and 0.802 V, same bench). With 1 pF on the amplifier's output the loop
overshot 16% after a 10% step of its reference at ff; 4 pF leaves no overshoot at tt, ss and ff
(``benches/output_driver_loops.spice``).

Off-level regulator
-------------------
load_top, the top of the pre-driver loads, is held by an hv PMOS pass device and an amplifier on a diode-connected
lv PMOS replica of the switch on the tail node, biased at 0.4 uA in 60 um. A 300 um pass device saturated at 16 mA at
ss and 85 C (its source-gate voltage reached 2.0 V with load_top 165 mV under the reference), so it is 800 um. A
100 kohm pull-down on the pass gate, meant to turn the pass device on without bias, drew 19 uA against the
amplifier's 20 uA a side and left load_top 80 to 120 mV above its reference. Without any pull-down the supply-order
run at ss found load_top collapsing to 1.89 V as vdd came up, because the pre-driver drew current before the
amplifier's tail ran, and the off switch saw 1.50 V from gate to well at ff. A long hv NMOS with its gate on vddh
now pulls about 1 uA from the pass gate, which costs about 25 mV of offset, and the supply-order row reads 1.21 V at
ss and 1.23 V at ff. The bias sinks under hv cascodes first had cascodes at a tenth of the vcn diode's density, so
the 1.5 uA sink's lv drain rose to 1.22 V in the supply-order run at ss; the cascodes are now long enough to run at
the diode's density.

Pre-driver current, tail decoupling and switches
------------------------------------------------
With the data-driven replica above, at 15 mA on 40 ohm (0.6 V swing) the gates crossed weakly, the switch tail moved 95 to 130 mV with the data and
the DAC mirror dropped to 0.11 V, and the eye at tt was 1.3 to 1.6 mA for 0.35 to 0.6 pF of feed-forward against
2.19 mA for the previous design on the same deck. At 20 mA on 34 ohm the tail moves 36 mV and the eye is 2.07 mA
(0.6 pF) and 2.48 mA (0.7 pF). The saving in power the plan took from the pre-driver is therefore not available with
today's front end. The tail decoupling was cut from 3 to 0.5 pF because the gate bench, whose tail is an ideal source,
then settled from 2% to 0.45% between the fifth and the tenth bit; in the channel, with the DAC mirror behind it, the
tail moved 130 mV, so it stays 3 pF. 120 um switches had a drop of 0.12 V at 4.5 mA against 0.07 V and raised the
tail 90 mV into the DAC mirror's room, so they stay 160 um.

Off level and gate-to-well voltage
----------------------------------
The off level follows the switch threshold, so the on level sits one swing below it and the gate-to-well voltage is
largest where the threshold is, at ss and -20 C. The swing follows rppd and is 8% larger at ss. With a replica at
1.5 uA and a 0.64 V swing at tt the gate reached 1.31 V from its well at ss and -20 C in the channel, the settled on
level 1.14 V and the rest the feed-forward's kick. The built design runs the replica at 0.4 uA (0.03 uA/um), which
keeps the off switch at 0.12% at ss and 85 C and 0.33% at tt and 85 C, and a 0.70 V swing at tt. At ff and 85 C
the gate bench's 0.5 V inputs steer only 91% of the pre-driver's tail, the off side's current pulls the off gate
down, and the off switch carries 1.46%: the off level holds only once the amplifier switches the pair fully. A lower off
level or a smaller swing each cost eye and jitter at tt (2.02 to 2.07 mA and 26 to 28 ps for 3 to 5% less drive).

Keep-alive
----------
The keep-alive is an lv PMOS mirror of ib_keep, so its current does not rise with temperature (1.85 to 1.94 mA over
the corners and both temperature ends). Its change between the branch on and off is set by its output resistance
and by how far the cascode source moves (0.29 to 0.37 V at code 40). Three attempts, change between the states:

- 170u/0.5u at 1.7 mA, the previous design: 110 to 124 uA at code 40, and no margin over its saturation voltage at ss;
- 300u/0.5u at 1.9 mA: 91 to 108 uA at code 40 and 126 to 173 uA at code 52, with 18 mV of margin at ss, 85 C and
  code 52 (kept);
- 800u/0.8u at 1.9 mA: 72 to 78 uA at code 40, with a longer main-path delay.

A DC sweep of a bare hv PMOS of 3200u/0.8u gave 24 to 33 uA, but it would put about 2 pF on the cascode source. The
keep-alive shares the room above the cascode source with the DAC mirror and the switch. Since the replica current
follows the code, ``keep_alive_margin`` is met at code 52 and ``keep_alive_change`` (82 to 88 uA) stands on the
pending list (Output driver benches on the code-following replica).

Front end
---------
The limiting amplifier was resized against the 240 um pair at its new current, on the schematic block bench at ss,
tt and ff at both temperature ends. Attempts, with the edges at ss, the split of the pre-driver's tail and the jitter at -20 and 85 C, and the power:

- the previous design: 115 and 123 ps, 89.2 and 82.2%, 9.1 and 10.2 ps, 17.6 mW at tt;
- a last stage at 14 mA on 33 ohm: 106 to 115 ps, 84 to 87% and 7.4 to 10.6 ps at 85 C, 22 to 24 mW at ss;
- a third, tapered stage: 94 and 99 ps, 91.7 and 84.2%, 3.8 and 4.2 ps, 25 mW at ss;
- four small stages: 103 and 110 ps, 89.4 and 83.7%, 11.2 and 12.3 ps, 22.9 mW at ss;
- capacitive peaking in the second stage: 91 and 92 ps, 89.6 and 82.2%, 1.2 and 1.5 ps, 21.1 mW at ss;
- peaking in the first stage and an extra gain stage: 117 and 121 ps, 97.3 and 93.7%, 8.4 and 8.7 ps, 26.1 mW at
  tt.

Each stage gains only 1.4 to 2 at 1.14 V with an fT of about 30 GHz, and a last stage alone needs about 15 mA to drive
the pair's 460 fF in under 50 ps from an ideal 30 ps edge. The last design limits (0.1 to 1.7% change of the gate
swing between 150 and 250 mVppd) but costs 8.5 mW more, which the power row cannot take with the pre-driver at 20 mA,
and in the channel it raised the jitter to 29 to 36 ps and the gate-to-well voltage to 1.57 V at ss and -20 C. The
previous front end is kept, and ``front_end_drive`` and ``amplifier_limits`` stand on the pending list.

Eye, jitter and the gate drive
------------------------------
Eye height and jitter on the channel deck at codes 40 and 25 (PRBS7, schematic), the previous design against the
built one:

.. list-table::
   :header-rows: 1

   * - Point
     - Previous design (mA, ps)
     - Built design (mA, ps)
   * - tt, 27 C
     - 2.19, 17.8
     - 2.18, 26.8
   * - ss, 85 C
     - 1.41, 35.4
     - 1.75, 29.9
   * - ss, -20 C
     - 2.62, 31.3
     - 3.09, 23.8
   * - ff, -20 C
     - 2.16, 9.7
     - 2.24, 27.7

The gate drive helps where the gates were slowest and costs jitter where they were fast. The switch tail moves 73 to
110 mV with the data against 21 to 89 mV before, because the gates, slowed by the amplifier's 100 to 120 ps edges,
cross where both switches are weak, and the tail's charge then lands on the next bits. The feed-forward was 0.8 pF
for these runs. Other attempts on the same deck: a data-driven replica gave 2.26 mA and 22.1 ps at tt but the 1.31 V
above; a 0.72 V swing on 37 ohm gave 2.41 mA and 21.0 ps at tt but 1.33 V at ss and -20 C; the data-driven replica with a
0.68 V swing and 0.7 pF gave 2.48 mA at tt before the stress was found.

Gate swing figure
-----------------
The channel bench took the pre-driver swing as the peak-to-peak excursion of the out switch's gate over the trim
pattern, which counts the feed-forward's kick on each edge (0.72 and 0.61 V at -20 and 85 C at tt against settled
swings of 0.62 and 0.52 V). The swing held by the loop is the settled one, so ``swing_change_pct`` now takes the
gate's levels from the fifth bit of each run on, at the gate's own eye centre, and the bench prints the peak-to-peak
excursions beside it.

Code writes and settling
========================

Settling after the data starts
------------------------------
Every channel run starts at the operating point with the input at zero difference. When the data starts, the switch
tail falls about 0.15 V within 4 ns. The off-level regulator's reference, the 60 um switch replica at 0.4 uA, rises
with each of the tail's peaks and decays slowly between them, and load_top follows it: at tt and codes 31 and 22 it
read 2.907 V at the start, 2.815 V at 4 ns, 2.795 V at 10 ns and about 2.75 V from 20 ns on. The eye-centre amplitude
settles with it. The benches judged the first trim pattern, 1.0 to 4.2 ns after the start, and the first PRBS7
period, so at tt the trim picked codes 31 and 22 from 4.00 mA while the running channel carried 3.72 mA at those
codes. The channel deck with the trim pattern repeated 18 times and then four PRBS7 periods, at the codes of that trim
(``signoff sim`` on a scratch bench, output driver and modulation DAC extracted), gave, in mA:

.. list-table::
   :header-rows: 1

   * - Point
     - First pattern
     - 14th repetition
     - 17th repetition
   * - tt, 27 C
     - 3.998
     - 3.720
     - 3.716
   * - tt, -20 C
     - 4.091
     - 3.870
     - 3.870
   * - tt, 85 C
     - 3.519
     - 3.397
     - 3.394
   * - ss supplies, 27 C
     - 3.866
     - 3.792
     - 3.791
   * - ss, 85 C
     - 3.705
     - 3.509
     - 3.503
   * - ff supplies, 27 C
     - 4.022
     - 3.867
     - 3.865
   * - ff, -20 C
     - 4.417
     - 4.150
     - 4.147

The 14th repetition, 42.4 ns after the data starts, lies within 0.17% of the 17th at every point, and the PRBS7's second
period after the repetitions within 0.15% and 0.3 ps of its fourth. The benches now judge the 14th repetition and the
second PRBS7 period after 15 repetitions, and the model bench fits its step pattern after 13 repetitions. The trim
then picks codes 38 and 20 at tt, and the row ``mod_running_trimmed`` reads 4.00, 4.01 and 3.99 mA at tt, ss and ff
(``signoff run signoff/laser_driver.toml``). A trim-pattern run is 47 ns long and a PRBS7 run 75 ns,
about nine and four times the earlier runs. The settled amplitude depends on the pattern: at tt the PRBS7 carries 1.7%
more than the trim pattern at the same codes.

Modulation range at ff
----------------------
With every eye judged on the running channel the trim at ff needed mod code 50 without mismatch, and mismatch sample 3
reached only 3.990 mA at code 63 (27 C), so its trim ended out of range and its four trim runs gave no value. The
steering cascodes' gate came from a replica that carried a fixed 100 uA under R7 (4.0 kohm), so the room above the
cascode sources was fixed while the need of the DAC output mirror and the on switch grows with the code, and the
replica's density fell behind the out cascode's as the code rose (22 against 33 uA/um at code 63). At ff, 27 C and
code 63 the room was 0.26 and 0.24 V (samples 1 and 3) against the mirror's saturation voltage of 0.21 V and a switch
drop of 0.10 and 0.13 V, so the mirror carried 5.5 and 5.2 mA of its 6.3 mA (DC operating point on the sign-off run's
netlists, static data). The trim pattern at code 63 read 4.41, 4.33 and 3.99 mA over the three samples
(``mod_range_top``, ``signoff sim ... range --corner ff --samples 3``, extracted).

The replica's current now follows the code. A spare unit of the DAC's output mirror (XM22, I_dac/32) feeds an hv PMOS
whose gate is vcp (XM23, so the leg's drain sits about as deep as the mirror's) and a 2:1 hv NMOS mirror (XM24, XM25)
that adds I_dac/64 to the reference's sink, now 45 uA. The replica then runs near the out cascode's density at every
code, and the room is about R7 times its current: 0.38, 0.45 and 0.54 V at codes 25, 40 and 63 at tt, 0.35, 0.42 and
0.51 V at ff (27 C, DC on the extracted DAC). The leg depends on vcp only through its own output conductance: 1 uA
drawn from vcp moves the leg's sink by 8 nA at tt, code 40, and ff, code 63, a loop gain under 0.01, so the path is
no loop to stabilise. At code 0 the reference's 45 uA alone sets vcp, and with iref absent vcp rests at vddh as
before. The fixed part was chosen between two ends on the extracted channel at tt, code 38, 3.15 V: the spread of the
trim pattern's amplitude between Vf 1.6 and 2.3 V was 10.0% with the fixed 100 uA, 8.2% with 30 uA and 13.0% with
45 uA, because room given to the mirror is taken from the cascode at Vf 2.3 V, while 30 uA leaves the weakest ff sample
about 60 mV less at code 63. With 45 uA the ff samples reach 5.10, 4.85 and 4.32 mA at code 63, every ff trim ends in
range (mod codes 41 to 51, bias codes 15 to 17) and ``bias_trimmed`` reads 5.84 to 6.20 mA over the twelve ff runs
(``signoff sim ... trim --corner ff --samples 3``, extracted). The channel at ff trims to code 43 (50 before), its
settled step between codes 38 and 42 is 109 uA (89 before) and its eye-centre step 53 uA a code (34 before). The
weakest sample's on switch drops 0.29 V at code 63 against 0.15 V in sample 1, because its gate drive is about 70 mV
weaker (the switch's saturation voltage 0.31 against 0.38 V). The gate drive, not the room, sets that sample's top.
The DAC grew from 175 to 188 um in width for the leg's cascode and mirror, drawn left of its vss bar.
For the out-of-range report the trim search also measures code 0, where the eye is closed, and reports that end as
not measurable rather than stopping with the eye centre's own error.

Bit-gate lines of the modulation DAC
------------------------------------
In the drawn DAC the six bit-gate lines ran side by side at 0.6 um pitch on Metal2 in each array row and at 0.7 um on
their Metal3 spines, with 32 to 36 fF between neighbours against 3.4 to 23 fF to vss (extracted). A gate at vdd is
held only through its pin's 2 kohm rppd, so a neighbour written high within a few hundred ps lifted it. With every
pin driven by the kit's sg13g2_buf_2 from 100 ps input edges (``benches/mod_dac_writes.spice`` on the extracted DAC
with the reference block), the write from 42 to 63 put 1.46 V between a unit switch's gate and bulk at tt. The gate
tracks and spines now sit at 1.0 um pitch with a vss shield between neighbours, the Metal2 shields tied to the left
vss bar and the Metal3 ones to the bottom bar. The array rows grew from 16.3 to 18.3 um and the DAC from 171 to
179 um in height. Neighbours now couple 1.2 to 4.6 fF, each gate has 47 to 99 fF to vss, and the writes read 1.13,
1.07 and 1.19 V at tt, ss and ff (``signoff run signoff/mod_dac.toml``). The output current, step and DNL rows did
not move. The buffers' own output PMOS sees 1.29 V from bulk to drain at ff, because a buffer's output dips 30 mV
under ground at its own edge, so the row judges the DAC and the reference block alone.

Output driver benches on the code-following replica
---------------------------------------------------
The output driver's gate, step and loop benches fed the steering cascodes' replica a fixed 100 uA after the replica's
current came to follow the code, so they judged a bias the design no longer makes. They now feed it what the
reference and the DAC's room leg give, 45 uA and I_dac/64: 126 uA at code 52 in the gate bench and 107.5 uA at
4.0 mA in the step and loop benches. R7 then drops 0.10 V more at code 52, and at ff and 85 C the switch tail sits
0.12 V lower (3.16 against 3.28 V), while the off gate moves 0.03 V, so the off gate stands 0.18 V under the tail
instead of 0.26 V and the off switch carries 0.25% of the tail (1.46% before). The off level follows only a quarter
of the tail's fall because the off-level regulator is at the end of its range there: its switch replica (zref) sits
89 mV under the tail in both runs, but load_top stays 114 mV (before) and 25 mV (now) under zref, with the pass
device's gate at 1.99 and 2.01 V, the floor that the amplifier's NMOS input pair leaves it (DC at 1.05 ns in the gate
bench, extracted). ``off_switch`` is therefore met because the tail came down, not because the regulator holds the
off level; the regulator's range at ff and 85 C stands on the pending list. The gate bench judges code 52 alone: at lower codes the replica
now carries less than 100 uA, and the keep-alive's room there was not run. The keep-alive keeps 203 mV over its
saturation voltage at ss, 85 C (17 mV before) and changes by 82 to 88 uA between the states (127 to 174 uA before);
the pre-driver's tail keeps 44 mV at ss and 85 C (45 mV before), the step reads 3.89, 3.85 and 3.89 mA (3.87, 3.83
and 3.88 before), and the main path's delay from the gate crossing to the cascode source grows to 38 to 45 ps at
85 C (30 to 32 ps before) (``signoff sim signoff/output_driver.toml gates step loops``, extracted, both benches
on the same netlists).

Code-write bench at tt
----------------------
With the room leg in the extracted DAC, ``benches/mod_dac_writes.spice`` did not finish at tt: ngspice's sparse
solver, at its default relative pivot threshold of 1e-3, ordered the matrix around small pivots and filled it in to
410 thousand entries (22 thousand before fill-in), so each factorisation took 0.2 s; ss and ff ran in three
minutes. The bench sets ``pivrel`` to 1e-2, which keeps the fill under a thousand. tt now runs in three minutes and
reads 1.132 V, and ss reads 1.07072 V with either threshold (``signoff sim signoff/mod_dac.toml writes``).

Bias cascode gate at low bias codes
-----------------------------------
The bias cascode M18 shared its gate with the steering cascodes (ib_vcp), which falls as the mod code rises once the
replica follows the code. At bias code 0 the bias DAC's output device XM21 carries no current, so the bias node rested
one cascode gate-source voltage above ib_vcp, and with the data running it also followed out down through M18. XM21
then saw 1.45 V (tt) and 1.55 V (ss) from source to drain at mod code 63, and 1.33 V at ss already at mod code 40.
At bias code 1 its 0.1 mA lifted the node only a little. The channel's own rows ran the trimmed codes alone and did not
see it. The row ``lv_stress_low_bias`` (bench ``low_bias``) now runs PRBS7 at bias code 0 under mod codes 40 and 63 and
at bias code 1 under mod code 63, and read 1.449 V at tt on the old design (extracted).

A fixed gate cannot serve every code, because the node must stay within 1.26 V of vddh with no current and keep the
mirror in saturation at full current, and the 100 um cascode's gate-source voltage grows by 0.71 to 0.88 V between
the two. At code 0 (DC, schematic, tt, ss and ff) a fixed gate at the old level gave 1.21, 1.34 and 1.08 V, a fixed
gate with a 250 um cascode 1.00, 1.11 and 0.90 V, and a fixed gate with a 300 uA standing current through the cascode
1.02, 1.13 and 0.91 V. The 250 um cascode also cost the eye 0.16 mA and 1.8 ps at tt (schematic, codes 40 and 25), and
a 200 um one still left 1.16 V at ss.

M18 now has its own gate, vcb, which the bias DAC makes from a replica of the bias path. A spare output-mirror unit
(XM22, I_bias/32) runs through a 1/32 copy of the bias cascode (XM23, so the unit's drain sits as deep as XM21's) into
a 2:1 hv NMOS mirror (XM24, XM25), which sinks I_bias/64 through a 1/64 diode of the bias cascode (XM26). The diode
hangs from vddh on 4.8 kohm (R30), which also carries a fixed 50 uA (XM27, XM28), and C2 holds vcb to vddh. vcb thus
falls with the cascode's own gate-source voltage as the code rises, and the bias node sits 0.10 to 0.14 V under vddh
at code 0, 0.40 to 0.45 V at code 25 and 0.44 to 0.57 V at code 63 at tt, ss and ff, with the data low (DC,
schematic). XM21 stays in saturation at every code, so code 63 now gives 6.4 to 6.7 mA at mod code 40, where it gave
4.5 to 5.2 mA. With no bias the sinks stop and vcb rests at vddh. A DC sweep by hand over mod codes 0 to 63 in steps
of 8 and bias codes 0, 1, 2, 4, 8, 16, 25, 32, 48 and 63, with the data held in both states (extracted driver and
DAC), found no lv device past 1.20 V at any corner; the largest are the code gates of the bias DAC's unit switches,
static at 0.95 of vdd, and at ss the out side's keep-alive (1.15 V at mod code 63). On the extracted channel at tt the
trim picks the same mod code, and the eye reads 2.96 mA and 19.5 ps (2.97 mA and 19.4 ps before). In the schematic eye
at codes 40 and 25 the move of M18's gate alone cost 0.6 ps: an ideal copy of ib_vcp on M18's gate kept the old
figure, while 1 nF on vcb did not restore it, and the cause was not traced further.
In the sign-off run the row ``lv_stress_low_bias`` reads 1.14, 1.15 and 1.19 V at tt, ss and ff; the worst pairs
are the receiver's input gates at tt and ff and the out side's keep-alive at ss, mod code 63, none of them in the bias
path. Every other row keeps its status, but flatness at ss grew from 7.5, 8.4 and 9.6% to 9.2, 10.3 and 11.6% (-20,
27 and 85 C); that run was not taken apart, so the cause is not known.

Bias cascode gate after power-up
--------------------------------
The replica that sets vcb had a second stable state with no current in it. XM25 sinks from vcb only what passes
through XM23, whose gate is vcb. At power-up C2 lifts vcb with vddh, so XM23 is off, XM24 and XM25 carry nothing, and
the diode XM26 is reversed, with only leakage to pull vcb down. With vcb near vddh the bias cascode is off and the
bias DAC's current never reaches out: from every node at 0 V the VCSEL carried 6.2 mA where the operating point
gives 8.9 mA (tt, codes 40 and 25, a static one), and no bias code moved it. Every channel bench starts from a DC
operating point, where ngspice mostly found the biased state; the supply-order deck judged only the lv stress of its
ramps, and the replica had been judged by its loop gain about the biased state, not by its states.

The bench ``power_up`` (rows ``startup_state`` and ``startup_current``) starts every node at 0 V and ramps vdd, vddh
and iref in 10 us together, vddh first and vdd first, and in 1 us together, with the code pins on vdd at codes 40 and
25 and a static one at the pins. A fifth case computes the operating point with vcb held at vddh through a switch and
then releases it. Each case runs at the corner's temperature and at both temperature ends, and is judged 5 us after
the last ramp against the DC operating point, on every node at a transistor terminal (the extraction's loose metal
has no DC state) and on the VCSEL current. On the old design at tt it read 1849 mV (vcb) and 30.4%.

The first attempt mends it. XM29, an hv NMOS of 0.4/0.45 um on the gate (vcasn) and source (fixed_low) of the fixed
sink XM27, draws 1/26 of the fixed 50 uA from vcb instead of vcb_top. The diode XM26 then conducts whenever iref is
present, so vcb cannot rest above the diode's level, XM23 turns on and the replica has no state without current. R30
carries the same total as before, and the diode's current grows by 1.4 to 2.3 uA (0.15 uA at ss and code 63, where
vcb sits at 0.44 V); vcb at codes 40 and 25 falls from 1.464 to 1.447 V at tt. The current comes from nbias, so every
bias still comes from iref.

After the change ``power_up`` reads under 0.01 mV on every node and under 1e-6% on the current at tt, ss and ff, and
vcb, the bias node and the VCSEL current settle within 0.15, 0.34 and 0.01 us of a 1 us ramp (tt, ss, ff) and within
0.52, 0.65 and 0.40 us of the release of vcb; the 10 us ramps end settled (``signoff sim signoff/laser_driver.toml
power_up``, output driver and modulation DAC extracted; the CI run reads the same). The waveforms at ss and 85 C fall
monotonically: the bleed slews vcb down at about 1.1 V/us until XM23 conducts, then vcb lands on its level with no
undershoot. At bias code 0 XM21 is off, and the bias node now rests one cascode threshold over vcb, 0.40 to 0.47 V
under vddh (0.10 to 0.14 V before); at codes 1, 25 and 63 it sits 0.32 to 0.37, 0.41 to 0.45 and 0.34 to 0.54 V under
vddh, with XM21 in saturation (mod code 40, DC operating points run by hand, output driver and modulation DAC
extracted). ``lv_stress_low_bias``
reads 1.14, 1.15 and 1.19 V (tt, ss, ff), the same worst pairs as before.

In the sign-off run of the change, flatness at ss and 27 C first read 116%: at Vf 1.6 V ngspice's dynamic gmin, true
gmin and source stepping all failed, and the operating point came from its transient ramp of the sources, which
stops long before the board's 100 nF coupling capacitors charge. The receiver's common-mode node sat at 0.063 V, its
tail carried nothing, and the eye read 0.06 mA; the state was no DC solution. The same point with the sparse
solver's pivot threshold at 1e-2, as the code-write bench uses, or with gmin at 1e-11, converges by dynamic gmin
stepping; with the circuit before the change it converged at the default threshold. It was the only run of the
sign-off run that fell back. The channel benches now read ngspice's lines for that fallback and run such a point
once more with the pivot threshold at 1e-2, and fail if it falls back again; a run that does not fall back is run
as before. The start-up bench fails on any fallback of its operating points.

In the CI run of the change every row keeps its status. The channel runs trim to the same codes and read the same eye
(2.96, 2.45 and 2.90 mA, 19.5, 24.6 and 17.2 ps) and bias movement within 0.02 points, and flatness at ss reads 9.5,
10.6 and 11.9% (9.2, 10.3 and 11.6% before; the rise was not traced). The mismatch samples are other dice, because the
added device changes each fixed seed's draws: mod_trimmed spans 3.05 to 4.30 mA (3.04 to 4.31 before) and the samples
trim to mod codes 33 to 38, 20 to 32 and 41 to 45 (39 to 40, 28 to 33 and 46 to 47 before). Two ss samples trim under
28, to 20 and 27; at the eye centre the one at 20 gains only 29 uA a code, so its die's offset of 0.36 mA moves its
trim by 12 codes. The old dice were not run on the new circuit. The channel run, which ``mod_code_range`` judges,
trims to 29.
