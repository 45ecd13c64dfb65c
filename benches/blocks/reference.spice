reference block bench: nbias, sink currents and lv stress
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/reference.spice
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* host reference, 1 Mohm source resistance
iref 0 iref 100u
rref iref 0 1meg

* sink ports held at 0.7 V first
vvcn ib_vcn 0 0.7
vvcp ib_vcp 0 0.7
vkeep ib_keep 0 0.7

xref iref nbias ib_vcn ib_vcp ib_keep vcasn vdd vddh 0 reference

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b)) / 2
* results live in the const plot
let vd = 0
let vh = 0
let stress = 0
let nbias_v = 0
let iref_pin_v = 0
let vcasn_v = 0
let ivcn_low_ua = 0
let ivcp_low_ua = 0
let ikeep_low_ua = 0
let drain_low_v = 0
let ivcn_high_ua = 0
let ivcp_high_ua = 0
let ikeep_high_ua = 0
let drain_high_v = 0
let isink_vdd_off_ua = 0
let isink_iref_off_ua = 0
let lv_stress_v = 0

op
let vd = v(vdd)
let vh = v(vddh)
let nbias_v = v(nbias)
let iref_pin_v = v(iref)
let vcasn_v = v(vcasn)
let ivcn_low_ua = -i(vvcn) * 1e6
let ivcp_low_ua = -i(vvcp) * 1e6
let ikeep_low_ua = -i(vkeep) * 1e6
let drain_low_v = v(xref.ib_vcn_low)
foreach e v(nbias) v(xref.ib_vcn_low) v(xref.ib_vcp_low) v(xref.ib_keep_low) v(xref.ib_vcn_low)-v(nbias) v(xref.pvc_low) v(xref.stack)
  let stress = mx(stress, abs($e))
end

* ports at vddh
alter vvcn dc = $&vh
alter vvcp dc = $&vh
alter vkeep dc = $&vh
op
let ivcn_high_ua = -i(vvcn) * 1e6
let ivcp_high_ua = -i(vvcp) * 1e6
let ikeep_high_ua = -i(vkeep) * 1e6
let drain_high_v = v(xref.ib_vcn_low)
foreach e v(nbias) v(xref.ib_vcn_low) v(xref.ib_vcp_low) v(xref.ib_keep_low) v(xref.ib_vcn_low)-v(nbias) v(xref.pvc_low) v(xref.stack)
  let stress = mx(stress, abs($e))
end

* vdd down with iref present
alter vdd dc = 0
op
let isink_vdd_off_ua = -(i(vvcn) + i(vvcp) + i(vkeep)) * 1e6
foreach e v(nbias) v(xref.ib_vcn_low) v(xref.ib_vcp_low) v(xref.ib_keep_low) v(xref.ib_vcn_low)-v(nbias) v(xref.pvc_low) v(xref.stack)
  let stress = mx(stress, abs($e))
end

* iref absent with vdd up
alter vdd dc = $&vd
alter iref dc = 0
op
let isink_iref_off_ua = -(i(vvcn) + i(vvcp) + i(vkeep)) * 1e6
foreach e v(nbias) v(xref.ib_vcn_low) v(xref.ib_vcp_low) v(xref.ib_keep_low) v(xref.ib_vcn_low)-v(nbias) v(xref.pvc_low) v(xref.stack)
  let stress = mx(stress, abs($e))
end
let lv_stress_v = stress

print nbias_v iref_pin_v vcasn_v
print ivcn_low_ua ivcp_low_ua ikeep_low_ua drain_low_v
print ivcn_high_ua ivcp_high_ua ikeep_high_ua drain_high_v
print isink_vdd_off_ua isink_iref_off_ua
print lv_stress_v
.endc
.end
