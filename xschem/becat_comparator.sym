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
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=plus dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=minus dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=compare dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=decision dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {plus} -55 -46 0 0 0.15 0.15 {}
T {minus} -55 -26 0 0 0.15 0.15 {}
T {compare} -55 14 0 0 0.15 0.15 {}
T {decision} 55 -6 0 1 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
