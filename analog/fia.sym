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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 30 -60 30 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=clkb dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=share_gate dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vref dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -20 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {inp} -55 -47 0 0 0.15 0.15 {}
T {inn} -55 -27 0 0 0.15 0.15 {}
T {outp} 55 -47 0 1 0.15 0.15 {}
T {outn} 55 -27 0 1 0.15 0.15 {}
T {clkb} -55 13 0 0 0.15 0.15 {}
T {share_gate} -55 23 0 0 0.15 0.15 {}
T {vref} -55 33 0 0 0.15 0.15 {}
T {vdda} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 47 0 0 0.15 0.15 {}
