v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 4 -80 -10 80 170 {}
T {kobclk_cml} -70 -30 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 7 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=out}
L 7 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=out}
L 7 -100 60 -80 60 {}
T {outn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm dir=in}
L 7 -100 80 -80 80 {}
T {vcm} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vtailc dir=in}
L 7 -100 100 -80 100 {}
T {vtailc} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
L 7 -100 120 -80 120 {}
T {vdd} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=inout}
L 7 -100 140 -80 140 {}
T {vss} -75 134 0 0 0.2 0.2 {}
