v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Binary MIM DAC} 0 -300 0 0 0.5 0.5 {}
T {2 x 2 um cap_mim_m3_1 units of about 9.2 fF, 512 in all.
Each unit is its own instance so it draws its own mismatch} -40 -140 0 0 0.2 0.2 {}
T {Dummy unit completes the 512 and stays at vref} 1480 -140 0 0 0.2 0.2 {}
T {PMOS scaled with the weight for bits 8 to 6, minimum below. On in power-down, so leakage does not apply} -40 360 0 0 0.2 0.2 {}
T {NMOS scaled with the weight for bits 8 to 6 to hold the MSB step under 30 ns,
minimum below. At L = 0.15 they leak about 0.3 nA a side when parked at ff 85 C} -40 390 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=top}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=sw[8:0]}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C8[255:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom8}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP8
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=sw[8]}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=bottom8}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN8
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=bottom8}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=sw[8]}
C {lab_pin.sym} 20 330 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C7[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 160 30 0 0 {name=l12 lab=bottom7}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=MP7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 170 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 140 200 0 0 {name=l14 lab=sw[7]}
C {lab_pin.sym} 180 230 0 0 {name=l15 lab=bottom7}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MN7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 270 0 0 {name=l17 lab=bottom7}
C {lab_pin.sym} 140 300 0 0 {name=l18 lab=sw[7]}
C {lab_pin.sym} 180 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=top}
C {lab_pin.sym} 320 30 0 0 {name=l22 lab=bottom6}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=MP6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 300 200 0 0 {name=l24 lab=sw[6]}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=bottom6}
C {lab_pin.sym} 340 200 0 0 {name=l26 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MN6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 0 {name=l27 lab=bottom6}
C {lab_pin.sym} 300 300 0 0 {name=l28 lab=sw[6]}
C {lab_pin.sym} 340 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l31 lab=top}
C {lab_pin.sym} 480 30 0 0 {name=l32 lab=bottom5}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MP5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 460 200 0 0 {name=l34 lab=sw[5]}
C {lab_pin.sym} 500 230 0 0 {name=l35 lab=bottom5}
C {lab_pin.sym} 500 200 0 0 {name=l36 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 270 0 0 {name=l37 lab=bottom5}
C {lab_pin.sym} 460 300 0 0 {name=l38 lab=sw[5]}
C {lab_pin.sym} 500 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l41 lab=top}
C {lab_pin.sym} 640 30 0 0 {name=l42 lab=bottom4}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MP4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=sw[4]}
C {lab_pin.sym} 660 230 0 0 {name=l45 lab=bottom4}
C {lab_pin.sym} 660 200 0 0 {name=l46 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 270 0 0 {name=l47 lab=bottom4}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=sw[4]}
C {lab_pin.sym} 660 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l51 lab=top}
C {lab_pin.sym} 800 30 0 0 {name=l52 lab=bottom3}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l53 lab=vref}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=sw[3]}
C {lab_pin.sym} 820 230 0 0 {name=l55 lab=bottom3}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l57 lab=bottom3}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=sw[3]}
C {lab_pin.sym} 820 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l61 lab=top}
C {lab_pin.sym} 960 30 0 0 {name=l62 lab=bottom2}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 170 0 0 {name=l63 lab=vref}
C {lab_pin.sym} 940 200 0 0 {name=l64 lab=sw[2]}
C {lab_pin.sym} 980 230 0 0 {name=l65 lab=bottom2}
C {lab_pin.sym} 980 200 0 0 {name=l66 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 270 0 0 {name=l67 lab=bottom2}
C {lab_pin.sym} 940 300 0 0 {name=l68 lab=sw[2]}
C {lab_pin.sym} 980 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l71 lab=top}
C {lab_pin.sym} 1120 30 0 0 {name=l72 lab=bottom1}
C {sky130_fd_pr/pfet_01v8.sym} 1120 200 0 0 {name=MP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 170 0 0 {name=l73 lab=vref}
C {lab_pin.sym} 1100 200 0 0 {name=l74 lab=sw[1]}
C {lab_pin.sym} 1140 230 0 0 {name=l75 lab=bottom1}
C {lab_pin.sym} 1140 200 0 0 {name=l76 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 270 0 0 {name=l77 lab=bottom1}
C {lab_pin.sym} 1100 300 0 0 {name=l78 lab=sw[1]}
C {lab_pin.sym} 1140 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1140 300 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l81 lab=top}
C {lab_pin.sym} 1280 30 0 0 {name=l82 lab=bottom0}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MP0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 170 0 0 {name=l83 lab=vref}
C {lab_pin.sym} 1260 200 0 0 {name=l84 lab=sw[0]}
C {lab_pin.sym} 1300 230 0 0 {name=l85 lab=bottom0}
C {lab_pin.sym} 1300 200 0 0 {name=l86 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=MN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 270 0 0 {name=l87 lab=bottom0}
C {lab_pin.sym} 1260 300 0 0 {name=l88 lab=sw[0]}
C {lab_pin.sym} 1300 330 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1300 300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 0 0 0 {name=CD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l91 lab=top}
C {lab_pin.sym} 1480 30 0 0 {name=l92 lab=vref}
