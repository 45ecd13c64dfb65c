* output_driver bias loops: the swing loop and the off-level regulator, each given a 10% step on its reference
.include vcsel.spice
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* reference diode with a 10% step at 200 ns, which moves the swing reference
inbias vdd nbias pwl(0 100u 200n 100u 201n 110u)
xmnbias nbias nbias 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
iitail vddh itail 4.0m
iibias vddh ibias 2.5m
* the bias DAC's gate replica for the bias cascode: 50 uA and I_bias/64 through 4.8 kohm and a 1/64 diode
xrvcb vddh vcb_top 0 rppd w=2e-6 l=37.2e-6 b=0
xmvcb vcb vcb vcb_top vcb_top sg13_hv_pmos w=1.56u l=0.4u ng=1
ivcb vcb 0 89u
ivcn ib_vcn 0 100u
* steering cascode bias (45 uA from the reference and 62.5 uA from the DAC's room leg at 4.0 mA) with a 10% step at
* 600 ns, which moves the switch tail and so the off-level reference
ivcp ib_vcp 0 pwl(0 107.5u 600n 107.5u 601n 118.25u)
ikeep ib_keep 0 100u

* out switch held on
vdp dp 0 {vdd-0.04}
vdn dn 0 {vdd-0.64}

xdrv dp dn out itail ibias vcb nbias ib_vcn ib_vcp ib_keep vddh vdd 0 output_driver
xvcsel out 0 vcsel vf_offset=0

.control
set num_threads=1
save xdrv.load_top xdrv.gate_out itail
tran 0.1n 1000n

* swing loop: the on gate's drop under load_top
let drop = xdrv.load_top - xdrv.gate_out
meas tran drop0 avg drop from=150n to=199n
meas tran drop1 avg drop from=500n to=590n
let sense = (drop1 - drop0) / abs(drop1 - drop0)
let beyond = sense * (drop - drop1)
meas tran drop_beyond max beyond from=201n to=590n
let swing_step_mv = 1000 * (drop1 - drop0)
* a monotonic settling reads 0, not the small negative residue of the final average
let swing_overshoot_pct = 100 * (drop_beyond + abs(drop_beyond)) / 2 / abs(drop1 - drop0)

* off-level regulator: load_top following the switch tail
meas tran top0 avg xdrv.load_top from=550n to=599n
meas tran top1 avg xdrv.load_top from=900n to=990n
let sense = (top1 - top0) / abs(top1 - top0)
let beyond = sense * (xdrv.load_top - top1)
meas tran top_beyond max beyond from=601n to=990n
meas tran tail0 avg itail from=550n to=599n
meas tran tail1 avg itail from=900n to=990n
let tail_step_mv = 1000 * (tail1 - tail0)
let top_step_mv = 1000 * (top1 - top0)
let offlevel_overshoot_pct = 100 * (top_beyond + abs(top_beyond)) / 2 / abs(top1 - top0)
print swing_step_mv swing_overshoot_pct tail_step_mv top_step_mv offlevel_overshoot_pct
.endc
.end
