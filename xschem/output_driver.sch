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
C {ipin.sym} -400 -300 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ib_vcn}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=ib_vcp}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ib_keep}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vddh}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
T {pre-driver} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=R1 w=60e-6 l=5.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -470 0 1 {name=l12 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 200 -410 0 1 {name=l13 sig_type=std_logic lab=load_top}
T {22 ohm, 0.45 V level shift} 140 -395 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M5 l=0.5u w=2000u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l38 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 200 110 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 80 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 200 80 0 1 {name=l41 sig_type=std_logic lab=vss}
T {20 mA from nbias} 120 125 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 660 -200 0 0 {name=l80 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 700 -200 0 1 {name=l81 sig_type=std_logic lab=ibias}
T {bias on its own cascode,
so the bias mirror never sees the data} 620 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -360 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -390 0 1 {name=l82 sig_type=std_logic lab=gate_dummy}
C {lab_pin.sym} 1300 -330 0 1 {name=l83 sig_type=std_logic lab=out}
T {feed-forward} 1240 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -360 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -390 0 1 {name=l84 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 1400 -330 0 1 {name=l85 sig_type=std_logic lab=dummy_load}
T {0.6 pF each, from the sweep;
change w and l of both together} 1260 -260 0 0 0.2 0.2 {}
T {cascode gate vcp} 800 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=R7 w=2e-6 l=31.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 90 0 1 {name=l86 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 900 150 0 1 {name=l87 sig_type=std_logic lab=vcp_top}
T {4.0 kohm, room for switch and mirror} 840 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 240 0 0 {name=M14 l=0.4u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l88 sig_type=std_logic lab=vcp_top}
C {lab_pin.sym} 900 270 0 1 {name=l89 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 860 240 0 0 {name=l90 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 900 240 0 1 {name=l91 sig_type=std_logic lab=vcp_top}
T {replica at 22 uA/um, the on cascode} 820 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 180 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 150 0 1 {name=l92 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1100 210 0 1 {name=l93 sig_type=std_logic lab=ib_vcp}
T {5 pF} 1040 225 0 0 0.2 0.2 {}
T {keep-alive} 1500 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 140 0 0 {name=M15 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 110 0 1 {name=l94 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1520 170 0 1 {name=l95 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1480 140 0 0 {name=l96 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1520 140 0 1 {name=l97 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 0 0 {name=M16 l=0.5u w=170u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 110 0 1 {name=l98 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1720 170 0 1 {name=l99 sig_type=std_logic lab=src_out}
C {lab_pin.sym} 1680 140 0 0 {name=l100 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1720 140 0 1 {name=l101 sig_type=std_logic lab=vddh}
T {1.7 mA, lv for room at 0.4 V} 1640 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 0 {name=M17 l=0.5u w=170u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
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
