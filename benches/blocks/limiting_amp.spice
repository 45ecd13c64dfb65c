limiting_amp bench: input_receiver and limiting_amp from a 10 Gb/s pattern
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/input_receiver.spice
.include ../../build/xschem/limiting_amp.spice
.param vdd=1.2 vddh=3.3

vsup vdd 0 {vdd}
iref vdd nbias 100u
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

* next stage estimate: pre-driver lv pair 150f plus 20f wire
cop outp 0 170f
con outn 0 170f

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1p 7.6n

let st1 = vecmax(abs(v(rxn)-v(inp)))
let st2 = vecmax(abs(v(rxn)-v(xrx.tail)))
let st3 = vecmax(abs(v(rxn)-0))
let st4 = vecmax(abs(v(inp)-v(xrx.tail)))
let st5 = vecmax(abs(v(inp)-0))
let st6 = vecmax(abs(v(xrx.tail)-0))
let st7 = vecmax(abs(v(rxp)-v(inn)))
let st8 = vecmax(abs(v(rxp)-v(xrx.tail)))
let st9 = vecmax(abs(v(rxp)-0))
let st10 = vecmax(abs(v(inn)-v(xrx.tail)))
let st11 = vecmax(abs(v(inn)-0))
let st12 = vecmax(abs(v(xrx.tail)-0))
let st13 = vecmax(abs(v(xrx.tail)-v(nbias)))
let st14 = vecmax(abs(v(xrx.tail)-0))
let st15 = vecmax(abs(v(xrx.tail)-0))
let st16 = vecmax(abs(v(nbias)-0))
let st17 = vecmax(abs(v(nbias)-0))
let st18 = vecmax(abs(v(xla.mid_n)-v(rxp)))
let st19 = vecmax(abs(v(xla.mid_n)-v(xla.tail1)))
let st20 = vecmax(abs(v(xla.mid_n)-0))
let st21 = vecmax(abs(v(rxp)-v(xla.tail1)))
let st22 = vecmax(abs(v(rxp)-0))
let st23 = vecmax(abs(v(xla.tail1)-0))
let st24 = vecmax(abs(v(xla.mid_p)-v(rxn)))
let st25 = vecmax(abs(v(xla.mid_p)-v(xla.tail1)))
let st26 = vecmax(abs(v(xla.mid_p)-0))
let st27 = vecmax(abs(v(rxn)-v(xla.tail1)))
let st28 = vecmax(abs(v(rxn)-0))
let st29 = vecmax(abs(v(xla.tail1)-0))
let st30 = vecmax(abs(v(xla.tail1)-v(nbias)))
let st31 = vecmax(abs(v(xla.tail1)-0))
let st32 = vecmax(abs(v(xla.tail1)-0))
let st33 = vecmax(abs(v(nbias)-0))
let st34 = vecmax(abs(v(nbias)-0))
let st35 = vecmax(abs(v(outn)-v(xla.mid_p)))
let st36 = vecmax(abs(v(outn)-v(xla.tail2)))
let st37 = vecmax(abs(v(outn)-0))
let st38 = vecmax(abs(v(xla.mid_p)-v(xla.tail2)))
let st39 = vecmax(abs(v(xla.mid_p)-0))
let st40 = vecmax(abs(v(xla.tail2)-0))
let st41 = vecmax(abs(v(outp)-v(xla.mid_n)))
let st42 = vecmax(abs(v(outp)-v(xla.tail2)))
let st43 = vecmax(abs(v(outp)-0))
let st44 = vecmax(abs(v(xla.mid_n)-v(xla.tail2)))
let st45 = vecmax(abs(v(xla.mid_n)-0))
let st46 = vecmax(abs(v(xla.tail2)-0))
let st47 = vecmax(abs(v(xla.tail2)-v(nbias)))
let st48 = vecmax(abs(v(xla.tail2)-0))
let st49 = vecmax(abs(v(xla.tail2)-0))
let st50 = vecmax(abs(v(nbias)-0))
let st51 = vecmax(abs(v(nbias)-0))
let st52 = vecmax(abs(v(nbias)-0))
let st53 = vecmax(abs(v(nbias)-0))
let st54 = vecmax(abs(v(nbias)-0))
let st55 = vecmax(abs(v(nbias)-0))
let stress = vector(55)
let stress[0] = st1
let stress[1] = st2
let stress[2] = st3
let stress[3] = st4
let stress[4] = st5
let stress[5] = st6
let stress[6] = st7
let stress[7] = st8
let stress[8] = st9
let stress[9] = st10
let stress[10] = st11
let stress[11] = st12
let stress[12] = st13
let stress[13] = st14
let stress[14] = st15
let stress[15] = st16
let stress[16] = st17
let stress[17] = st18
let stress[18] = st19
let stress[19] = st20
let stress[20] = st21
let stress[21] = st22
let stress[22] = st23
let stress[23] = st24
let stress[24] = st25
let stress[25] = st26
let stress[26] = st27
let stress[27] = st28
let stress[28] = st29
let stress[29] = st30
let stress[30] = st31
let stress[31] = st32
let stress[32] = st33
let stress[33] = st34
let stress[34] = st35
let stress[35] = st36
let stress[36] = st37
let stress[37] = st38
let stress[38] = st39
let stress[39] = st40
let stress[40] = st41
let stress[41] = st42
let stress[42] = st43
let stress[43] = st44
let stress[44] = st45
let stress[45] = st46
let stress[46] = st47
let stress[47] = st48
let stress[48] = st49
let stress[49] = st50
let stress[50] = st51
let stress[51] = st52
let stress[52] = st53
let stress[53] = st54
let stress[54] = st55
let lv_stress_v = vecmax(stress)

let ui = 100p
let t0 = 200p
let nbits = 72
let tstart = t0 + 8*ui
let tstop = t0 + nbits*ui
let vin = v(inp) - v(inn)
let od = v(outp) - v(outn)
meas tran pin_max max vin from=$&tstart to=$&tstop
meas tran pin_min min vin from=$&tstart to=$&tstop
let input_mvpp = 1000*(pin_max - pin_min)
meas tran iavg avg i(vsup) from=$&tstart to=$&tstop
let ivdd_ma = -1000*iavg
meas tran vhi max v(outp) from=$&tstart to=$&tstop
meas tran vsupply avg v(vdd) from=$&tstart to=$&tstop
let headroom_mv = 1000*(vsupply - vhi)

let nph = 20
let best = -10
let bestph = 0
let bestpp = 0
let ph = 0
while ph < nph
  let hi1 = 10
  let lo0 = -10
  let mx = -10
  let mn = 10
  let k = 8
  while k < nbits
    let ts = t0 + k*ui + ph*ui/nph
    meas tran s find od at=$&ts
    if s > 0
      if s < hi1
        let hi1 = s
      end
    else
      if s > lo0
        let lo0 = s
      end
    end
    if s > mx
      let mx = s
    end
    if s < mn
      let mn = s
    end
    let k = k + 1
  end
  if hi1 - lo0 > best
    let best = hi1 - lo0
    let bestph = ph
    let bestpp = mx - mn
  end
  let ph = ph + 1
end
let output_mvpp = 1000*bestpp
let eye_mv = 1000*best
let centre_ps = 1e12*bestph*ui/nph

let lev = 0.3*bestpp
let nlev = -lev
let ncross = 30
let tc = vector(ncross)
let trise = vector(ncross)
let j = 1
let nr = 0
let nf = 0
let tr_max = 0
let tr_min = 1
let tf_max = 0
let tf_min = 1
meas tran c1 when od=0 cross=1 from=$&tstart
while j <= ncross
  meas tran c when od=0 cross=$&j from=$&tstart
  let tc[j-1] = c - c1 - floor((c - c1)/ui + 0.5)*ui
  meas tran a when od=$&nlev cross=$&j from=$&tstart
  meas tran b when od=$&lev cross=$&j from=$&tstart
  let e = abs(b - a)
  if b > a
    if e > tr_max
      let tr_max = e
    end
    if e < tr_min
      let tr_min = e
    end
  else
    if e > tf_max
      let tf_max = e
    end
    if e < tf_min
      let tf_min = e
    end
  end
  let j = j + 1
end
let ddj_ps = 1e12*(vecmax(tc) - vecmin(tc))
let crossing_ps = 1e12*(c1 - t0 - floor((c1 - t0)/ui)*ui)


print input_mvpp
print output_mvpp
print eye_mv
print headroom_mv
print ivdd_ma
print lv_stress_v
print ddj_ps
let rise_ps = 1e12*tr_max
let fall_ps = 1e12*tf_max
print rise_ps
print fall_ps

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
