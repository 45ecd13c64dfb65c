v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 7 -80 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 7 -80 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
L 7 60 -40 80 -40 {}
T {outp} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
L 7 60 -20 80 -20 {}
T {outn} 55 -26 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=nbias dir=in}
L 7 -80 20 -60 20 {}
T {nbias} -55 14 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
