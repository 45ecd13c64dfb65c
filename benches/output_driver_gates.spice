* output_driver gate drive: split, swing, edges, single bits, tail and keep-alive margins, off switch, at mod code 52
.include vcsel.spice
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* reference diode and bias currents as the reference and DACs give them, tail at code 52
inbias vdd nbias 100u
xmnbias nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
iitail vddh itail 5.2m
iibias vddh ibias 2.5m
* the bias DAC's gate replica for the bias cascode: 50 uA and I_bias/64 through 4.8 kohm and a 1/64 diode
xrvcb vddh vcb_top 0 rppd w=2e-6 l=37.2e-6 b=0
xmvcb vcb vcb vcb_top vcb_top sg13_hv_pmos w=1.56u l=0.4u ng=1
ivcb vcb 0 89u
ivcn ib_vcn 0 100u
* the cascode replica: 45 uA from the reference and I_dac/64 from the DAC's room leg, 81 uA at code 52
ivcp ib_vcp 0 126u
ikeep ib_keep 0 100u

* limiting amplifier levels: high 40 mV under vdd, 0.5 V a side, 50 ohm, 35 ps edges
* out switch off 9 bits, on 10, off 10, a single one, off 10, on 10, a single zero, on 10, off 10
vcm cm 0 {vdd-0.29}
vdatp sp cm pwl(0 -0.25 1082.5p -0.25 1117.5p 0.25 2082.5p 0.25 2117.5p -0.25 3082.5p -0.25 3117.5p 0.25
+ 3182.5p 0.25 3217.5p -0.25 4182.5p -0.25 4217.5p 0.25 5182.5p 0.25 5217.5p -0.25 5282.5p -0.25 5317.5p 0.25
+ 6282.5p 0.25 6317.5p -0.25)
vdatn sn cm pwl(0 0.25 1082.5p 0.25 1117.5p -0.25 2082.5p -0.25 2117.5p 0.25 3082.5p 0.25 3117.5p -0.25
+ 3182.5p -0.25 3217.5p 0.25 4182.5p 0.25 4217.5p -0.25 5182.5p -0.25 5217.5p 0.25 5282.5p 0.25 5317.5p -0.25
+ 6282.5p -0.25 6317.5p 0.25)
rdp sp dp 50
rdn sn dn 50

xdrv dp dn drive itail ibias vcb nbias ib_vcn ib_vcp ib_keep vddh vdd 0 output_driver
vout drive out 0
xvcsel out 0 vcsel vf_offset=0

* bare copies of the tail, an off switch and a keep-alive, biased afterwards at the voltages the run measured
vcopy_tail_d copy_tail_d 0 0.3
vcopy_tail_g copy_tail_g 0 0.5
xcopy_tail copy_tail_d copy_tail_g 0 0 sg13_lv_nmos w=2500u l=0.3u ng=250
vcopy_sw_s copy_sw_s 0 3
vcopy_sw_g copy_sw_g 0 2.8
vcopy_sw_d copy_sw_d 0 2.5
xcopy_sw copy_sw_d copy_sw_g copy_sw_s copy_sw_s sg13_lv_pmos w=160u l=0.13u ng=32
vcopy_keep_g copy_keep_g 0 2.5
vcopy_keep_d copy_keep_d 0 2.8
xcopy_keep copy_keep_d copy_keep_g vddh vddh sg13_lv_pmos w=300u l=0.5u ng=60

.control
set num_threads=1
save vddh dp dn itail ib_keep i(vout) xdrv.gate_out xdrv.gate_dummy xdrv.load_top xdrv.src_out xdrv.src_dummy
+ xdrv.ptail xdrv.tail_gate
tran 1p 7.2n

* settled levels: out switch off at 1.0 to 1.1 ns, on at 2.0 to 2.1 ns
meas tran gate_high avg xdrv.gate_out from=1.0n to=1.1n
meas tran gate_low avg xdrv.gate_out from=2.0n to=2.1n
meas tran top_on avg xdrv.load_top from=2.0n to=2.1n
meas tran other_on avg xdrv.gate_dummy from=2.0n to=2.1n
let swing_v = gate_high - gate_low
let split_pct = 100 * (top_on - gate_low) / ((top_on - gate_low) + (top_on - other_on))

* gate edges, 10 to 90%
let level10 = gate_low + 0.1 * swing_v
let level50 = gate_low + 0.5 * swing_v
let level90 = gate_low + 0.9 * swing_v
meas tran fall90 when xdrv.gate_out=$&level90 fall=1 from=1.1n
meas tran fall10 when xdrv.gate_out=$&level10 fall=1 from=1.1n
meas tran rise10 when xdrv.gate_out=$&level10 rise=1 from=2.1n
meas tran rise90 when xdrv.gate_out=$&level90 rise=1 from=2.1n
let gate_fall_ps = 1e12 * (fall10 - fall90)
let gate_rise_ps = 1e12 * (rise90 - rise10)

* single one at 3.1 ns and single zero at 5.2 ns, as shares of the swing
meas tran single_one min xdrv.gate_out from=3.1n to=3.6n
meas tran single_zero max xdrv.gate_out from=5.2n to=5.7n
let one_reach_pct = 100 * (gate_high - single_one) / swing_v
let zero_reach_pct = 100 * (single_zero - gate_low) / swing_v
let single_bit_pct = min(one_reach_pct, zero_reach_pct)

* out current: settling through a ten-bit run, its delay from the gate crossing with the feed-forward, and the
* main path's, to the out cascode's source
let iout = i(vout)
meas tran out_low avg iout from=1.0n to=1.1n
meas tran out_fifth avg iout from=1.5n to=1.6n
meas tran out_high avg iout from=2.0n to=2.1n
let out_mid = (out_low + out_high) / 2
meas tran gate_cross when xdrv.gate_out=$&level50 fall=1 from=1.1n
meas tran out_cross when iout=$&out_mid rise=1 from=1.1n
let out_delay_ps = 1e12 * (out_cross - gate_cross)
meas tran source_low avg xdrv.src_out from=1.0n to=1.1n
meas tran source_high avg xdrv.src_out from=2.0n to=2.1n
let source_mid = (source_low + source_high) / 2
meas tran source_cross when xdrv.src_out=$&source_mid rise=1 from=1.1n
let source_delay_ps = 1e12 * (source_cross - gate_cross)
let settle_pct = 100 * abs(out_high - out_fifth) / (out_high - out_low)
let step_ma = 1000 * (out_high - out_low)

* levels for the bare copies
meas tran tail_d avg xdrv.ptail from=2.0n to=2.1n
meas tran tail_g avg xdrv.tail_gate from=2.0n to=2.1n
meas tran tail_s avg itail from=1.0n to=1.1n
meas tran tail_on avg itail from=2.0n to=2.1n
meas tran src_on avg xdrv.src_out from=2.0n to=2.1n
meas tran src_off avg xdrv.src_out from=1.0n to=1.1n
meas tran keep_g avg ib_keep from=1.0n to=2.1n
meas tran supply avg v(vddh) from=1.0n to=2.1n
let drop_on_v = tail_on - src_on
let gate_drain = xdrv.src_out - xdrv.gate_out
let gate_well = itail - xdrv.gate_out
meas tran gate_drain_v max gate_drain from=0.5n to=7.2n
meas tran gate_well_v max gate_well from=0.5n to=7.2n

print swing_v split_pct gate_fall_ps gate_rise_ps one_reach_pct zero_reach_pct single_bit_pct
print out_delay_ps source_delay_ps settle_pct step_ma drop_on_v gate_drain_v gate_well_v

* the copies' operating points come from new plots, so the levels travel as variables
set tail_d = $&tail_d
set tail_g = $&tail_g
set tail_s = $&tail_s
set off_gate = $&gate_high
set src_on = $&src_on
set src_off = $&src_off
set keep_g = $&keep_g
set supply = $&supply

* tail margin over its saturation voltage
alter vcopy_tail_d dc = $tail_d
alter vcopy_tail_g dc = $tail_g
op
let tail_margin_mv = 1000 * ($tail_d - @n.xcopy_tail.nsg13_lv_nmos[vdss])
let pre_driver_ma = 1000 * @n.xcopy_tail.nsg13_lv_nmos[ids]
print tail_margin_mv pre_driver_ma

* off switch: the out side's switch while the dummy side is on
alter vcopy_sw_s dc = $tail_s
alter vcopy_sw_g dc = $off_gate
alter vcopy_sw_d dc = $src_off
op
let off_switch_pct = 100 * abs(@n.xcopy_sw.nsg13_lv_pmos[ids]) / 5.2m
print off_switch_pct

* keep-alive on the out side in both states
alter vcopy_keep_g dc = $keep_g
alter vcopy_keep_d dc = $src_on
op
let keep_on_ma = 1000 * abs(@n.xcopy_keep.nsg13_lv_pmos[ids])
let keep_margin_mv = 1000 * ($supply - $src_on - abs(@n.xcopy_keep.nsg13_lv_pmos[vdss]))
set keep_on = $&keep_on_ma
print keep_on_ma keep_margin_mv
alter vcopy_keep_d dc = $src_off
op
let keep_change_ua = 1000 * abs(1000 * abs(@n.xcopy_keep.nsg13_lv_pmos[ids]) - $keep_on)
print keep_change_ua
.endc
.end
