v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=dp dir=in}
L 7 -120 -100 -100 -100 {}
T {dp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=dn dir=in}
L 7 -120 -80 -100 -80 {}
T {dn} -95 -86 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=out dir=out}
L 7 100 -100 120 -100 {}
T {out} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=itail dir=inout}
L 7 100 -60 120 -60 {}
T {itail} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ibias dir=inout}
L 7 100 -40 120 -40 {}
T {ibias} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vcb dir=in}
L 7 100 -20 120 -20 {}
T {vcb} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=nbias dir=in}
L 7 -120 0 -100 0 {}
T {nbias} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ib_vcn dir=inout}
L 7 -120 40 -100 40 {}
T {ib_vcn} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ib_vcp dir=inout}
L 7 -120 60 -100 60 {}
T {ib_vcp} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=ib_keep dir=inout}
L 7 -120 80 -100 80 {}
T {ib_keep} -95 74 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vddh dir=inout}
L 7 0 -160 0 -140 {}
T {vddh} 5 -135 0 0 0.2 0.2 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vdd dir=inout}
L 7 -40 -160 -40 -140 {}
T {vdd} -35 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 0 140 0 160 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 40 145 0 0 0.2 0.2 {}
