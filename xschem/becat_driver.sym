v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 30 0 {}
L 4 -40 40 30 0 {}
L 4 -60 0 -40 0 {}
L 4 30 0 60 0 {}
L 4 0 -60 0 -17 {}
L 4 0 17 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=input dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=output dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {input} -55 -14 0 0 0.15 0.15 {}
T {output} 55 -14 0 1 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@name} 35 -40 0 0 0.2 0.2 {}
