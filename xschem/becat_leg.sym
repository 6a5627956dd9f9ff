v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname length=@length fingers=@fingers width=@width"
template="name=x1 length=58 fingers=12 width=2"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 0 -70 0 -50 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 50 0 70 {}
L 4 40 30 60 30 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=pad dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=gate dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=source dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=vss dir=inout}
T {pad} 5 -65 0 0 0.15 0.15 {}
T {gate} -35 12 0 0 0.15 0.15 {}
T {vdd} 35 -28 0 1 0.15 0.15 {}
T {source} 5 55 0 0 0.15 0.15 {}
T {vss} 35 22 0 1 0.15 0.15 {}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {W=@width L=@length nf=@fingers} -35 60 0 0 0.15 0.15 {}
