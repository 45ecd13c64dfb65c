* VCSEL with bondwire, bench model

.subckt vcsel out gnd vf_offset=0

* chip pad and ESD estimate
cpad out gnd 150f

* bondwire, anode and return lumped
lbond out anode 1n
cvcsel anode gnd 80f

* series resistance, then the junction
rseries anode series 50
voffset series junction dc {vf_offset}
cjunction junction gnd 200f
djunction junction diode vcsel_junction
vjunction diode gnd dc 0

* 1.45 V at 8 mA and 27 C, so Vf = 1.85 V with the series drop
* GaAs gap: with silicon's default the forward voltage rose 0.9 mV/K, here it falls 0.16 mV/K
.model vcsel_junction d is=5.3e-15 n=2 eg=1.42

.ends vcsel
