v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=dn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=itail}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -310 0 0 {name=p13 lab=vcb}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ib_vcn}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=ib_vcp}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ib_keep}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vddh}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
T {pre-driver} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 -340 0 0 {name=R2 w=40e-6 l=5.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -370 0 1 {name=l14 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 100 -310 0 1 {name=l15 sig_type=std_logic lab=gate_out}
T {34 ohm, 0.7 V swing, gate tau} 40 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -340 0 0 {name=R3 w=40e-6 l=5.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -370 0 1 {name=l16 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 300 -310 0 1 {name=l17 sig_type=std_logic lab=gate_dummy}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -200 0 0 {name=M1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -230 0 1 {name=l18 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 100 -170 0 1 {name=l19 sig_type=std_logic lab=pdrain_p}
C {lab_pin.sym} 60 -200 0 0 {name=l20 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 100 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {hv cascode, 20 mA, small drain cap} 20 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -200 0 0 {name=M2 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l22 sig_type=std_logic lab=gate_dummy}
C {lab_pin.sym} 300 -170 0 1 {name=l23 sig_type=std_logic lab=pdrain_n}
C {lab_pin.sym} 260 -200 0 0 {name=l24 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=R4 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l26 sig_type=std_logic lab=pdrain_p}
C {lab_pin.sym} 480 -170 0 1 {name=l27 sig_type=std_logic lab=vss}
T {2 kohm bleed, keeps off drain low} 420 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 -200 0 0 {name=R5 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -230 0 1 {name=l28 sig_type=std_logic lab=pdrain_n}
C {lab_pin.sym} 580 -170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -60 0 0 {name=M3 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -90 0 1 {name=l30 sig_type=std_logic lab=pdrain_p}
C {lab_pin.sym} 100 -30 0 1 {name=l31 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 60 -60 0 0 {name=l32 sig_type=std_logic lab=dp}
C {lab_pin.sym} 100 -60 0 1 {name=l33 sig_type=std_logic lab=vss}
T {wide, so ptail stays up at ss} 20 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=M4 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -90 0 1 {name=l34 sig_type=std_logic lab=pdrain_n}
C {lab_pin.sym} 300 -30 0 1 {name=l35 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 260 -60 0 0 {name=l36 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 -60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M5 l=0.3u w=2500u ng=250 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l38 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 200 110 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 80 0 0 {name=l40 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 200 80 0 1 {name=l41 sig_type=std_logic lab=vss}
T {20 mA, gate from the swing loop;
0.3 um keeps 50 mV over vdss at ss} 120 125 0 0 0.2 0.2 {}
T {cascode gate vcn} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 280 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 250 0 1 {name=l42 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 100 310 0 1 {name=l43 sig_type=std_logic lab=ib_vcn}
C {lab_pin.sym} 60 280 0 0 {name=l44 sig_type=std_logic lab=ib_vcn}
C {lab_pin.sym} 100 280 0 1 {name=l45 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 280 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l46 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 300 310 0 1 {name=l47 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 260 280 0 0 {name=l48 sig_type=std_logic lab=ib_vcn}
C {lab_pin.sym} 300 280 0 1 {name=l49 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 420 0 0 {name=M8 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 390 0 1 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 450 0 1 {name=l51 sig_type=std_logic lab=vcn_low}
C {lab_pin.sym} 260 420 0 0 {name=l52 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 420 0 1 {name=l53 sig_type=std_logic lab=vss}
T {cascode replica} 220 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 540 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 510 0 1 {name=l54 sig_type=std_logic lab=vcn_low}
C {lab_pin.sym} 300 570 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 540 0 0 {name=l56 sig_type=std_logic lab=vcn_low}
C {lab_pin.sym} 300 540 0 1 {name=l57 sig_type=std_logic lab=vss}
T {sets the on drain near 0.45 V} 220 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 420 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 480 450 0 1 {name=l59 sig_type=std_logic lab=vss}
T {5 pF} 420 465 0 0 0.2 0.2 {}
T {vcn follows ib_vcn, so it collapses
when vdd or iref is absent} 0 620 0 0 0.2 0.2 {}
T {steering} 800 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -360 0 0 {name=M10 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -390 0 1 {name=l60 sig_type=std_logic lab=itail}
C {lab_pin.sym} 900 -330 0 1 {name=l61 sig_type=std_logic lab=src_out}
C {lab_pin.sym} 860 -360 0 0 {name=l62 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 900 -360 0 1 {name=l63 sig_type=std_logic lab=itail}
T {0.1 V at 5 mA, ss} 820 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -360 0 0 {name=M11 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -390 0 1 {name=l64 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1100 -330 0 1 {name=l65 sig_type=std_logic lab=src_dummy}
C {lab_pin.sym} 1060 -360 0 0 {name=l66 sig_type=std_logic lab=gate_dummy}
C {lab_pin.sym} 1100 -360 0 1 {name=l67 sig_type=std_logic lab=itail}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=M12 l=0.4u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l68 sig_type=std_logic lab=src_out}
C {lab_pin.sym} 900 -170 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 -200 0 0 {name=l70 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 900 -200 0 1 {name=l71 sig_type=std_logic lab=src_out}
T {modulation and keep-alive only,
sized for gm over source cap} 820 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -200 0 0 {name=M13 l=0.4u w=250u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l72 sig_type=std_logic lab=src_dummy}
C {lab_pin.sym} 1100 -170 0 1 {name=l73 sig_type=std_logic lab=dummy_load}
C {lab_pin.sym} 1060 -200 0 0 {name=l74 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 1100 -200 0 1 {name=l75 sig_type=std_logic lab=src_dummy}
C {sg13g2_pr/rppd.sym} 1100 -60 0 0 {name=R6 w=40e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -90 0 1 {name=l76 sig_type=std_logic lab=dummy_load}
C {lab_pin.sym} 1100 -30 0 1 {name=l77 sig_type=std_logic lab=vss}
T {40 ohm, low and fast like out} 1040 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=M18 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 -170 0 1 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 -200 0 0 {name=l80 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 700 -200 0 1 {name=l81 sig_type=std_logic lab=ibias}
T {bias on its own cascode, so the bias mirror never sees the data;
its gate comes from the bias DAC's replica and follows the bias code} 620 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -360 0 0 {name=C2 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -390 0 1 {name=l82 sig_type=std_logic lab=gate_dummy}
C {lab_pin.sym} 1300 -330 0 1 {name=l83 sig_type=std_logic lab=out}
T {feed-forward} 1240 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -360 0 0 {name=C3 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -390 0 1 {name=l84 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 1400 -330 0 1 {name=l85 sig_type=std_logic lab=dummy_load}
T {0.8 pF each, from the sweep;
change w and l of both together} 1260 -260 0 0 0.2 0.2 {}
T {cascode gate vcp} 800 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R7 w=2e-6 l=31.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 90 0 1 {name=l86 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 900 150 0 1 {name=l87 sig_type=std_logic lab=vcp_top}
T {4.0 kohm at 45 uA plus I_dac/64 from the modulation DAC: room for switch and mirror} 840 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 240 0 0 {name=M14 l=0.4u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l88 sig_type=std_logic lab=vcp_top}
C {lab_pin.sym} 900 270 0 1 {name=l89 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 860 240 0 0 {name=l90 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 900 240 0 1 {name=l91 sig_type=std_logic lab=vcp_top}
T {replica at the on cascode's density at every code} 820 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 180 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l92 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1100 210 0 1 {name=l93 sig_type=std_logic lab=ib_vcp}
T {5 pF} 1040 225 0 0 0.2 0.2 {}
T {keep-alive} 1500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 140 0 0 {name=M15 l=0.5u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 110 0 1 {name=l94 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1520 170 0 1 {name=l95 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1480 140 0 0 {name=l96 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1520 140 0 1 {name=l97 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 0 0 {name=M16 l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 110 0 1 {name=l98 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1720 170 0 1 {name=l99 sig_type=std_logic lab=src_out}
C {lab_pin.sym} 1680 140 0 0 {name=l100 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1720 140 0 1 {name=l101 sig_type=std_logic lab=vddh}
T {1.9 mA, 50 mV over vdss at ss, 3.15 V} 1640 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 0 {name=M17 l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 110 0 1 {name=l102 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 170 0 1 {name=l103 sig_type=std_logic lab=src_dummy}
C {lab_pin.sym} 1880 140 0 0 {name=l104 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1920 140 0 1 {name=l105 sig_type=std_logic lab=vddh}
C {sg13g2_pr/cap_cmim.sym} 2100 140 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 110 0 1 {name=l106 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2100 170 0 1 {name=l107 sig_type=std_logic lab=ib_keep}
T {pull-ups with every bias absent} 1500 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1520 400 0 0 {name=R8 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 370 0 1 {name=l108 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1520 430 0 1 {name=l109 sig_type=std_logic lab=ibias}
T {50 kohm} 1460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=R9 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 1 {name=l110 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1700 430 0 1 {name=l111 sig_type=std_logic lab=src_out}
C {sg13g2_pr/rppd.sym} 1880 400 0 0 {name=R10 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 370 0 1 {name=l112 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1880 430 0 1 {name=l113 sig_type=std_logic lab=itail}
C {sg13g2_pr/rppd.sym} 2060 400 0 0 {name=R11 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 370 0 1 {name=l114 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2060 430 0 1 {name=l115 sig_type=std_logic lab=src_dummy}
T {tail decoupling} 1500 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -420 0 0 {name=C5 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l116 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1520 -390 0 1 {name=l117 sig_type=std_logic lab=itail}
T {3 pF holds the tail through
each crossing} 1460 -375 0 0 0.2 0.2 {}
T {swing loop: one half at 1/50, at the amplifier's high level, held to an iref drop} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 960 0 0 {name=M19 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 930 0 1 {name=l201 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 100 990 0 1 {name=l202 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 60 960 0 0 {name=l203 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 100 960 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 960 0 0 {name=M20 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 930 0 1 {name=l205 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 300 990 0 1 {name=l206 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 260 960 0 0 {name=l207 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 300 960 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 80 1640 0 0 {name=R15 w=1e-6 l=2.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1610 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1670 0 1 {name=l210 sig_type=std_logic lab=replica_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1760 0 0 {name=M44 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1730 0 1 {name=l211 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 100 1790 0 1 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 1760 0 0 {name=l213 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 100 1760 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 280 1760 0 0 {name=R16 w=0.5e-6 l=28.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1730 0 1 {name=l215 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 280 1790 0 1 {name=l216 sig_type=std_logic lab=vss}
T {15 kohm, so the replica gates stay
40 mV under vdd without iref} 340 1750 0 0 0.2 0.2 {}
T {the amplifier's high level: its shared drop and bleed} 140 1630 0 0 0.2 0.2 {}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1100 0 0 {name=M21 l=0.3u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1070 0 1 {name=l217 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 200 1130 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1100 0 0 {name=l219 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 200 1100 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 840 0 0 {name=M33 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 810 0 1 {name=l221 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 200 870 0 1 {name=l222 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 160 840 0 0 {name=l223 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 200 840 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 180 720 0 0 {name=R13 w=2e-6 l=13.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 690 0 1 {name=l225 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 180 750 0 1 {name=l226 sig_type=std_logic lab=replica_out}
T {50 times the load} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 720 0 0 {name=R14 w=1e-6 l=50.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 690 0 1 {name=l227 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 480 750 0 1 {name=l228 sig_type=std_logic lab=swing_ref}
T {11.5 kohm at 60 uA sets the swing} 540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 840 0 0 {name=M34 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 810 0 1 {name=l229 sig_type=std_logic lab=swing_ref}
C {lab_pin.sym} 500 870 0 1 {name=l230 sig_type=std_logic lab=swing_sink}
C {lab_pin.sym} 460 840 0 0 {name=l231 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 500 840 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 960 0 0 {name=M35 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l233 sig_type=std_logic lab=swing_sink}
C {lab_pin.sym} 500 990 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 960 0 0 {name=l235 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 960 0 1 {name=l236 sig_type=std_logic lab=vss}
T {one finger of the nbias diode} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1300 0 0 {name=M36 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=l237 sig_type=std_logic lab=swing_mirror}
C {lab_pin.sym} 100 1330 0 1 {name=l238 sig_type=std_logic lab=swing_tail}
C {lab_pin.sym} 60 1300 0 0 {name=l239 sig_type=std_logic lab=swing_ref}
C {lab_pin.sym} 100 1300 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1300 0 0 {name=M37 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1270 0 1 {name=l241 sig_type=std_logic lab=swing_out}
C {lab_pin.sym} 300 1330 0 1 {name=l242 sig_type=std_logic lab=swing_tail}
C {lab_pin.sym} 260 1300 0 0 {name=l243 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 300 1300 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1200 0 0 {name=M38 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=l245 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 100 1230 0 1 {name=l246 sig_type=std_logic lab=swing_mirror}
C {lab_pin.sym} 60 1200 0 0 {name=l247 sig_type=std_logic lab=swing_mirror}
C {lab_pin.sym} 100 1200 0 1 {name=l248 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1200 0 0 {name=M39 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l249 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 300 1230 0 1 {name=l250 sig_type=std_logic lab=swing_out}
C {lab_pin.sym} 260 1200 0 0 {name=l251 sig_type=std_logic lab=swing_mirror}
C {lab_pin.sym} 300 1200 0 1 {name=l252 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 1420 0 0 {name=M40 l=1.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1390 0 1 {name=l253 sig_type=std_logic lab=swing_tail}
C {lab_pin.sym} 200 1450 0 1 {name=l254 sig_type=std_logic lab=swing_tail_sink}
C {lab_pin.sym} 160 1420 0 0 {name=l255 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 200 1420 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1520 0 0 {name=M41 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1490 0 1 {name=l257 sig_type=std_logic lab=swing_tail_sink}
C {lab_pin.sym} 200 1550 0 1 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1520 0 0 {name=l259 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 200 1520 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1200 0 0 {name=M42 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l261 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 500 1230 0 1 {name=l262 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 460 1200 0 0 {name=l263 sig_type=std_logic lab=swing_out}
C {lab_pin.sym} 500 1200 0 1 {name=l264 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1340 0 0 {name=M22 l=0.3u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1310 0 1 {name=l265 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 500 1370 0 1 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1340 0 0 {name=l267 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 500 1340 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 1200 0 0 {name=C8 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l269 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 680 1230 0 1 {name=l270 sig_type=std_logic lab=swing_out}
T {4 pF, dominant pole of the swing loop} 740 1190 0 0 0.2 0.2 {}
T {off level: load_top held on the switch replica} 800 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 460 0 0 {name=M23 l=0.4u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 430 0 1 {name=l271 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 900 490 0 1 {name=l272 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 860 460 0 0 {name=l273 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 900 460 0 1 {name=l274 sig_type=std_logic lab=vddh}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=R12 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 1 {name=l275 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1280 430 0 1 {name=l276 sig_type=std_logic lab=load_top}
T {50 kohm, load_top rests at vddh
without bias} 1200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 460 0 0 {name=C7 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 430 0 1 {name=l277 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1080 490 0 1 {name=l278 sig_type=std_logic lab=load_top}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 760 0 0 {name=M43 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 730 0 1 {name=l279 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1300 790 0 1 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 760 0 0 {name=l281 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1300 760 0 1 {name=l282 sig_type=std_logic lab=vss}
T {about 1 uA: the pass device is on
before the loop runs} 1200 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 660 0 0 {name=M24 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l283 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 900 690 0 1 {name=l284 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 860 660 0 0 {name=l285 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 900 660 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=M25 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l287 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1100 690 0 1 {name=l288 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1060 660 0 0 {name=l289 sig_type=std_logic lab=zref}
C {lab_pin.sym} 1100 660 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 560 0 0 {name=M26 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 530 0 1 {name=l291 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 900 590 0 1 {name=l292 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 860 560 0 0 {name=l293 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 900 560 0 1 {name=l294 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 560 0 0 {name=M27 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 530 0 1 {name=l295 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1100 590 0 1 {name=l296 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1060 560 0 0 {name=l297 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 1100 560 0 1 {name=l298 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 780 0 0 {name=M28 l=1.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 750 0 1 {name=l299 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1000 810 0 1 {name=l300 sig_type=std_logic lab=ota_sink}
C {lab_pin.sym} 960 780 0 0 {name=l301 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1000 780 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 880 0 0 {name=M29 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 1 {name=l303 sig_type=std_logic lab=ota_sink}
C {lab_pin.sym} 1000 910 0 1 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 880 0 0 {name=l305 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1000 880 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 660 0 0 {name=M30 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 630 0 1 {name=l307 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1500 690 0 1 {name=l308 sig_type=std_logic lab=zref}
C {lab_pin.sym} 1460 660 0 0 {name=l309 sig_type=std_logic lab=zref}
C {lab_pin.sym} 1500 660 0 1 {name=l310 sig_type=std_logic lab=itail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 780 0 0 {name=M31 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l311 sig_type=std_logic lab=zref}
C {lab_pin.sym} 1500 810 0 1 {name=l312 sig_type=std_logic lab=zref_sink}
C {lab_pin.sym} 1460 780 0 0 {name=l313 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1500 780 0 1 {name=l314 sig_type=std_logic lab=vss}
T {long, at the density of the vcn diode,
so the lv drain stays near 0.45 V} 1560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 880 0 0 {name=M32 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 850 0 1 {name=l315 sig_type=std_logic lab=zref_sink}
C {lab_pin.sym} 1500 910 0 1 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 880 0 0 {name=l317 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 880 0 1 {name=l318 sig_type=std_logic lab=vss}
T {switch replica at 0.4 uA in 60 um:
the off level follows the switch threshold} 1560 650 0 0 0.2 0.2 {}
