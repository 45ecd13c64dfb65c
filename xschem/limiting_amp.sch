v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
T {tail bias} -100 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 420 0 0 {name=M7 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -40 420 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 0 450 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 420 0 1 {name=l11 sig_type=std_logic lab=vss}
T {100 uA copy of nbias} 50 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 560 0 0 {name=M8 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 530 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 560 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 590 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 560 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {turnaround} 50 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 560 0 0 {name=M9 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 560 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 590 0 1 {name=l18 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 300 560 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 420 0 0 {name=M10 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 390 0 1 {name=l20 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 260 420 0 0 {name=l21 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 300 450 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 420 0 1 {name=l23 sig_type=std_logic lab=vss}
T {1.7 uA/um, so the tails need only 0.15 V} 350 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -440 0 0 {name=R1 w=85e-6 l=1.235e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -470 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -410 0 1 {name=l25 sig_type=std_logic lab=top}
T {shared drop 40 mV} 560 -450 0 0 0.2 0.2 {}
T {first stage} -100 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2 w=4e-6 l=1.964e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 1 {name=l26 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -210 0 1 {name=l27 sig_type=std_logic lab=mid_n}
T {145 ohm} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -240 0 0 {name=R3 w=4e-6 l=1.964e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -270 0 1 {name=l28 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 -210 0 1 {name=l29 sig_type=std_logic lab=mid_p}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R4 w=1e-6 l=25.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l30 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 0 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
T {bleeder} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R5 w=1e-6 l=25.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l32 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 300 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 10 0 1 {name=l34 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -40 40 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 70 0 1 {name=l36 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 0 40 0 1 {name=l37 sig_type=std_logic lab=vss}
T {21 uA/um} 50 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 40 0 0 {name=M2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 10 0 1 {name=l38 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 260 40 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 70 0 1 {name=l40 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 300 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 180 0 0 {name=M3 l=0.5u w=1500u ng=300 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 150 0 1 {name=l42 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 110 180 0 0 {name=l43 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 150 210 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 180 0 1 {name=l45 sig_type=std_logic lab=vss}
T {2.5 mA} 200 170 0 0 0.2 0.2 {}
T {second stage} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 -240 0 0 {name=R6 w=5e-6 l=1.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -270 0 1 {name=l46 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 -210 0 1 {name=l47 sig_type=std_logic lab=outn}
T {68 ohm, 0.46 V a side at tt} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=R7 w=5e-6 l=1.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -270 0 1 {name=l48 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 -210 0 1 {name=l49 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R8 w=1e-6 l=11.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 -70 0 1 {name=l51 sig_type=std_logic lab=vss}
T {bleeder} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R9 w=1e-6 l=11.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l52 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 -70 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 40 0 0 {name=M4 l=0.13u w=85u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 10 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 40 0 0 {name=l55 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 700 70 0 1 {name=l56 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 700 40 0 1 {name=l57 sig_type=std_logic lab=vss}
T {39 uA/um} 750 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 40 0 0 {name=M5 l=0.13u w=85u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 10 0 1 {name=l58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 40 0 0 {name=l59 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1000 70 0 1 {name=l60 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1000 40 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 180 0 0 {name=M6 l=0.5u w=4000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 150 0 1 {name=l62 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 810 180 0 0 {name=l63 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 850 210 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 180 0 1 {name=l65 sig_type=std_logic lab=vss}
T {6.7 mA} 900 170 0 0 0.2 0.2 {}
