v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=bias0}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=bias1}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=bias2}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=bias3}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=bias4}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=bias5}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=nbias}
C {opin.sym} -400 -260 0 0 {name=p8 lab=iout}
C {opin.sym} -400 -250 0 0 {name=p12 lab=vcb}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=vcasn}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vddh}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
T {output mirror 4:32} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M20 l=1u w=100u ng=20 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l12 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -20 -560 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -530 0 1 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -560 0 1 {name=l15 sig_type=std_logic lab=vddh}
T {6.3 mA at code 63, 1 um for output resistance at 0.3 V} 90 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=M21 l=1u w=100u ng=20 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=l16 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 380 -560 0 0 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -530 0 1 {name=l18 sig_type=std_logic lab=iout}
C {lab_pin.sym} 420 -560 0 1 {name=l19 sig_type=std_logic lab=vddh}
T {cascode} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=M10 l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l20 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -340 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 -310 0 1 {name=l22 sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 -340 0 1 {name=l23 sig_type=std_logic lab=vss}
T {1.3 uA/um at code 63} 90 -350 0 0 0.2 0.2 {}
T {bit sources and switches} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M30 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l24 sig_type=std_logic lab=sum}
C {lab_pin.sym} -20 -100 0 0 {name=l25 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 20 -70 0 1 {name=l26 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 20 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
T {in the drain, off the unit gate} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l28 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 60 0 0 {name=l29 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 20 90 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l31 sig_type=std_logic lab=vss}
T {12.5 uA, one unit-diode finger} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M31 l=0.13u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l32 sig_type=std_logic lab=sum}
C {lab_pin.sym} 280 -100 0 0 {name=l33 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 320 -70 0 1 {name=l34 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 320 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M1 l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l36 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 280 60 0 0 {name=l37 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 320 90 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M32 l=0.13u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l40 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 -100 0 0 {name=l41 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 620 -70 0 1 {name=l42 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 620 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M2 l=0.5u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l44 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 580 60 0 0 {name=l45 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 620 90 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M33 l=0.13u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l48 sig_type=std_logic lab=sum}
C {lab_pin.sym} 880 -100 0 0 {name=l49 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 920 -70 0 1 {name=l50 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 920 -100 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M3 l=0.5u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l52 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 880 60 0 0 {name=l53 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 920 90 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M34 l=0.13u w=5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l56 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1220 -70 0 1 {name=l58 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1220 -100 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M4 l=0.5u w=5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l60 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1180 60 0 0 {name=l61 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 1220 90 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M35 l=0.13u w=5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l64 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1480 -100 0 0 {name=l65 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1520 -70 0 1 {name=l66 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1520 -100 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=M5 l=0.5u w=5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l68 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1480 60 0 0 {name=l69 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 1520 90 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 60 0 1 {name=l71 sig_type=std_logic lab=vss}
T {code gate dividers, 0.95 of the pin} -100 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R10 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=ld0a sig_type=std_logic lab=bias0}
C {lab_pin.sym} 0 430 0 1 {name=ld0b sig_type=std_logic lab=gate0}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R20 w=0.5e-6 l=73.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=ld0c sig_type=std_logic lab=gate0}
C {lab_pin.sym} 0 550 0 1 {name=ld0d sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R11 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=ld1a sig_type=std_logic lab=bias1}
C {lab_pin.sym} 300 430 0 1 {name=ld1b sig_type=std_logic lab=gate1}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=R21 w=0.5e-6 l=73.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 1 {name=ld1c sig_type=std_logic lab=gate1}
C {lab_pin.sym} 300 550 0 1 {name=ld1d sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R12 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=ld2a sig_type=std_logic lab=bias2}
C {lab_pin.sym} 600 430 0 1 {name=ld2b sig_type=std_logic lab=gate2}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R22 w=0.5e-6 l=73.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=ld2c sig_type=std_logic lab=gate2}
C {lab_pin.sym} 600 550 0 1 {name=ld2d sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R13 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=ld3a sig_type=std_logic lab=bias3}
C {lab_pin.sym} 900 430 0 1 {name=ld3b sig_type=std_logic lab=gate3}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=R23 w=0.5e-6 l=73.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 1 {name=ld3c sig_type=std_logic lab=gate3}
C {lab_pin.sym} 900 550 0 1 {name=ld3d sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R14 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=ld4a sig_type=std_logic lab=bias4}
C {lab_pin.sym} 1200 430 0 1 {name=ld4b sig_type=std_logic lab=gate4}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R24 w=0.5e-6 l=73.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=ld4c sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1200 550 0 1 {name=ld4d sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R15 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=ld5a sig_type=std_logic lab=bias5}
C {lab_pin.sym} 1500 430 0 1 {name=ld5b sig_type=std_logic lab=gate5}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R25 w=0.5e-6 l=73.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=ld5c sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1500 550 0 1 {name=ld5d sig_type=std_logic lab=vss}
T {2k over 38k keeps a gate 60 mV under vdd, and a floating pin reads 0} 40 390 0 0 0.2 0.2 {}
T {unit reference} 800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=M6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=lu1 sig_type=std_logic lab=pcopy_low}
C {lab_pin.sym} 780 -380 0 0 {name=lu2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 -350 0 1 {name=lu3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -380 0 1 {name=lu4 sig_type=std_logic lab=vss}
T {50 uA, one nbias finger, drain held near its diode's by M12} 890 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=M8 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=lu5 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 -530 0 1 {name=lu6 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 780 -560 0 0 {name=lu7 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 820 -560 0 1 {name=lu8 sig_type=std_logic lab=vddh}
T {hv on vddh, so ncas has room above nunit} 890 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 0 0 {name=M9 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -590 0 1 {name=lu9 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1120 -530 0 1 {name=lu10 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1080 -560 0 0 {name=lu11 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 1120 -560 0 1 {name=lu12 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=lu13 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 1080 -380 0 0 {name=lu14 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 1120 -350 0 1 {name=lu15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -380 0 1 {name=lu16 sig_type=std_logic lab=vss}
T {four unit fingers at 12.5 uA, so the units
run at a quarter of the nbias density} 1190 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -700 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 1 {name=lu17 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 400 -670 0 1 {name=lu18 sig_type=std_logic lab=pgate}
T {1.4 pF, holds pgate against the tail's Cgd} 460 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -470 0 0 {name=M12 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -500 0 1 {name=lu19 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 780 -470 0 0 {name=lu20 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 820 -440 0 1 {name=lu21 sig_type=std_logic lab=pcopy_low}
C {lab_pin.sym} 820 -470 0 1 {name=lu22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -470 0 0 {name=M11 l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -500 0 1 {name=lu23 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1080 -470 0 0 {name=lu24 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1120 -440 0 1 {name=lu25 sig_type=std_logic lab=nunit}
C {lab_pin.sym} 1120 -470 0 1 {name=lu26 sig_type=std_logic lab=vss}
T {replica of M10 at its code-40 density: ncas sits one hv gate-source
above nunit, so the units' drains sit near the unit diode's} 1190 -480 0 0 0.2 0.2 {}
T {bias cascode gate: a replica of the bias path} 1700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=M22 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -590 0 1 {name=lrM22t sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1680 -560 0 0 {name=lrM22g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1720 -530 0 1 {name=lrM22s sig_type=std_logic lab=copy_top}
C {lab_pin.sym} 1720 -560 0 1 {name=lrM22b sig_type=std_logic lab=vddh}
T {a spare mirror unit, I_bias/32} 1790 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -440 0 0 {name=M23 l=0.4u w=3.12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=lrM23t sig_type=std_logic lab=copy_top}
C {lab_pin.sym} 1680 -440 0 0 {name=lrM23g sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1720 -410 0 1 {name=lrM23s sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1720 -440 0 1 {name=lrM23b sig_type=std_logic lab=copy_top}
T {the bias cascode at 1/32, so the spare unit sits as deep as M21} 1790 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -320 0 0 {name=M24 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -350 0 1 {name=lrM24t sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1680 -320 0 0 {name=lrM24g sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 1720 -290 0 1 {name=lrM24s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -320 0 1 {name=lrM24b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -320 0 0 {name=M25 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -350 0 1 {name=lrM25t sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1980 -320 0 0 {name=lrM25g sig_type=std_logic lab=copy_mid}
C {lab_pin.sym} 2020 -290 0 1 {name=lrM25s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -320 0 1 {name=lrM25b sig_type=std_logic lab=vss}
T {2:1, I_bias/64 through the gate diode} 1790 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -590 0 0 {name=R30 w=2e-6 l=37.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -620 0 1 {name=lrR30t sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2300 -560 0 1 {name=lrR30s sig_type=std_logic lab=vcb_top}
T {4.8 kohm: 50 uA and I_bias/64 hold the bias node
0.40 to 0.45 V under vddh at code 25} 2370 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -440 0 0 {name=M26 l=0.4u w=1.56u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -470 0 1 {name=lrM26t sig_type=std_logic lab=vcb_top}
C {lab_pin.sym} 2280 -440 0 0 {name=lrM26g sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2320 -410 0 1 {name=lrM26s sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2320 -440 0 1 {name=lrM26b sig_type=std_logic lab=vcb_top}
T {the bias cascode at 1/64 and the same density, so vcb follows
the cascode's gate-source voltage down as the code rises} 2370 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -440 0 0 {name=M27 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -470 0 1 {name=lrM27t sig_type=std_logic lab=vcb_top}
C {lab_pin.sym} 2580 -440 0 0 {name=lrM27g sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2620 -410 0 1 {name=lrM27s sig_type=std_logic lab=fixed_low}
C {lab_pin.sym} 2620 -440 0 1 {name=lrM27b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -320 0 0 {name=M28 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -350 0 1 {name=lrM28t sig_type=std_logic lab=fixed_low}
C {lab_pin.sym} 2580 -320 0 0 {name=lrM28g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2620 -290 0 1 {name=lrM28s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -320 0 1 {name=lrM28b sig_type=std_logic lab=vss}
T {a fixed 50 uA, 48 uA of it into R30 past the diode through M27} 2690 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -560 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -590 0 1 {name=lrC2t sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2900 -530 0 1 {name=lrC2s sig_type=std_logic lab=vcb}
T {1.4 pF to vddh: holds vcb against the cascode's Cgd} 2960 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -440 0 0 {name=M29 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -470 0 1 {name=lrM29t sig_type=std_logic lab=vcb}
C {lab_pin.sym} 3280 -440 0 0 {name=lrM29g sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 3320 -410 0 1 {name=lrM29s sig_type=std_logic lab=fixed_low}
C {lab_pin.sym} 3320 -440 0 1 {name=lrM29b sig_type=std_logic lab=vss}
T {beside M27, 1/26 of the fixed 50 uA (up to 2.3 uA) drawn from vcb:
the diode conducts whenever iref is present, so the replica
has no state without current and vcb cannot rest at vddh} 3390 -450 0 0 0.2 0.2 {}
