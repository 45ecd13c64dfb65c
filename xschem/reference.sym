v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=in}
L 7 -80 -50 -100 -50 {}
T {iref} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=nbias dir=out}
L 7 -80 -30 -100 -30 {}
T {nbias} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ib_vcn dir=inout}
L 7 80 -50 100 -50 {}
T {ib_vcn} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ib_vcp dir=inout}
L 7 80 -30 100 -30 {}
T {ib_vcp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib_keep dir=inout}
L 7 80 -10 100 -10 {}
T {ib_keep} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vcasn dir=out}
L 7 80 10 100 10 {}
T {vcasn} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -80 10 -100 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vddh dir=inout}
L 7 -80 30 -100 30 {}
T {vddh} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
L 7 -80 50 -100 50 {}
T {vss} -75 44 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
