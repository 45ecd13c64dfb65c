* mod_dac output current at codes 0 to 63 into a steering tail held near vddh - 0.45 V
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* reference diode as the reference block draws it
iref 0 nbias 100u
xmref nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* the reference's cascode gate: one lv and one hv gate-source voltage above ground
icasn vddh vcasn 50u
xmcasn vcasn vcasn stack 0 sg13_hv_nmos w=20u l=0.45u ng=2 m=1
xmstack stack stack 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1

* code pins through 1 kohm
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
vm4 m4 0 0
vm5 m5 0 0
rm0 m0 mod0 1k
rm1 m1 mod1 1k
rm2 m2 mod2 1k
rm3 m3 mod3 1k
rm4 m4 mod4 1k
rm5 m5 mod5 1k

* steering tail, 0.6 V below vddh behind 40 ohm, so about 0.44 V below at 4 mA
vtail tail 0 {vddh-0.6}
rtail iout tail 40

* the output driver's cascode replica on vcp, with the reference block's 45 uA sink
xrvcp vddh vcp_top 0 rppd w=2e-6 l=31.1e-6 m=1 b=0
xmvcp vcp vcp vcp_top vcp_top sg13_hv_pmos w=4.5u l=0.4u ng=1 m=1
ivcp vcp 0 45u

xdut mod0 mod1 mod2 mod3 mod4 mod5 nbias iout vcasn vcp vddh 0 mod_dac

.control
set num_threads=1
* results live in the const plot
let logic_high = 0
let vddh_level = 0
let vdrop40 = 0
foreach code 0 1 31 32 39 40 41 63
  let i$code = 0
end

op
let logic_high = v(vdd)
let vddh_level = v(vddh)

* code pins bit by bit, lowest first
foreach code 0 1 31 32 39 40 41 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2 * floor(rest / 2)) * logic_high
    let rest = floor(rest / 2)
    alter vm$bit dc = $&level
  end
  op
  let i$code = i(vtail)
  if $code = 40
    let vdrop40 = vddh_level - v(iout)
  end
end

let lsb = (i63 - i0) / 63
let iout_c1_ua = i1 * 1e6
let iout_c40_ma = i40 * 1e3
let iout_c63_ma = i63 * 1e3
let lsb_ua = lsb * 1e6
let step_c40_ua = (i41 - i39) / 2 * 1e6
let dnl_c32_lsb = (i32 - i31) / lsb - 1
let headroom_c40_v = vdrop40
print iout_c1_ua iout_c40_ma iout_c63_ma lsb_ua step_c40_ua dnl_c32_lsb headroom_c40_v
.endc
.end
