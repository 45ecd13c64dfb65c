bias_dac block bench: transfer, dnl, compliance and lv stress
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/reference.spice
.include ../../build/xschem/bias_dac.spice
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* host reference, 1 Mohm source resistance
iref 0 iref 100u
rref iref 0 1meg

* code pins through 1 kohm
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vm4 m4 0 0
vm5 m5 0 0
rm0 m0 bias0 1k
rm1 m1 bias1 1k
rm2 m2 bias2 1k
rm3 m3 bias3 1k
rm4 m4 bias4 1k
rm5 m5 bias5 1k

* reference sinks into driver diode estimates
vvcn ib_vcn 0 {vddh-0.7}
vvcp ib_vcp 0 {vddh-0.7}
vkeep ib_keep 0 {vddh-0.7}

* out cascode source in the output driver
vtail iout 0 {vddh-0.4}

xref iref nbias ib_vcn ib_vcp ib_keep vcasn vdd vddh 0 reference
xdac bias0 bias1 bias2 bias3 bias4 bias5 nbias iout vcb vcasn vddh 0 bias_dac

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b)) / 2
* results live in the const plot
let vd = 0
let vh = 0
let stress = 0
let c = 0
let b = 0
let k = 0
let bit = 0
let lev = 0
let ivh = 0
let ivd = 0
let iout_c0_ma = 0
let iout_c1_ma = 0
let iout_c27_ma = 0
let iout_c63_ma = 0
let lsb = 0
let lsb_ua = 0
let dnl_max_lsb = 0
let step_min_ua = 0
let vt = 0
let iout_c27_high_ma = 0
let iout_c27_low_ma = 0
let compliance_pct = 0
let ivddh_c27_ma = 0
let ivdd_c27_ma = 0
let iout_vdd_off_ua = 0
let iout_iref_off_ua = 0
let lv_stress_v = 0
let icode = vector(64)
let steps = vector(63)

op
let vd = v(vdd)
let vh = v(vddh)

* every code with the cascode source 0.4 V below vddh
let c = 0
while c < 64
  let b = c
  let k = 0
  foreach src vm0 vm1 vm2 vm3 vm4 vm5
    let bit = b - 2 * floor(b / 2)
    let b = floor(b / 2)
    let lev = bit * vd
    alter $src dc = $&lev
  end
  op
  let icode[c] = i(vtail)
  foreach e v(nbias) v(xref.ib_vcn_low) v(xref.ib_vcp_low) v(xref.ib_keep_low) v(xref.ib_vcn_low)-v(nbias) v(xdac.sum) v(xdac.sum)-v(nbias) v(xdac.sum)-v(xdac.tap0) v(xdac.sum)-v(xdac.tap5) v(bias0) v(bias5) v(bias0)-v(xdac.tap0) v(bias5)-v(xdac.tap5) v(vddh)-v(xdac.pgate) v(vddh)-v(iout) v(xdac.pgate)-v(iout)
    let stress = mx(stress, abs($e))
  end
  if c = 27
    let ivh = -i(vddh)
    let ivd = -i(vdd)
  end
  let c = c + 1
end

let iout_c0_ma = icode[0] * 1e3
let iout_c1_ma = icode[1] * 1e3
let iout_c27_ma = icode[27] * 1e3
let iout_c63_ma = icode[63] * 1e3
let lsb = (icode[63] - icode[0]) / 63
let lsb_ua = lsb * 1e6
let steps = icode[1,63] - icode[0,62]
let dnl_max_lsb = vecmax(abs(steps / lsb - 1))
let step_min_ua = vecmin(steps) * 1e6
let ivddh_c27_ma = ivh * 1e3
let ivdd_c27_ma = ivd * 1e3

* code 27 with the cascode source 0.3 and 0.6 V below vddh
let lev = vd
alter vm0 dc = $&lev
alter vm1 dc = $&lev
alter vm2 dc = 0
alter vm3 dc = $&lev
alter vm4 dc = $&lev
alter vm5 dc = 0
let vt = vh - 0.3
alter vtail dc = $&vt
op
let iout_c27_high_ma = i(vtail) * 1e3
let vt = vh - 0.6
alter vtail dc = $&vt
op
let iout_c27_low_ma = i(vtail) * 1e3
let compliance_pct = 100 * abs(iout_c27_high_ma - iout_c27_low_ma) / iout_c27_ma

* vdd down with iref present, then iref absent with vdd up
alter vm0 dc = 0
alter vm1 dc = 0
alter vm3 dc = 0
alter vm4 dc = 0
alter vdd dc = 0
op
let iout_vdd_off_ua = i(vtail) * 1e6
foreach e v(nbias) v(xref.ib_vcn_low) v(xdac.sum) v(xdac.sum)-v(nbias) v(vddh)-v(xdac.pgate) v(vddh)-v(iout) v(xdac.pgate)-v(iout)
  let stress = mx(stress, abs($e))
end
alter vdd dc = $&vd
alter vm0 dc = $&vd
alter vm1 dc = $&vd
alter vm2 dc = $&vd
alter vm3 dc = $&vd
alter vm4 dc = $&vd
alter vm5 dc = $&vd
alter iref dc = 0
op
let iout_iref_off_ua = i(vtail) * 1e6
foreach e v(nbias) v(xref.ib_vcn_low) v(xdac.sum) v(xdac.sum)-v(nbias) v(xdac.sum)-v(xdac.tap5) v(bias5) v(bias5)-v(xdac.tap5) v(vddh)-v(xdac.pgate) v(vddh)-v(iout) v(xdac.pgate)-v(iout)
  let stress = mx(stress, abs($e))
end
let lv_stress_v = stress

echo lsb_ua is the end-point slope, codes 0 to 63
print iout_c0_ma iout_c1_ma iout_c27_ma iout_c63_ma
print lsb_ua dnl_max_lsb step_min_ua
print iout_c27_high_ma iout_c27_low_ma compliance_pct
print ivddh_c27_ma ivdd_c27_ma
print iout_vdd_off_ua iout_iref_off_ua
print lv_stress_v
.endc
.end
