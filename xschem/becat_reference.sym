v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=enable dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=tap dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {enable} -45 -8 0 0 0.15 0.15 {}
T {tap} 45 -8 0 1 0.15 0.15 {}
T {vdd} 5 -65 0 0 0.15 0.15 {}
T {vss} 5 55 0 0 0.15 0.15 {}
T {@symname} -45 -35 0 0 0.2 0.2 {}
T {@name} 55 -65 0 0 0.2 0.2 {}
