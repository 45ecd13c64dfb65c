* output_driver steered current step into the VCSEL, 10-bit runs at 10 Gb/s
.include vcsel.spice
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* reference diode and bias currents as the reference and DACs give them
inbias vdd nbias 100u
xmnbias nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
iitail vddh itail 4.0m
iibias vddh ibias 2.5m
* the bias DAC's gate replica for the bias cascode: 50 uA and I_bias/64 through 4.8 kohm and a 1/64 diode
xrvcb vddh vcb_top 0 rppd w=2e-6 l=37.2e-6 b=0
xmvcb vcb vcb vcb_top vcb_top sg13_hv_pmos w=1.56u l=0.4u ng=1
ivcb vcb 0 89u
ivcn ib_vcn 0 100u
* the cascode replica: 45 uA from the reference and I_dac/64 from the DAC's room leg, 62.5 uA at 4.0 mA
ivcp ib_vcp 0 107.5u
ikeep ib_keep 0 100u

* limiting amplifier levels, 50 ohm a side, 35 ps edges, runs of ten 100 ps bits starting low
vcm cm 0 {vdd-0.24}
vdatp sp cm pwl(0 -0.2 982.5p -0.2 1017.5p 0.2 1982.5p 0.2 2017.5p -0.2 2982.5p -0.2 3017.5p 0.2)
vdatn sn cm pwl(0 0.2 982.5p 0.2 1017.5p -0.2 1982.5p -0.2 2017.5p 0.2 2982.5p 0.2 3017.5p -0.2)
rdp sp dp 50
rdn sn dn 50

xdrv dp dn out itail ibias vcb nbias ib_vcn ib_vcp ib_keep vddh vdd 0 output_driver
xvcsel out 0 vcsel vf_offset=0

.control
set num_threads=1
save i(v.xvcsel.vjunction)
tran 1p 4n

* last half of each run
meas tran low1 avg i(v.xvcsel.vjunction) from=0.5n to=1n
meas tran high1 avg i(v.xvcsel.vjunction) from=1.5n to=2n
meas tran low2 avg i(v.xvcsel.vjunction) from=2.5n to=3n
meas tran high2 avg i(v.xvcsel.vjunction) from=3.5n to=4n
let high_ma = 500 * (high1 + high2)
let low_ma = 500 * (low1 + low2)
let step_ma = high_ma - low_ma
print high_ma low_ma step_ma
.endc
.end
