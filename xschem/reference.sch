v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p2 lab=nbias}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ib_vcn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ib_vcp}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ib_keep}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vcasn}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vddh}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
T {input diode} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R1 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -210 0 1 {name=l8 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -150 0 1 {name=l9 sig_type=std_logic lab=nbias}
T {pin isolation, 1 kohm} 90 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {100 uA, 10 uA/um} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 0 210 0 1 {name=l15 sig_type=std_logic lab=vss}
T {3 pF, holds nbias} 90 170 0 0 0.2 0.2 {}
T {sinks} 500 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l16 sig_type=std_logic lab=ib_vcn}
C {lab_pin.sym} 480 -150 0 0 {name=l17 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 520 -120 0 1 {name=l18 sig_type=std_logic lab=ib_vcn_low}
C {lab_pin.sym} 520 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
T {2.5 uA/um, as M12, so the lv drain sits at the diode's level} 590 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l20 sig_type=std_logic lab=ib_vcn_low}
C {lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches the diode} 590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=M6 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l24 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 880 -150 0 0 {name=l25 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 920 -120 0 1 {name=l26 sig_type=std_logic lab=ib_vcp_low}
C {lab_pin.sym} 920 -150 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {45 uA, the fixed part of the cascode replica's current} 990 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l28 sig_type=std_logic lab=ib_vcp_low}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -150 0 0 {name=M7 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l32 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1280 -150 0 0 {name=l33 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1320 -120 0 1 {name=l34 sig_type=std_logic lab=ib_keep_low}
C {lab_pin.sym} 1320 -150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l36 sig_type=std_logic lab=ib_keep_low}
C {lab_pin.sym} 1280 0 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l39 sig_type=std_logic lab=vss}
T {cascode gate: one lv and one hv gate-source voltage} 1700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l40 sig_type=std_logic lab=pvc_low}
C {lab_pin.sym} 1680 0 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1720 30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l43 sig_type=std_logic lab=vss}
T {50 uA, its current need not be exact} 1790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -150 0 0 {name=M9 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l44 sig_type=std_logic lab=pvc}
C {lab_pin.sym} 1680 -150 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=l46 sig_type=std_logic lab=pvc_low}
C {lab_pin.sym} 1720 -150 0 1 {name=l47 sig_type=std_logic lab=vss}
T {gate on vdd, so vcasn has no zero-current state} 1790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -150 0 0 {name=M10 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l48 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2080 -150 0 0 {name=l49 sig_type=std_logic lab=pvc}
C {lab_pin.sym} 2120 -120 0 1 {name=l50 sig_type=std_logic lab=pvc}
C {lab_pin.sym} 2120 -150 0 1 {name=l51 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -150 0 0 {name=M11 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l52 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2380 -150 0 0 {name=l53 sig_type=std_logic lab=pvc}
C {lab_pin.sym} 2420 -120 0 1 {name=l54 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2420 -150 0 1 {name=l55 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M12 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l56 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2380 0 0 0 {name=l57 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2420 30 0 1 {name=l58 sig_type=std_logic lab=stack}
C {lab_pin.sym} 2420 0 0 1 {name=l59 sig_type=std_logic lab=vss}
T {at the sinks' hv density} 2490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=M13 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l60 sig_type=std_logic lab=stack}
C {lab_pin.sym} 2380 150 0 0 {name=l61 sig_type=std_logic lab=stack}
C {lab_pin.sym} 2420 180 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 150 0 1 {name=l63 sig_type=std_logic lab=vss}
T {at the diode's lv density} 2490 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l64 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2700 30 0 1 {name=l65 sig_type=std_logic lab=vss}
