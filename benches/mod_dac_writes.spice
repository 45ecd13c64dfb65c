* mod_dac code writes from CMOS drivers: 42 to 63, 63 to 21 and 21 to 63
.param vdd=1.2 vddh=3.3
.options method=gear reltol=1e-4
* pivrel 1e-2: at tt the default 1e-3 lets the solver reorder the extracted DAC's matrix around small pivots, which
* fills it in to 410 thousand entries (0.2 s a factor, hours for the run); 1e-2 keeps the fill under a thousand
.options pivrel=1e-2

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* host reference current into the reference block, its sinks into 1 V drops as the output driver's diodes give, and
* ib_vcp into the output driver's cascode replica, which the DAC's room leg also pulls on
iiref 0 iref 100u
riref iref 0 10meg
xref iref nbias ib_vcn ib_vcp ib_keep vcasn vdd vddh 0 reference
rvcn vddh ib_vcn 10k
xrvcp vddh vcp_top 0 rppd w=2e-6 l=31.1e-6 m=1 b=0
xmvcp ib_vcp ib_vcp vcp_top vcp_top sg13_hv_pmos w=4.5u l=0.4u ng=1 m=1
rkeep vddh ib_keep 10k

* each code pin from a CMOS buffer on vdd, its input switched with 100 ps edges. Even bits rise at 2 ns and stay
* high; odd bits stay high, fall at 10 ns and rise again at 18 ns
vcode0 in0 0 pwl(0 0 2n 0 2.1n {vdd})
vcode1 in1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 18n 0 18.1n {vdd})
vcode2 in2 0 pwl(0 0 2n 0 2.1n {vdd})
vcode3 in3 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 18n 0 18.1n {vdd})
vcode4 in4 0 pwl(0 0 2n 0 2.1n {vdd})
vcode5 in5 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 18n 0 18.1n {vdd})
xbuffer0 mod0 in0 vdd 0 sg13g2_buf_2
xbuffer1 mod1 in1 vdd 0 sg13g2_buf_2
xbuffer2 mod2 in2 vdd 0 sg13g2_buf_2
xbuffer3 mod3 in3 vdd 0 sg13g2_buf_2
xbuffer4 mod4 in4 vdd 0 sg13g2_buf_2
xbuffer5 mod5 in5 vdd 0 sg13g2_buf_2

* steering tail, 0.6 V below vddh behind 40 ohm
vtail tail 0 {vddh-0.6}
rtail iout tail 40

xdut mod0 mod1 mod2 mod3 mod4 mod5 nbias iout vcasn ib_vcp vddh 0 mod_dac

* every terminal of an sg13_lv device, for the post script
.save
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(mod0) v(mod1) v(mod2) v(mod3) v(mod4) v(mod5) v(vdd) v(vddh)
+ v(iout) v(nbias) v(xbuffer0.net1) v(xbuffer1.net1) v(xbuffer2.net1) v(xbuffer3.net1) v(xbuffer4.net1)
+ v(xbuffer5.net1) v(xdut.gate0) v(xdut.gate1) v(xdut.gate2) v(xdut.gate3) v(xdut.gate4) v(xdut.gate5)
+ v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.sum) v(xdut.nunit)
+ v(xdut.pgate) v(xdut.room_top) v(xdut.pcopy_low) v(xref.stack) v(xref.pvc_low) v(xref.ib_vcn_low) v(xref.ib_vcp_low)
+ v(xref.ib_keep_low)

.control
set num_threads=1
tran 2p 26n
write mod_dac_writes.raw
.endc

.end
