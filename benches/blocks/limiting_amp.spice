limiting_amp bench: input_receiver and limiting_amp from a 10 Gb/s pattern into the pre-driver
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/input_receiver.spice
.include ../../build/xschem/limiting_amp.spice
.include ../../build/xschem/output_driver.spice
.include ../vcsel.spice
.param vdd=1.2 vddh=3.3

vsup vdd 0 {vdd}
vsup_ref vdd_ref 0 {vdd}
vvddh vddh 0 {vddh}
vvddh_dac vddh_dac 0 {vddh}
iref vdd_ref nbias 100u
xref nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* 400 mVppd open circuit, 50 ohm a side, board coupling caps
vsp sp 0 dc 0 pwl(
+ 0p 0 185p 0 215p -0.1 685p -0.1 715p 0.1 785p 0.1
+ 815p -0.1 1285p -0.1 1315p 0.1 1485p 0.1 1515p -0.1 1885p -0.1
+ 1915p 0.1 1985p 0.1 2015p -0.1 2085p -0.1 2115p 0.1 2185p 0.1
+ 2215p -0.1 2485p -0.1 2515p 0.1 2885p 0.1 2915p -0.1 3085p -0.1
+ 3115p 0.1 3185p 0.1 3215p -0.1 3485p -0.1 3515p 0.1 3585p 0.1
+ 3615p -0.1 3685p -0.1 3715p 0.1 3885p 0.1 3915p -0.1 4085p -0.1
+ 4115p 0.1 4385p 0.1 4415p -0.1 4485p -0.1 4515p 0.1 4585p 0.1
+ 4615p -0.1 4685p -0.1 4715p 0.1 4785p 0.1 4815p -0.1 4985p -0.1
+ 5015p 0.1 5485p 0.1 5515p -0.1 5585p -0.1 5615p 0.1 5685p 0.1
+ 5715p -0.1 6085p -0.1 6115p 0.1 6385p 0.1 6415p -0.1 6685p -0.1
+ 6715p 0.1 6785p 0.1 6815p -0.1 6985p -0.1 7015p 0.1 7085p 0.1
+ 7115p -0.1 7285p -0.1 7315p 0.1 7500p 0.1)
vsn sn 0 dc 0 pwl(
+ 0p 0 185p 0 215p 0.1 685p 0.1 715p -0.1 785p -0.1
+ 815p 0.1 1285p 0.1 1315p -0.1 1485p -0.1 1515p 0.1 1885p 0.1
+ 1915p -0.1 1985p -0.1 2015p 0.1 2085p 0.1 2115p -0.1 2185p -0.1
+ 2215p 0.1 2485p 0.1 2515p -0.1 2885p -0.1 2915p 0.1 3085p 0.1
+ 3115p -0.1 3185p -0.1 3215p 0.1 3485p 0.1 3515p -0.1 3585p -0.1
+ 3615p 0.1 3685p 0.1 3715p -0.1 3885p -0.1 3915p 0.1 4085p 0.1
+ 4115p -0.1 4385p -0.1 4415p 0.1 4485p 0.1 4515p -0.1 4585p -0.1
+ 4615p 0.1 4685p 0.1 4715p -0.1 4785p -0.1 4815p 0.1 4985p 0.1
+ 5015p -0.1 5485p -0.1 5515p 0.1 5585p 0.1 5615p -0.1 5685p -0.1
+ 5715p 0.1 6085p 0.1 6115p -0.1 6385p -0.1 6415p 0.1 6685p 0.1
+ 6715p -0.1 6785p -0.1 6815p 0.1 6985p 0.1 7015p -0.1 7085p -0.1
+ 7115p 0.1 7285p 0.1 7315p -0.1 7500p -0.1)
rsp sp ap 50
rsn sn an 50
cacp ap inp 100n
cacn an inn 100n

xrx inp inn rxp rxn nbias vdd 0 input_receiver
xla rxp rxn outp outn nbias vdd 0 limiting_amp

* wire estimates as in the top level
xwire_rxp rxp 0 cparasitic c=10f
xwire_rxn rxn 0 cparasitic c=10f
xwire_outp outp 0 cparasitic c=25f
xwire_outn outn 0 cparasitic c=25f

* next stage: the output driver with its dac and bias currents
iitail vddh_dac itail 4.0m
iibias vddh_dac ibias 4.05m
* the bias DAC's gate replica for the bias cascode: 50 uA and I_bias/64 through 4.8 kohm and a 1/64 diode
xrvcb vddh vcb_top 0 rppd w=2e-6 l=37.2e-6 b=0
xmvcb vcb vcb vcb_top vcb_top sg13_hv_pmos w=1.56u l=0.4u ng=1
ivcb vcb 0 113u
ivcn ib_vcn 0 100u
ivcp ib_vcp 0 100u
ikeep ib_keep 0 100u
xdrv outp outn out itail ibias vcb nbias ib_vcn ib_vcp ib_keep vddh vdd 0 output_driver
xvcsel out 0 vcsel

.options method=gear reltol=1e-4
.control
set num_threads=1
save inp inn rxp rxn outp outn nbias vdd i(vsup)
+ xrx.tail xla.tail1 xla.tail2 xla.mid_p xla.mid_n xla.pbias xla.nlow xdrv.ptail xdrv.pdrain_p xdrv.pdrain_n
+ @n.xrx.xm3.nsg13_lv_nmos[vsat] @n.xla.xm3.nsg13_lv_nmos[vsat] @n.xla.xm6.nsg13_lv_nmos[vsat]
+ @n.xdrv.xm5.nsg13_lv_nmos[vsat] @n.xdrv.xm3.nsg13_lv_nmos[ids] @n.xdrv.xm4.nsg13_lv_nmos[ids]
tran 1p 7.6n

* lv terminal pairs
let lv = vecmax(abs(rxn - inp))
let lv = max(lv, vecmax(abs(rxn - xrx.tail)))
let lv = max(lv, vecmax(abs(rxn)))
let lv = max(lv, vecmax(abs(inp - xrx.tail)))
let lv = max(lv, vecmax(abs(inp)))
let lv = max(lv, vecmax(abs(rxp - inn)))
let lv = max(lv, vecmax(abs(rxp - xrx.tail)))
let lv = max(lv, vecmax(abs(rxp)))
let lv = max(lv, vecmax(abs(inn - xrx.tail)))
let lv = max(lv, vecmax(abs(inn)))
let lv = max(lv, vecmax(abs(xrx.tail - nbias)))
let lv = max(lv, vecmax(abs(xrx.tail)))
let lv = max(lv, vecmax(abs(nbias)))
let lv = max(lv, vecmax(abs(xla.mid_n - rxp)))
let lv = max(lv, vecmax(abs(xla.mid_n - xla.tail1)))
let lv = max(lv, vecmax(abs(xla.mid_n)))
let lv = max(lv, vecmax(abs(rxp - xla.tail1)))
let lv = max(lv, vecmax(abs(xla.mid_p - rxn)))
let lv = max(lv, vecmax(abs(xla.mid_p - xla.tail1)))
let lv = max(lv, vecmax(abs(xla.mid_p)))
let lv = max(lv, vecmax(abs(rxn - xla.tail1)))
let lv = max(lv, vecmax(abs(xla.tail1 - xla.nlow)))
let lv = max(lv, vecmax(abs(xla.tail1)))
let lv = max(lv, vecmax(abs(outn - xla.mid_p)))
let lv = max(lv, vecmax(abs(outn - xla.tail2)))
let lv = max(lv, vecmax(abs(outn)))
let lv = max(lv, vecmax(abs(xla.mid_p - xla.tail2)))
let lv = max(lv, vecmax(abs(outp - xla.mid_n)))
let lv = max(lv, vecmax(abs(outp - xla.tail2)))
let lv = max(lv, vecmax(abs(outp)))
let lv = max(lv, vecmax(abs(xla.mid_n - xla.tail2)))
let lv = max(lv, vecmax(abs(xla.tail2 - xla.nlow)))
let lv = max(lv, vecmax(abs(xla.tail2)))
let lv = max(lv, vecmax(abs(xla.pbias - nbias)))
let lv = max(lv, vecmax(abs(xla.pbias)))
let lv = max(lv, vecmax(abs(xla.pbias - vdd)))
let lv = max(lv, vecmax(abs(xla.nlow - xla.pbias)))
let lv = max(lv, vecmax(abs(xla.nlow - vdd)))
let lv = max(lv, vecmax(abs(xla.nlow)))
let lv = max(lv, vecmax(abs(outp - xdrv.ptail)))
let lv = max(lv, vecmax(abs(outp - xdrv.pdrain_p)))
let lv = max(lv, vecmax(abs(outn - xdrv.ptail)))
let lv = max(lv, vecmax(abs(outn - xdrv.pdrain_n)))
let lv_stress_v = lv

let ui = 100p
let t0 = 200p
let tstart = t0 + 8*ui
let tstop = t0 + 72*ui
let vin = v(inp) - v(inn)
let od = v(outp) - v(outn)
meas tran pin_max max vin from=$&tstart to=$&tstop
meas tran pin_min min vin from=$&tstart to=$&tstop
let input_mvpp = 1000*(pin_max - pin_min)
meas tran iavg avg i(vsup) from=$&tstart to=$&tstop
let power_mw = -1000*iavg*vdd[0]
meas tran vhi max v(outp) from=$&tstart to=$&tstop
meas tran vlo min v(outp) from=$&tstart to=$&tstop
meas tran vsupply avg v(vdd) from=$&tstart to=$&tstop
let headroom_mv = 1000*(vsupply - vhi)
let low_level_v = vlo

* tail margin, vds - vdsat over the run
let vsat_rx = @n.xrx.xm3.nsg13_lv_nmos[vsat]
let vsat_first = @n.xla.xm3.nsg13_lv_nmos[vsat]
let vsat_second = @n.xla.xm6.nsg13_lv_nmos[vsat]
let vsat_predriver = @n.xdrv.xm5.nsg13_lv_nmos[vsat]
meas tran m_rx min vsat_rx from=$&tstart to=$&tstop
meas tran m_first min vsat_first from=$&tstart to=$&tstop
meas tran m_second min vsat_second from=$&tstart to=$&tstop
meas tran m_predriver min vsat_predriver from=$&tstart to=$&tstop
let tail_rx_mv = 1000*m_rx
let tail_first_mv = 1000*m_first
let tail_second_mv = 1000*m_second
let predriver_tail_mv = 1000*m_predriver

* crossing spread
let ncross = 30
let tc = vector(ncross)
meas tran c1 when od=0 cross=1 from=$&tstart
let j = 1
while j <= ncross
  meas tran c when od=0 cross=$&j from=$&tstart
  let tc[j-1] = c - c1 - floor((c - c1)/ui + 0.5)*ui
  let j = j + 1
end
let ddj_ps = 1e12*(vecmax(tc) - vecmin(tc))

* eye centre and pre-driver split on a uniform grid
let isplit = @n.xdrv.xm3.nsg13_lv_nmos[ids]/(@n.xdrv.xm3.nsg13_lv_nmos[ids] + @n.xdrv.xm4.nsg13_lv_nmos[ids])
let itot = @n.xdrv.xm3.nsg13_lv_nmos[ids] + @n.xdrv.xm4.nsg13_lv_nmos[ids]
linearize od isplit itot
let best = -10
let bestpp = 0
let split = 0
let predriver = 0
let ph = 0
while ph < 20
  let hi1 = 10
  let lo0 = -10
  let mx = -10
  let mn = 10
  let onmin = 1
  let totmin = 1
  let k = 8
  while k < 72
    let n = 200 + 100*k + 5*ph
    let s = od[n]
    if s > 0
      let hi1 = min(hi1, s)
      let onmin = min(onmin, isplit[n])
    else
      let lo0 = max(lo0, s)
      let onmin = min(onmin, 1 - isplit[n])
    end
    let totmin = min(totmin, itot[n])
    let mx = max(mx, s)
    let mn = min(mn, s)
    let k = k + 1
  end
  if hi1 - lo0 > best
    let best = hi1 - lo0
    let bestpp = mx - mn
  end
  if onmin > split
    let split = onmin
    let predriver = totmin
  end
  let ph = ph + 1
end
set eye_value = "$&best"
set pp_value = "$&bestpp"
set split_value = "$&split"
set predriver_value = "$&predriver"
setplot tran1
let output_mvpp = 1000*$pp_value
let eye_mv = 1000*$eye_value
let split_pct = 100*$split_value
let predriver_ma = 1000*$predriver_value

* 10 to 90% edges that complete within two bits
let lev = 0.4*$pp_value
let nlev = -lev
let rise_ps = 0
let fall_ps = 0
let j = 1
while j <= ncross
  meas tran c when od=0 cross=$&j from=$&tstart
  let tb = c - 2*ui
  let ta = c + 2*ui
  let tp = c + 5p
  meas tran after find od at=$&tp
  let a = 0
  let b = 0
  if after > 0
    meas tran a when od=$&nlev cross=last from=$&tb to=$&c
    meas tran b when od=$&lev cross=1 from=$&c to=$&ta
  else
    meas tran a when od=$&lev cross=last from=$&tb to=$&c
    meas tran b when od=$&nlev cross=1 from=$&c to=$&ta
  end
  if a > 0
    if b > 0
      if after > 0
        let rise_ps = max(rise_ps, 1e12*(b - a))
      else
        let fall_ps = max(fall_ps, 1e12*(b - a))
      end
    end
  end
  let j = j + 1
end

print input_mvpp
print output_mvpp
print eye_mv
print low_level_v
print headroom_mv
print power_mw
print lv_stress_v
print ddj_ps
print rise_ps
print fall_ps
print split_pct
print predriver_ma
print tail_rx_mv
print tail_first_mv
print tail_second_mv
print predriver_tail_mv

* iref absent: every cml output must rest below vdd
alter iref dc=0
op
let rest = vector(4)
let rest[0] = v(rxp)
let rest[1] = v(rxn)
let rest[2] = v(outp)
let rest[3] = v(outn)
let noiref_headroom_mv = 1000*(v(vdd) - vecmax(rest))
print noiref_headroom_mv
.endc
.end
