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
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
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
C {lab_pin.sym} 480 -150 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -120 0 1 {name=l18 sig_type=std_logic lab=ib_vcn_low}
C {lab_pin.sym} 520 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
T {2.5 uA/um, lv drain 0.25 V at ss -20 C} 590 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l20 sig_type=std_logic lab=ib_vcn_low}
C {lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {matches the diode} 590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=M6 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l24 sig_type=std_logic lab=ib_vcp}
C {lab_pin.sym} 880 -150 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -120 0 1 {name=l26 sig_type=std_logic lab=ib_vcp_low}
C {lab_pin.sym} 920 -150 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l28 sig_type=std_logic lab=ib_vcp_low}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -150 0 0 {name=M7 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l32 sig_type=std_logic lab=ib_keep}
C {lab_pin.sym} 1280 -150 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l34 sig_type=std_logic lab=ib_keep_low}
C {lab_pin.sym} 1320 -150 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l36 sig_type=std_logic lab=ib_keep_low}
C {lab_pin.sym} 1280 0 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l39 sig_type=std_logic lab=vss}
