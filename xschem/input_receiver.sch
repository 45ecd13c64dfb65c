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
T {termination} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 -70 0 1 {name=l9 sig_type=std_logic lab=cm}
T {50 ohm} -340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 20 0 0 {name=R2 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -10 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} -400 50 0 1 {name=l11 sig_type=std_logic lab=cm}
T {50 ohm} -340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 140 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 110 0 1 {name=l12 sig_type=std_logic lab=cm}
C {lab_pin.sym} -400 170 0 1 {name=l13 sig_type=std_logic lab=vss}
T {1.35 pF, common-mode decoupling} -340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=R3 w=0.5e-6 l=3.036e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 1 {name=l15 sig_type=std_logic lab=cm}
T {cm at 0.91 vdd, gates stay under 1.2 V} -140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 20 0 0 {name=R4 w=0.5e-6 l=31.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -10 0 1 {name=l16 sig_type=std_logic lab=cm}
C {lab_pin.sym} -200 50 0 1 {name=l17 sig_type=std_logic lab=vss}
T {65 uA divider} -140 10 0 0 0.2 0.2 {}
T {cml stage} 100 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 350 -320 0 0 {name=R5 w=28e-6 l=1.131e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -350 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -290 0 1 {name=l19 sig_type=std_logic lab=top}
T {shared drop 40 mV} 410 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R6 w=4e-6 l=2.042e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l20 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 -170 0 1 {name=l21 sig_type=std_logic lab=outn}
T {150 ohm} 260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=R7 w=4e-6 l=2.042e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 1 {name=l22 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 -170 0 1 {name=l23 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R8 w=1e-6 l=25.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
T {bleeder, rests 20 mV down without iref} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=R9 w=1e-6 l=25.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -90 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 -30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M1 l=0.13u w=115u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 50 0 1 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 80 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 110 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 80 0 1 {name=l31 sig_type=std_logic lab=vss}
T {14 uA/um for gain, fed from 25 ohm} 250 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M2 l=0.13u w=115u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 50 0 1 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 80 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 110 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 80 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 220 0 0 {name=M3 l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 190 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 310 220 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 350 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 220 0 1 {name=l39 sig_type=std_logic lab=vss}
T {3.2 mA from nbias} 400 210 0 0 0.2 0.2 {}
