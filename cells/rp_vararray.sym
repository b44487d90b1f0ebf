v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 0 -60 0 {}
L 4 -80 10 -60 10 {}
L 4 -80 20 -60 20 {}
L 4 -80 30 -60 30 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=node dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=c0 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=c1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=c2 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=c3 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=c4 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=c5 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=c6 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=c7 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {@symname} -50 40 0 0 0.15 0.15 {}
T {@name} 5 -100 0 0 0.15 0.15 {}
T {node} 5 -57 0 0 0.1 0.1 {}
T {c0..c7} -55 -45 0 0 0.1 0.1 {}
T {vdd} 55 -45 0 1 0.1 0.1 {}
T {vss} 55 35 0 1 0.1 0.1 {}
