Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design now carries. Figures come
from the schematic, at the typical corner unless a corner is named, in runs made outside CI while designing: the
block benches in ``benches/blocks`` and the channel, trim and flatness benches of ``matchtrim.bench`` driven by hand
with the kit's models. They were not repeated on the final design unless the README quotes them.

DAC unit width
--------------
Units of 1.25 um (an output mirror ratio of about 8) gave an LSB of 73 uA and moved 9% from -20 to 85 C, because a
narrow unit does not track the 5 um fingers of the reference diode. The units are now one diode finger wide (5 um,
about 50 uA each), with output ratios of 17:8 (mod_dac) and 19:6 (bias_dac). The DACs draw about 2.3 mA more from
vddh for it.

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
fell by 11% over the sweep. The cascode is now 1000 um (its source moves 19 mV over the sweep against 49 mV), with the
replica widened to the same current density.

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
