v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inp dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inn dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=injp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=injn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=sel dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=seln dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=outp dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=outn dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=pbias dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=nbias dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=pbiasx dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=nbiasx dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 0 -185 0 0 0.2 0.2 {}
T {inp} -95 -127 0 0 0.12 0.12 {}
T {inn} -95 -107 0 0 0.12 0.12 {}
T {injp} -95 -67 0 0 0.12 0.12 {}
T {injn} -95 -47 0 0 0.12 0.12 {}
T {sel} -95 -7 0 0 0.12 0.12 {}
T {seln} -95 13 0 0 0.12 0.12 {}
T {outp} 95 -127 0 1 0.12 0.12 {}
T {outn} 95 -107 0 1 0.12 0.12 {}
T {pbias} -95 53 0 0 0.12 0.12 {}
T {nbias} -95 73 0 0 0.12 0.12 {}
T {pbiasx} -95 93 0 0 0.12 0.12 {}
T {nbiasx} -95 113 0 0 0.12 0.12 {}
T {vdd} 5 -137 0 0 0.12 0.12 {}
T {vss} 5 125 0 0 0.12 0.12 {}
