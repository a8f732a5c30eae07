v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Top-plate sampler} 0 -260 0 0 0.5 0.5 {}
T {140/0.15 LVT in eight fingers carries the pin up to about 1.0 V.
Its width holds the ss_cold R_on peak near 1.0 V under 1.4 kOhm} -60 60 0 0 0.2 0.2 {}
T {40/1.35 LVT in four fingers conducts above 1.0 V at ss_cold 1.62 V.
L = 1.35 keeps its hold leakage under 1 nA with a 1.5 V pin
at ff, 85 C, 1.62 V, where its gate is only 0.12 V above the pin} 200 -120 0 0 0.2 0.2 {}
T {HVT because it is off with vdda across it in power-down.
W = 2 gives M2 a gate edge of a few ns, so the PMOS
opens at nearly the same instant at every pin voltage} 520 -120 0 0 0.2 0.2 {}
T {Minimum size} 520 210 0 0 0.2 0.2 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=in}
C {opin.sym} -100 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=sample}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdda}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=140
L=0.15
nf=8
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M2
W=40
L=1.35
nf=4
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
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=sample_b}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 0 0 0 {name=M3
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
C {lab_pin.sym} 580 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=sample}
C {lab_pin.sym} 580 30 0 0 {name=l11 lab=sample_b}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 560 150 0 0 {name=M4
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
C {lab_pin.sym} 580 120 0 0 {name=l13 lab=sample_b}
C {lab_pin.sym} 540 150 0 0 {name=l14 lab=sample}
C {lab_pin.sym} 580 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l16 lab=vss}
