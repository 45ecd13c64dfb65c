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
iibias vddh_dac ibias 4.05m
ivcn ib_vcn 0 100u
ivcp ib_vcp 0 100u
ikeep ib_keep 0 100u

* limiting amplifier levels, 50 ohm a side, 35 ps edges
vcm cm 0 {vdd-0.24}
vdatp sp cm pwl(
+ 0p 0.2 82.5p 0.2 117.5p -0.2 382.5p -0.2 417.5p 0.2 482.5p 0.2 517.5p -0.2 682.5p -0.2 717.5p 0.2
+ 1182.5p 0.2 1217.5p -0.2 1282.5p -0.2 1317.5p 0.2 1682.5p 0.2 1717.5p -0.2 1882.5p -0.2 1917.5p 0.2
+ 1982.5p 0.2 2017.5p -0.2 2082.5p -0.2 2117.5p 0.2 2382.5p 0.2 2417.5p -0.2 2882.5p -0.2 2917.5p 0.2
+ 3082.5p 0.2 3117.5p -0.2 3182.5p -0.2 3217.5p 0.2 3582.5p 0.2 3617.5p -0.2 3882.5p -0.2 3917.5p 0.2
+ 3982.5p 0.2 4017.5p -0.2 4182.5p -0.2 4217.5p 0.2 4682.5p 0.2 4717.5p -0.2 4782.5p -0.2 4817.5p 0.2
+ 4982.5p 0.2 5017.5p -0.2 5282.5p -0.2 5317.5p 0.2 5682.5p 0.2 5717.5p -0.2 5782.5p -0.2 5817.5p 0.2
+ 5882.5p 0.2 5917.5p -0.2
+ )
vdatn sn cm pwl(
+ 0p -0.2 82.5p -0.2 117.5p 0.2 382.5p 0.2 417.5p -0.2 482.5p -0.2 517.5p 0.2 682.5p 0.2 717.5p -0.2
+ 1182.5p -0.2 1217.5p 0.2 1282.5p 0.2 1317.5p -0.2 1682.5p -0.2 1717.5p 0.2 1882.5p 0.2 1917.5p -0.2
+ 1982.5p -0.2 2017.5p 0.2 2082.5p 0.2 2117.5p -0.2 2382.5p -0.2 2417.5p 0.2 2882.5p 0.2 2917.5p -0.2
+ 3082.5p -0.2 3117.5p 0.2 3182.5p 0.2 3217.5p -0.2 3582.5p -0.2 3617.5p 0.2 3882.5p 0.2 3917.5p -0.2
+ 3982.5p -0.2 4017.5p 0.2 4182.5p 0.2 4217.5p -0.2 4682.5p -0.2 4717.5p 0.2 4782.5p 0.2 4817.5p -0.2
+ 4982.5p -0.2 5017.5p 0.2 5282.5p 0.2 5317.5p -0.2 5682.5p -0.2 5717.5p 0.2 5782.5p 0.2 5817.5p -0.2
+ 5882.5p -0.2 5917.5p 0.2
+ )
rdp sp dp 50
rdn sn dn 50

xdrv dp dn out itail ibias nbias ib_vcn ib_vcp ib_keep vddh 0 output_driver
xvcsel out 0 vcsel vf_offset={vf_offset}

.control
set num_threads=1
save out itail ibias dp dn nbias vddh vdd i(vvddh) i(v.xvcsel.vjunction)
+ xdrv.gate_out xdrv.gate_dummy xdrv.ptail xdrv.pdrain_p xdrv.pdrain_n xdrv.vcn_low
+ xdrv.drain_dummy xdrv.dummy_load xdrv.vcn ib_vcp
tran 1p 6.1n

* lv terminal pairs
let lv = vecmax(abs(xdrv.ptail - nbias))
let lv = max(lv, vecmax(abs(xdrv.ptail)))
let lv = max(lv, vecmax(abs(nbias)))
let lv = max(lv, vecmax(abs(xdrv.pdrain_p - dp)))
let lv = max(lv, vecmax(abs(xdrv.pdrain_p - xdrv.ptail)))
let lv = max(lv, vecmax(abs(xdrv.pdrain_p)))
let lv = max(lv, vecmax(abs(dp - xdrv.ptail)))
let lv = max(lv, vecmax(abs(dp)))
let lv = max(lv, vecmax(abs(xdrv.pdrain_n - dn)))
let lv = max(lv, vecmax(abs(xdrv.pdrain_n - xdrv.ptail)))
let lv = max(lv, vecmax(abs(xdrv.pdrain_n)))
let lv = max(lv, vecmax(abs(dn - xdrv.ptail)))
let lv = max(lv, vecmax(abs(dn)))
let lv = max(lv, vecmax(abs(xdrv.vcn_low)))
let lv = max(lv, vecmax(abs(ibias - xdrv.gate_out)))
let lv = max(lv, vecmax(abs(ibias - itail)))
let lv = max(lv, vecmax(abs(itail - xdrv.gate_out)))
let lv = max(lv, vecmax(abs(xdrv.drain_dummy - xdrv.gate_dummy)))
let lv = max(lv, vecmax(abs(xdrv.drain_dummy - itail)))
let lv = max(lv, vecmax(abs(itail - xdrv.gate_dummy)))

meas tran itail_max max v(itail) from=1n to=6.1n
meas tran gate_max max xdrv.gate_out from=1n to=6.1n
meas tran gate_min min xdrv.gate_out from=1n to=6.1n
meas tran ivddh_avg avg i(vvddh) from=1n to=6.1n
let itail_vsd_min_v = vddh[0] - itail_max
let predrv_swing_v = gate_max - gate_min
let ivddh_ma = -1000 * ivddh_avg
let lv_stress_v = lv

print predrv_swing_v itail_vsd_min_v ivddh_ma lv_stress_v

* eye centre over bits 10 to 57
let ij = i(v.xvcsel.vjunction)
linearize ij
compose bits values 1 0 0 0 1 0 0 1 1 1 1 1 0 1 1 1 1 0 0 1 0 1 1 1 0 0 0 0 0 1 1 0 1 1 1 1 0 0 0 1 0 0 1 1 1 1 1 0 1 1 0 0 0 1 1 1 1 0 1 0 0
let best = -1
let best_phase = 0
let phase = 0
while phase < 300
  let onemin = 1
  let zeromax = -1
  let k = 10
  while k < 58
    let sample = ij[k * 100 + phase]
    if bits[k] > 0.5
      let onemin = min(onemin, sample)
    else
      let zeromax = max(zeromax, sample)
    end
    let k = k + 1
  end
  if onemin - zeromax > best
    let best = onemin - zeromax
    let best_phase = phase
  end
  let phase = phase + 5
end
let onesum = 0
let ones = 0
let zerosum = 0
let zeros = 0
let k = 10
while k < 58
  let sample = ij[k * 100 + best_phase]
  if bits[k] > 0.5
    let onesum = onesum + sample
    let ones = ones + 1
  else
    let zerosum = zerosum + sample
    let zeros = zeros + 1
  end
  let k = k + 1
end
let ij_high_ma = 1000 * onesum / ones
let ij_low_ma = 1000 * zerosum / zeros
let mod_ma = ij_high_ma - ij_low_ma
let eye_height_ma = 1000 * best
let level20 = (0.8 * ij_low_ma + 0.2 * ij_high_ma) / 1000
let level80 = (0.2 * ij_low_ma + 0.8 * ij_high_ma) / 1000
meas tran rise20 when ij=$&level20 rise=1 td=4.15n
meas tran rise80 when ij=$&level80 rise=1 td=4.15n
meas tran fall80 when ij=$&level80 fall=1 td=3.5n
meas tran fall20 when ij=$&level20 fall=1 td=3.5n
let rise_ps = 1e12 * (rise80 - rise20)
let fall_ps = 1e12 * (fall20 - fall80)

print ij_high_ma ij_low_ma mod_ma eye_height_ma rise_ps fall_ps
.endc
.end
