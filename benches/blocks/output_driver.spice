output_driver block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/output_driver.spice
.include ../vcsel.spice
.param vdd=1.2 vddh=3.3 vf_offset=0
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvddh_dac vddh_dac 0 {vddh}

* reference and dac outputs
inbias vdd nbias 100u
xmnbias nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
iitail vddh_dac itail 4.0m
iibias vddh_dac ibias 2.5m
* the bias DAC's gate replica for the bias cascode: 50 uA and I_bias/64 through 4.8 kohm and a 1/64 diode
xrvcb vddh vcb_top 0 rppd w=2e-6 l=37.2e-6 b=0
xmvcb vcb vcb vcb_top vcb_top sg13_hv_pmos w=1.56u l=0.4u ng=1
ivcb vcb 0 89u
ivcn ib_vcn 0 100u
ivcp ib_vcp 0 100u
ikeep ib_keep 0 100u

* limiting amplifier levels, 50 ohm a side, 35 ps edges
vcm cm 0 {vdd-0.24}
vdatp sp cm pwl(
+ 0.0p -0.2 1100.0p -0.2 1135.0p 0.2 2100.0p 0.2 2135.0p -0.2 3100.0p -0.2
+ 3135.0p 0.2 3200.0p 0.2 3235.0p -0.2 4200.0p -0.2 4235.0p 0.2 5200.0p 0.2
+ 5235.0p -0.2 5300.0p -0.2 5335.0p 0.2 6300.0p 0.2 6335.0p -0.2
+ )
vdatn sn cm pwl(
+ 0.0p 0.2 1100.0p 0.2 1135.0p -0.2 2100.0p -0.2 2135.0p 0.2 3100.0p 0.2
+ 3135.0p -0.2 3200.0p -0.2 3235.0p 0.2 4200.0p 0.2 4235.0p -0.2 5200.0p -0.2
+ 5235.0p 0.2 5300.0p 0.2 5335.0p -0.2 6300.0p -0.2 6335.0p 0.2
+ )
rdp sp dp 50
rdn sn dn 50

xdrv dp dn out itail ibias vcb nbias ib_vcn ib_vcp ib_keep vddh vdd 0 output_driver
xvcsel out 0 vcsel vf_offset={vf_offset}

.control
set num_threads=1
save out itail ibias dp dn nbias i(vvddh) i(v.xvcsel.vjunction) xdrv.gate_out xdrv.gate_dummy xdrv.src_out
+ xdrv.src_dummy xdrv.ptail @n.xdrv.xm12.nsg13_hv_pmos[ids] @n.xdrv.xm10.nsg13_lv_pmos[ids]
tran 1p 6.7n

* settled gate levels: out switch off before 1.1 ns, on before 2.1 ns
meas tran gate_high avg xdrv.gate_out from=0.8n to=1.1n
meas tran gate_low avg xdrv.gate_out from=1.8n to=2.1n
let predrv_swing_v = gate_high - gate_low
let level10 = gate_low + 0.1 * predrv_swing_v
let level50 = gate_low + 0.5 * predrv_swing_v
let level90 = gate_low + 0.9 * predrv_swing_v
meas tran fall90 when xdrv.gate_out=$&level90 fall=1 from=1.1n
meas tran fall10 when xdrv.gate_out=$&level10 fall=1 from=1.1n
meas tran rise10 when xdrv.gate_out=$&level10 rise=1 from=2.1n
meas tran rise90 when xdrv.gate_out=$&level90 rise=1 from=2.1n
let gate_fall_ps = 1e12 * (fall10 - fall90)
let gate_rise_ps = 1e12 * (rise90 - rise10)

* single one at 3.1 ns, single zero at 5.2 ns
meas tran single_one min xdrv.gate_out from=3.1n to=3.6n
meas tran single_zero max xdrv.gate_out from=5.2n to=5.7n
let single_one_reach_pct = 100 * (gate_high - single_one) / predrv_swing_v
let single_zero_reach_pct = 100 * (single_zero - gate_low) / predrv_swing_v

* main path: gate crossing to out cascode current crossing
let icas = @n.xdrv.xm12.nsg13_hv_pmos[ids]
meas tran cas_off avg icas from=0.8n to=1.1n
meas tran cas_on avg icas from=1.8n to=2.1n
let cas_mid = (cas_off + cas_on) / 2
meas tran gate_cross when xdrv.gate_out=$&level50 fall=1 from=1.1n
meas tran cas_cross when icas=$&cas_mid rise=1 from=1.1n
let main_path_delay_ps = 1e12 * (cas_cross - gate_cross)

* off switch and settled step into the junction
let isw = @n.xdrv.xm10.nsg13_lv_pmos[ids]
meas tran switch_off avg isw from=2.8n to=3.1n
let off_switch_pct = 100 * abs(switch_off) / 4m
let ij = i(v.xvcsel.vjunction)
meas tran ij_low avg ij from=0.8n to=1.1n
meas tran ij_high avg ij from=1.8n to=2.1n
let step_ma = 1000 * (ij_high - ij_low)
meas tran ivddh_avg avg i(vvddh) from=0.8n to=6.7n
let ivddh_ma = -1000 * ivddh_avg

print predrv_swing_v gate_fall_ps gate_rise_ps single_one_reach_pct single_zero_reach_pct
print main_path_delay_ps off_switch_pct step_ma ivddh_ma
.endc
.end
