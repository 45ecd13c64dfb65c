v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=bias0 dir=in}
L 7 -80 -70 -100 -70 {}
T {bias0} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=bias1 dir=in}
L 7 -80 -50 -100 -50 {}
T {bias1} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=bias2 dir=in}
L 7 -80 -30 -100 -30 {}
T {bias2} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=bias3 dir=in}
L 7 -80 -10 -100 -10 {}
T {bias3} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bias4 dir=in}
L 7 -80 10 -100 10 {}
T {bias4} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=bias5 dir=in}
L 7 -80 30 -100 30 {}
T {bias5} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=nbias dir=in}
L 7 -80 50 -100 50 {}
T {nbias} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=iout dir=out}
L 7 80 -70 100 -70 {}
T {iout} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vcb dir=out}
L 7 80 -50 100 -50 {}
T {vcb} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vcasn dir=in}
L 7 80 -30 100 -30 {}
T {vcasn} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vddh dir=inout}
L 7 80 -10 100 -10 {}
T {vddh} 75 -16 0 1 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vss dir=inout}
L 7 -80 70 -100 70 {}
T {vss} -75 64 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.3 0.3 {}
T {@name} -40 95 0 0 0.2 0.2 {}
