input_receiver bench: receiver from a 10 Gb/s pattern into the limiting amplifier
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/input_receiver.spice
.include ../../build/xschem/limiting_amp.spice
.param vdd=1.2 vddh=3.3

vsup vdd 0 {vdd}
vsup_next vdd_next 0 {vdd}
vsup_ref vdd_ref 0 {vdd}
iref vdd_ref nbias 100u
xref nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* 400 mVppd open circuit, 50 ohm a side, board coupling caps
vsp sp 0 dc 0 ac 0.5 pwl(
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
vsn sn 0 dc 0 ac -0.5 pwl(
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

xrx inp inn outp outn nbias vdd 0 input_receiver

* next stage: the limiting amplifier on its own supply
* pre-driver input estimate, 460 fF a side from its gate charge over 0.4 V
xwire_p outp 0 cparasitic c=10f
xwire_n outn 0 cparasitic c=10f
xla outp outn lap lan nbias vdd_next 0 limiting_amp
clap lap 0 460f
clan lan 0 460f

.options method=gear reltol=1e-4
.control
set num_threads=1
save inp inn outp outn nbias vdd i(vsup) xrx.tail @n.xrx.xm3.nsg13_lv_nmos[vsat]
tran 1p 7.6n

* lv terminal pairs
let lv = vecmax(abs(outn - inp))
let lv = max(lv, vecmax(abs(outn - xrx.tail)))
let lv = max(lv, vecmax(abs(outn)))
let lv = max(lv, vecmax(abs(inp - xrx.tail)))
let lv = max(lv, vecmax(abs(inp)))
let lv = max(lv, vecmax(abs(outp - inn)))
let lv = max(lv, vecmax(abs(outp - xrx.tail)))
let lv = max(lv, vecmax(abs(outp)))
let lv = max(lv, vecmax(abs(inn - xrx.tail)))
let lv = max(lv, vecmax(abs(inn)))
let lv = max(lv, vecmax(abs(xrx.tail - nbias)))
let lv = max(lv, vecmax(abs(xrx.tail)))
let lv = max(lv, vecmax(abs(nbias)))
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
meas tran od_max max od from=$&tstart to=$&tstop
meas tran od_min min od from=$&tstart to=$&tstop
let output_mvpp = 1000*(od_max - od_min)
meas tran iavg avg i(vsup) from=$&tstart to=$&tstop
let power_mw = -1000*iavg*vdd[0]
meas tran vhi max v(outp) from=$&tstart to=$&tstop
let headroom_mv = 1000*(vdd[0] - vhi)

* tail margin, vds - vdsat over the run
let vsat_rx = @n.xrx.xm3.nsg13_lv_nmos[vsat]
meas tran m_rx min vsat_rx from=$&tstart to=$&tstop
let tail_rx_mv = 1000*m_rx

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

print input_mvpp
print output_mvpp
print headroom_mv
print power_mw
print lv_stress_v
print ddj_ps
print tail_rx_mv

* small-signal gain from pins to outputs
ac dec 40 1e8 1e11
let gain = abs(v(outp) - v(outn))/abs(v(inp) - v(inn))
meas ac gain_dc find gain at=1e8
let g3 = gain_dc/sqrt(2)
meas ac bw when gain=g3 fall=1
let bw_ghz = bw/1e9
print gain_dc
print bw_ghz

* iref absent: outputs must rest below vdd
alter iref dc=0
op
let noiref_headroom_mv = 1000*(v(vdd) - max(v(outp), v(outn)))
print noiref_headroom_mv
.endc
.end
