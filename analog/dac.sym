v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 7 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 40 0 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=top dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sw[9:0] dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vref dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -20 -5 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {top} 55 -27 0 1 0.15 0.15 {}
T {sw[9:0]} -55 -27 0 0 0.15 0.15 {}
T {vref} -55 13 0 0 0.15 0.15 {}
T {vss} 5 27 0 0 0.15 0.15 {}
