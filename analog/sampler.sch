v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped top-plate sampler} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {opin.sym} -100 -200 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=sample}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vdda}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Gate rides at the pin plus vdda while tracking, so its channel charge
hardly moves with the pin. 4/0.15 stays under 400 Ohm at ss_cold.
Standard Vt keeps the off leakage low while the top plate swings} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=in}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=sample_b}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdda}
T {Keeps the upper pins tracking while the boost is still uncharged
(first conversion after power-up). It opens 17 to 58 ns before MS,
so its charge returns to the pin. L = 1 keeps the hold leakage low} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MIP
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
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=sample}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=sample_b}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdda}
T {HVT because it is off with vdda across it in power-down} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIN
W=0.5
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
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=sample_b}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=sample}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {Minimum size} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=MDP
W=0.42
L=2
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
C {lab_pin.sym} 20 870 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} -20 900 0 0 {name=l18 lab=sample}
C {lab_pin.sym} 20 930 0 0 {name=l19 lab=delay}
C {lab_pin.sym} 20 900 0 0 {name=l20 lab=vdda}
T {Weak pull-up into the delay capacitor holds MS closed about 15 to 60 ns
after sample falls. L = 2, because the channel charge of a longer
device kicks delay past vdda as sample rises} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MDN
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
C {lab_pin.sym} 20 1070 0 0 {name=l21 lab=delay}
C {lab_pin.sym} -20 1100 0 0 {name=l22 lab=sample}
C {lab_pin.sym} 20 1130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l24 lab=vss}
T {Fast reset of the delay at the start of tracking} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CD model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l25 lab=delay}
C {lab_pin.sym} 0 1330 0 0 {name=l26 lab=vss}
T {About 130 fF of delay capacitance} 60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1500 0 0 {name=MBP
W=0.42
L=1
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
C {lab_pin.sym} 20 1470 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} -20 1500 0 0 {name=l28 lab=delay}
C {lab_pin.sym} 20 1530 0 0 {name=l29 lab=late_b}
C {lab_pin.sym} 20 1500 0 0 {name=l30 lab=vdda}
T {Squares up the slow delay edge. Weak, so that late falls and MCB
lets go only once the switch gate has charged at the start of tracking} 60 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MBN
W=0.5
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
C {lab_pin.sym} 20 1670 0 0 {name=l31 lab=late_b}
C {lab_pin.sym} -20 1700 0 0 {name=l32 lab=delay}
C {lab_pin.sym} 20 1730 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 1700 0 0 {name=l34 lab=vss}
T {Minimum size} 60 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1900 0 0 {name=MLP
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 1870 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} -20 1900 0 0 {name=l36 lab=late_b}
C {lab_pin.sym} 20 1930 0 0 {name=l37 lab=late}
C {lab_pin.sym} 20 1900 0 0 {name=l38 lab=vdda}
T {HVT because it is off with vdda across it in power-down.
W = 2 holds late at vdda while the gate charges} 60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MLN
W=0.5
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
C {lab_pin.sym} 20 2070 0 0 {name=l39 lab=late}
C {lab_pin.sym} -20 2100 0 0 {name=l40 lab=late_b}
C {lab_pin.sym} 20 2130 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l42 lab=vss}
T {Minimum size} 60 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l43 lab=boost_top}
C {lab_pin.sym} 900 30 0 0 {name=l44 lab=boost_bottom}
T {About 200 fF, so the gate rises by 85 to 90 % of vdda} 960 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MCB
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
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=boost_bottom}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=clamp}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
T {Grounds the capacitor bottom once MS has opened. Its gate, clamp,
rises 1 to 2 ns after late, so boost_top falls only after the gate} 960 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MCT
W=2
L=0.35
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
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=boost_top}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=gate}
C {lab_pin.sym} 920 430 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=well}
T {Charges the capacitor top to vdda while holding. Off in power-down
with the pin across it, so L = 0.35. W = 2 holds boost_top at vdda
against the edges. Well on the switched well} 960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MI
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
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=in}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=boost_bottom}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=vss}
T {Lifts the capacitor bottom to the pin while tracking} 960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT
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
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=boost_top}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=boost_x}
C {lab_pin.sym} 1820 30 0 0 {name=l59 lab=gate}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=well}
T {Passes the boosted capacitor top to the switch gate. W = 1 slows
the gate charge so that MCB can hold the capacitor bottom at vss} 1860 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MX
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
C {lab_pin.sym} 1820 170 0 0 {name=l61 lab=boost_x}
C {lab_pin.sym} 1780 200 0 0 {name=l62 lab=gate}
C {lab_pin.sym} 1820 230 0 0 {name=l63 lab=boost_bottom}
C {lab_pin.sym} 1820 200 0 0 {name=l64 lab=vss}
T {Holds the MT gate at the pin, so MT sees at most vdda while tracking} 1860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MXS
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
C {lab_pin.sym} 1820 370 0 0 {name=l65 lab=boost_x}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=sample_d}
C {lab_pin.sym} 1820 430 0 0 {name=l67 lab=boost_bottom}
C {lab_pin.sym} 1820 400 0 0 {name=l68 lab=vss}
T {Starts MT before the gate has risen, once MGS has cut the discharge path} 1860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 600 0 0 {name=MXP
W=0.84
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
C {lab_pin.sym} 1820 570 0 0 {name=l69 lab=pull}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=late_n}
C {lab_pin.sym} 1820 630 0 0 {name=l71 lab=boost_x}
C {lab_pin.sym} 1820 600 0 0 {name=l72 lab=vdda}
T {Turns MT off at the late edge. It waits for that edge, because an
earlier pull-up drives current into the pin through MX and MI.
HVT because it is off in power-down} 1860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MG
W=1
L=0.5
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
C {lab_pin.sym} 2720 -30 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 2680 0 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 2720 30 0 0 {name=l75 lab=guard}
C {lab_pin.sym} 2720 0 0 0 {name=l76 lab=vss}
T {Cascode on the gate discharge. The guard node is parked at vdda while
tracking, so its drain-source voltage is only the pin voltage.
L = 0.5 cuts the leakage that drains the boost in power-down} 2760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MGN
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
C {lab_pin.sym} 2720 170 0 0 {name=l77 lab=guard}
C {lab_pin.sym} 2680 200 0 0 {name=l78 lab=late}
C {lab_pin.sym} 2720 230 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 2720 200 0 0 {name=l80 lab=vss}
T {Pulls the switch gate to vss on the late edge} 2760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 400 0 0 {name=MGP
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
C {lab_pin.sym} 2720 370 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 2680 400 0 0 {name=l82 lab=late}
C {lab_pin.sym} 2720 430 0 0 {name=l83 lab=guard}
C {lab_pin.sym} 2720 400 0 0 {name=l84 lab=vdda}
T {Parks the guard node at vdda while tracking} 2760 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 800 0 0 {name=MXQ
W=0.84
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
C {lab_pin.sym} 1820 770 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 1780 800 0 0 {name=l86 lab=sample_d}
C {lab_pin.sym} 1820 830 0 0 {name=l87 lab=pull}
C {lab_pin.sym} 1820 800 0 0 {name=l88 lab=vdda}
T {Lets go of boost_x with sample_d at the start of tracking, before
late_n rises, so that MXS meets no pull-up} 1860 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MGS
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
C {lab_pin.sym} 2720 570 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 2680 600 0 0 {name=l90 lab=sample_b}
C {lab_pin.sym} 2720 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l92 lab=vss}
T {Cuts the gate discharge path one inverter after sample rises, so
that MT does not drain the boost into vss while late is still high} 2760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MWB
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
C {lab_pin.sym} 3620 -30 0 0 {name=l93 lab=boost_top}
C {lab_pin.sym} 3580 0 0 0 {name=l94 lab=boost_x}
C {lab_pin.sym} 3620 30 0 0 {name=l95 lab=well}
C {lab_pin.sym} 3620 0 0 0 {name=l96 lab=well}
T {Ties the well to boost_top while tracking, as MT does the gate} 3660 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=MWC
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 170 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 3580 200 0 0 {name=l98 lab=boost_top}
C {lab_pin.sym} 3620 230 0 0 {name=l99 lab=well}
C {lab_pin.sym} 3620 200 0 0 {name=l100 lab=well}
T {Pulls the well to vdda whenever boost_top is well below it, such as on
the first hold after a long power-down. LVT to conduct 0.4 V below vdda,
L = 1 to keep its leakage from the boost under a few nA at ff_hot} 3660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=CW model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l101 lab=well}
C {lab_pin.sym} 3600 430 0 0 {name=l102 lab=vss}
T {About 20 fF holds the well while boost_top and gate swing.
MCT and MT sit in this well, switched between vdda and boost_top,
because a well on boost_top forward biases the vdda diffusion of MCT
whenever boost_top falls below vdda} 3660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 600 0 0 {name=MSP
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
C {lab_pin.sym} 3620 570 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 3580 600 0 0 {name=l104 lab=sample_b}
C {lab_pin.sym} 3620 630 0 0 {name=l105 lab=sample_d}
C {lab_pin.sym} 3620 600 0 0 {name=l106 lab=vdda}
T {sample_d rises one inverter after sample_b falls} 3660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MSN
W=0.5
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
C {lab_pin.sym} 3620 770 0 0 {name=l107 lab=sample_d}
C {lab_pin.sym} 3580 800 0 0 {name=l108 lab=sample_b}
C {lab_pin.sym} 3620 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 3620 800 0 0 {name=l110 lab=vss}
T {Minimum size} 3660 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 1000 0 0 {name=MKP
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
C {lab_pin.sym} 3620 970 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 3580 1000 0 0 {name=l112 lab=late}
C {lab_pin.sym} 3620 1030 0 0 {name=l113 lab=late_n}
C {lab_pin.sym} 3620 1000 0 0 {name=l114 lab=vdda}
T {late_n is a sharp copy of late_b, whose fall follows the slow delay ramp.
HVT because it is off with vdda across it in power-down} 3660 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=MKN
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
C {lab_pin.sym} 3620 1170 0 0 {name=l115 lab=late_n}
C {lab_pin.sym} 3580 1200 0 0 {name=l116 lab=late}
C {lab_pin.sym} 3620 1230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3620 1200 0 0 {name=l118 lab=vss}
T {Minimum size} 3660 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 1400 0 0 {name=MQP
W=0.42
L=1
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
C {lab_pin.sym} 3620 1370 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 3580 1400 0 0 {name=l120 lab=late_b}
C {lab_pin.sym} 3620 1430 0 0 {name=l121 lab=clamp}
C {lab_pin.sym} 3620 1400 0 0 {name=l122 lab=vdda}
T {Weak, so that clamp rises 1 to 2 ns after late and the well
follows boost_top down. HVT because it is off in power-down} 3660 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=MQN
W=0.5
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
C {lab_pin.sym} 3620 1570 0 0 {name=l123 lab=clamp}
C {lab_pin.sym} 3580 1600 0 0 {name=l124 lab=late_b}
C {lab_pin.sym} 3620 1630 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3620 1600 0 0 {name=l126 lab=vss}
T {Minimum size} 3660 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1800 0 0 {name=CL model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1770 0 0 {name=l127 lab=late_b}
C {lab_pin.sym} 3600 1830 0 0 {name=l128 lab=vss}
T {About 9 fF slows late_b and takes up the kick of the delay edge} 3660 1770 0 0 0.2 0.2 {}
