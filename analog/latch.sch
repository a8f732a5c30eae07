v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 0 -900 0 0 0.5 0.5 {}
T {latn falls first when inp is above inn, which sets q. done_n is high in reset and falls as soon as
either latch node falls, so it can quench the pre-amplifier. The SR latch and done_n are driven through
buffers, because the NAND gates would load latn and latp according to the state of q and give the
latch a hysteresis larger than the input it must resolve.} 0 -800 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -180 0 0 {name=p4 lab=q}
C {opin.sym} -300 -140 0 0 {name=p5 lab=qb}
C {opin.sym} -300 -100 0 0 {name=p6 lab=done_n}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MT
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
C {lab_pin.sym} 220 210 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 240 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 220 270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l4 lab=vss}
T {Tail, off in reset so the latch draws no static current. Sized with the pair} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} -20 0 0 1 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {LVT input pair, 2 um, so it still conducts at ss, 0 C with the FIA outputs near 0.7 V} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {Matched to M1} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M3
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
C {lab_pin.sym} 20 -270 0 0 {name=l13 lab=latn}
C {lab_pin.sym} -20 -240 0 1 {name=l14 lab=latp}
C {lab_pin.sym} 20 -210 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 20 -240 0 0 {name=l16 lab=vss}
T {Cross-coupled NMOS, 1 um for the drawn wiring on latn and latp} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M4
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
C {lab_pin.sym} 420 -270 0 0 {name=l17 lab=latp}
C {lab_pin.sym} 380 -240 0 1 {name=l18 lab=latn}
C {lab_pin.sym} 420 -210 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 420 -240 0 0 {name=l20 lab=vss}
T {Matched to M3} 460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -480 0 0 {name=M5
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 0 {name=l21 lab=latn}
C {lab_pin.sym} -20 -480 0 1 {name=l22 lab=latp}
C {lab_pin.sym} 20 -510 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 20 -480 0 0 {name=l24 lab=vdda}
T {Cross-coupled PMOS, HVT for power-down leakage} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -480 0 0 {name=M6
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 -450 0 0 {name=l25 lab=latp}
C {lab_pin.sym} 380 -480 0 1 {name=l26 lab=latn}
C {lab_pin.sym} 420 -510 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 420 -480 0 0 {name=l28 lab=vdda}
T {Matched to M5} 460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -480 0 0 {name=M7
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 820 -450 0 0 {name=l29 lab=latn}
C {lab_pin.sym} 780 -480 0 1 {name=l30 lab=clk}
C {lab_pin.sym} 820 -510 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 820 -480 0 0 {name=l32 lab=vdda}
T {Precharge} 860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -480 0 0 {name=M8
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -450 0 0 {name=l33 lab=latp}
C {lab_pin.sym} 1180 -480 0 1 {name=l34 lab=clk}
C {lab_pin.sym} 1220 -510 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1220 -480 0 0 {name=l36 lab=vdda}
T {Precharge} 1260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -240 0 0 {name=M9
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 820 -210 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 780 -240 0 1 {name=l38 lab=clk}
C {lab_pin.sym} 820 -270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 820 -240 0 0 {name=l40 lab=vdda}
T {Precharge of the pair drains avoids a stale decision} 860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -240 0 0 {name=M10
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -210 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 1180 -240 0 1 {name=l42 lab=clk}
C {lab_pin.sym} 1220 -270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1220 -240 0 0 {name=l44 lab=vdda}
T {Precharge} 1260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -480 0 0 {name=M11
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -450 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1580 -480 0 1 {name=l46 lab=set_n}
C {lab_pin.sym} 1620 -510 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 1620 -480 0 0 {name=l48 lab=vdda}
T {SR latch NAND, minimum size in a compact row} 1660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -480 0 0 {name=M12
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -450 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1980 -480 0 1 {name=l50 lab=qb}
C {lab_pin.sym} 2020 -510 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 2020 -480 0 0 {name=l52 lab=vdda}
T {SR latch NAND} 2060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=M13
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
C {lab_pin.sym} 1620 -270 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1580 -240 0 1 {name=l54 lab=set_n}
C {lab_pin.sym} 1620 -210 0 0 {name=l55 lab=nq}
C {lab_pin.sym} 1620 -240 0 0 {name=l56 lab=vss}
T {SR latch NAND} 1660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M14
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
C {lab_pin.sym} 1620 -30 0 0 {name=l57 lab=nq}
C {lab_pin.sym} 1580 0 0 1 {name=l58 lab=qb}
C {lab_pin.sym} 1620 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=vss}
T {SR latch NAND} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -480 0 0 {name=M15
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2420 -450 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2380 -480 0 1 {name=l62 lab=reset_n}
C {lab_pin.sym} 2420 -510 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 2420 -480 0 0 {name=l64 lab=vdda}
T {SR latch NAND} 2460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -480 0 0 {name=M16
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2820 -450 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 2780 -480 0 1 {name=l66 lab=q}
C {lab_pin.sym} 2820 -510 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 2820 -480 0 0 {name=l68 lab=vdda}
T {SR latch NAND} 2860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -240 0 0 {name=M17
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
C {lab_pin.sym} 2420 -270 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 2380 -240 0 1 {name=l70 lab=reset_n}
C {lab_pin.sym} 2420 -210 0 0 {name=l71 lab=nqb}
C {lab_pin.sym} 2420 -240 0 0 {name=l72 lab=vss}
T {SR latch NAND} 2460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M18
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
C {lab_pin.sym} 2420 -30 0 0 {name=l73 lab=nqb}
C {lab_pin.sym} 2380 0 0 1 {name=l74 lab=q}
C {lab_pin.sym} 2420 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l76 lab=vss}
T {SR latch NAND} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -480 0 0 {name=M19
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3220 -450 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 3180 -480 0 1 {name=l78 lab=latn_inv}
C {lab_pin.sym} 3220 -510 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 3220 -480 0 0 {name=l80 lab=vdda}
T {Decision detect, a NOR of the buffers that falls once either latch node has fallen} 3260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -480 0 0 {name=M20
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -450 0 0 {name=l81 lab=done_n}
C {lab_pin.sym} 3580 -480 0 1 {name=l82 lab=latp_inv}
C {lab_pin.sym} 3620 -510 0 0 {name=l83 lab=nd}
C {lab_pin.sym} 3620 -480 0 0 {name=l84 lab=vdda}
T {Decision detect} 3660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -240 0 0 {name=M21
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
C {lab_pin.sym} 3220 -270 0 0 {name=l85 lab=done_n}
C {lab_pin.sym} 3180 -240 0 1 {name=l86 lab=latn_inv}
C {lab_pin.sym} 3220 -210 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3220 -240 0 0 {name=l88 lab=vss}
T {Decision detect} 3260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M22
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
C {lab_pin.sym} 3220 -30 0 0 {name=l89 lab=done_n}
C {lab_pin.sym} 3180 0 0 1 {name=l90 lab=latp_inv}
C {lab_pin.sym} 3220 30 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l92 lab=vss}
T {Decision detect} 3260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -480 0 0 {name=M23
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 4020 -450 0 0 {name=l93 lab=latn_inv}
C {lab_pin.sym} 3980 -480 0 1 {name=l94 lab=latn}
C {lab_pin.sym} 4020 -510 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 4020 -480 0 0 {name=l96 lab=vdda}
T {Buffer, gives both latch nodes the same load whatever q holds} 4060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -240 0 0 {name=M24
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
C {lab_pin.sym} 4020 -270 0 0 {name=l97 lab=latn_inv}
C {lab_pin.sym} 3980 -240 0 1 {name=l98 lab=latn}
C {lab_pin.sym} 4020 -210 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 4020 -240 0 0 {name=l100 lab=vss}
T {Buffer} 4060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4400 -480 0 0 {name=M25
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 4420 -450 0 0 {name=l101 lab=set_n}
C {lab_pin.sym} 4380 -480 0 1 {name=l102 lab=latn_inv}
C {lab_pin.sym} 4420 -510 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 4420 -480 0 0 {name=l104 lab=vdda}
T {Buffer} 4460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -240 0 0 {name=M26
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
C {lab_pin.sym} 4420 -270 0 0 {name=l105 lab=set_n}
C {lab_pin.sym} 4380 -240 0 1 {name=l106 lab=latn_inv}
C {lab_pin.sym} 4420 -210 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 4420 -240 0 0 {name=l108 lab=vss}
T {Buffer} 4460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4800 -480 0 0 {name=M27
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 4820 -450 0 0 {name=l109 lab=latp_inv}
C {lab_pin.sym} 4780 -480 0 1 {name=l110 lab=latp}
C {lab_pin.sym} 4820 -510 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 4820 -480 0 0 {name=l112 lab=vdda}
T {Buffer} 4860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -240 0 0 {name=M28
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
C {lab_pin.sym} 4820 -270 0 0 {name=l113 lab=latp_inv}
C {lab_pin.sym} 4780 -240 0 1 {name=l114 lab=latp}
C {lab_pin.sym} 4820 -210 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 4820 -240 0 0 {name=l116 lab=vss}
T {Buffer} 4860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5200 -480 0 0 {name=M29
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 5220 -450 0 0 {name=l117 lab=reset_n}
C {lab_pin.sym} 5180 -480 0 1 {name=l118 lab=latp_inv}
C {lab_pin.sym} 5220 -510 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 5220 -480 0 0 {name=l120 lab=vdda}
T {Buffer} 5260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -240 0 0 {name=M30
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
C {lab_pin.sym} 5220 -270 0 0 {name=l121 lab=reset_n}
C {lab_pin.sym} 5180 -240 0 1 {name=l122 lab=latp_inv}
C {lab_pin.sym} 5220 -210 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 5220 -240 0 0 {name=l124 lab=vss}
T {Buffer} 5260 -200 0 0 0.2 0.2 {}
