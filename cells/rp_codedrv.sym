v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=th0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=th1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=th2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=th3 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=th4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=th5 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=th6 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=th7 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=slow dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=c0 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=c1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=c2 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=c3 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=c4 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=c5 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=c6 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=c7 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -45 70 0 0 0.2 0.2 {}
T {@name} 5 -160 0 0 0.2 0.2 {}
T {th0..th7} -75 -105 0 0 0.12 0.12 {}
T {slow} -75 75 0 0 0.12 0.12 {}
T {c0..c7} 75 -105 0 1 0.12 0.12 {}
