v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Floating inverter amplifier} 0 -900 0 0 0.5 0.5 {}
T {The reservoir is recharged to vdda and vss, so its plates settle near CM + VSG and CM - VGS. The
pair is sized so that no plate junction is forward biased by more than 0.3 V at CM 0.3 or 0.9 V.
The outputs, sp and sn are cleared to vss in reset, and at the rising clock each output shares its
charge with a capacitor precharged to vref. That starts the outputs near 0.9 V, inside the window where
both halves stay saturated from CM 0.3 to 0.9 V. A reset to vref left the PMOS half in triode at CM 0.3 V.
The clock arrives inverted as clkb, already quenched by the latch. Rising clock order: MRN and the clears
open, MTP closes, MRP opens, MTN closes and the share pulse starts, then share_gate falls, the share pulse
ends and the outputs integrate.} 0 -800 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=clkb}
C {ipin.sym} -300 -120 0 0 {name=p9 lab=share_gate}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vref}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNP
W=3.5
L=0.5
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {LVT NMOS in weak inversion carries most of the gain, 1.75 um2 for offset} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNN
W=3.5
L=0.5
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
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {Matched to MNP} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPP
W=3
L=0.5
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
C {lab_pin.sym} 20 -210 0 0 {name=l1001 lab=outn}
C {lab_pin.sym} -20 -240 0 1 {name=l1002 lab=inp}
C {lab_pin.sym} 20 -270 0 0 {name=l1003 lab=sp}
C {lab_pin.sym} 20 -240 0 0 {name=l1004 lab=vdda}
T {Standard PMOS, so that the pair still integrates at ss, 0 C, 1.62 V. W sets the balance point} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MPN
W=3
L=0.5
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
C {lab_pin.sym} 420 -210 0 0 {name=l1005 lab=outp}
C {lab_pin.sym} 380 -240 0 1 {name=l1006 lab=inn}
C {lab_pin.sym} 420 -270 0 0 {name=l1007 lab=sp}
C {lab_pin.sym} 420 -240 0 0 {name=l1008 lab=vdda}
T {Matched to MPP} 460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -480 0 0 {name=MTP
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
C {lab_pin.sym} 220 -450 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 180 -480 0 1 {name=l18 lab=clkb}
C {lab_pin.sym} 220 -510 0 0 {name=l19 lab=top}
C {lab_pin.sym} 220 -480 0 0 {name=l20 lab=vdda}
T {Tail switch, HVT since it blocks vdda in power-down. 1 um halves its gate charge on fia_clkb} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MTN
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
C {lab_pin.sym} 220 210 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 180 240 0 1 {name=l22 lab=clkd}
C {lab_pin.sym} 220 270 0 0 {name=l23 lab=bot}
C {lab_pin.sym} 220 240 0 0 {name=l24 lab=vss}
T {Tail switch, 1 um like MTP} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -480 0 0 {name=MRP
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
C {lab_pin.sym} 820 -450 0 0 {name=l1009 lab=top}
C {lab_pin.sym} 780 -480 0 1 {name=l1010 lab=clkd}
C {lab_pin.sym} 820 -510 0 0 {name=l1011 lab=vdda}
C {lab_pin.sym} 820 -480 0 0 {name=l1012 lab=vdda}
T {Recharge, 1 um. It still fills sp from vdda in the gap before clkd rises, and the stress bench
reads no worse at ss_cold or ff_hot than with 3 um, which only loaded clkd} 860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MRN
W=0.6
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
C {lab_pin.sym} 820 210 0 0 {name=l29 lab=bot}
C {lab_pin.sym} 780 240 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l32 lab=vss}
T {Recharge, 0.6 um} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=MOP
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
C {lab_pin.sym} 1220 -270 0 0 {name=l1013 lab=outp}
C {lab_pin.sym} 1180 -240 0 1 {name=l1014 lab=clkb}
C {lab_pin.sym} 1220 -210 0 0 {name=l1015 lab=vss}
C {lab_pin.sym} 1220 -240 0 0 {name=l1016 lab=vss}
T {Outputs and pair sources are cleared in reset, so both halves carry no current and keep no memory} 1260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MON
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
C {lab_pin.sym} 1220 -30 0 0 {name=l1017 lab=outn}
C {lab_pin.sym} 1180 0 0 1 {name=l1018 lab=clkb}
C {lab_pin.sym} 1220 30 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l1020 lab=vss}
T {Output clear} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MCP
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
C {lab_pin.sym} 1220 210 0 0 {name=l1021 lab=sp}
C {lab_pin.sym} 1180 240 0 1 {name=l1022 lab=clkb}
C {lab_pin.sym} 1220 270 0 0 {name=l1023 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l1024 lab=vss}
T {Clears sp} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MCN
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
C {lab_pin.sym} 1220 450 0 0 {name=l1025 lab=sn}
C {lab_pin.sym} 1180 480 0 1 {name=l1026 lab=clkb}
C {lab_pin.sym} 1220 510 0 0 {name=l1027 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l1028 lab=vss}
T {Clears sn} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -240 0 0 {name=MIP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -210 0 0 {name=l57 lab=clkd}
C {lab_pin.sym} 1980 -240 0 1 {name=l58 lab=clkb}
C {lab_pin.sym} 2020 -270 0 0 {name=l59 lab=vdda}
C {lab_pin.sym} 2020 -240 0 0 {name=l60 lab=vdda}
T {Closes the NMOS tail one gate after MRN opens} 2060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MIN2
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
C {lab_pin.sym} 2020 -30 0 0 {name=l61 lab=clkd}
C {lab_pin.sym} 1980 0 0 1 {name=l62 lab=clkb}
C {lab_pin.sym} 2020 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l64 lab=vss}
T {Clock inverter, sized down with the clkd load} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -120 0 0 {name=CRES model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -150 0 0 {name=l85 lab=top}
C {lab_pin.sym} 800 -90 0 0 {name=l86 lab=bot}
T {C_RES 150 fF, reaches 9.5 fC of C_RES x dV_S at 63 mV of droop} 860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -240 0 0 {name=MAP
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
C {lab_pin.sym} 3220 -210 0 0 {name=l1029 lab=sharep}
C {lab_pin.sym} 3180 -240 0 1 {name=l1030 lab=clkd}
C {lab_pin.sym} 3220 -270 0 0 {name=l1031 lab=vref}
C {lab_pin.sym} 3220 -240 0 0 {name=l1032 lab=vref}
T {Charges the share capacitor to vref in reset. On in power-down, so L 0.15 is allowed.
The n-well is on vref, so that vref may rise before vdda} 3260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MAN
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
C {lab_pin.sym} 3220 30 0 0 {name=l1033 lab=sharen}
C {lab_pin.sym} 3180 0 0 1 {name=l1034 lab=clkd}
C {lab_pin.sym} 3220 -30 0 0 {name=l1035 lab=vref}
C {lab_pin.sym} 3220 0 0 0 {name=l1036 lab=vref}
T {Matched to MAP} 3260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -240 0 0 {name=MSP1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -270 0 0 {name=l1037 lab=outp}
C {lab_pin.sym} 3580 -240 0 1 {name=l1038 lab=clkd}
C {lab_pin.sym} 3620 -210 0 0 {name=l1039 lab=midp}
C {lab_pin.sym} 3620 -240 0 0 {name=l1040 lab=vss}
T {Share pulse, clkd high and share_gate high, about 1 ns} 3660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MSP2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 0 {name=l1041 lab=midp}
C {lab_pin.sym} 3580 0 0 1 {name=l1042 lab=share_gate}
C {lab_pin.sym} 3620 30 0 0 {name=l1043 lab=sharep}
C {lab_pin.sym} 3620 0 0 0 {name=l1044 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 240 0 0 {name=MSN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 210 0 0 {name=l1045 lab=outn}
C {lab_pin.sym} 3580 240 0 1 {name=l1046 lab=clkd}
C {lab_pin.sym} 3620 270 0 0 {name=l1047 lab=midn}
C {lab_pin.sym} 3620 240 0 0 {name=l1048 lab=vss}
T {Matched to MSP1} 3660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 480 0 0 {name=MSN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 450 0 0 {name=l1049 lab=midn}
C {lab_pin.sym} 3580 480 0 1 {name=l1050 lab=share_gate}
C {lab_pin.sym} 3620 510 0 0 {name=l1051 lab=sharen}
C {lab_pin.sym} 3620 480 0 0 {name=l1052 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -240 0 0 {name=CSP model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -270 0 0 {name=l1062 lab=sharep}
C {lab_pin.sym} 4000 -210 0 0 {name=l1063 lab=vss}
T {Share capacitor, about 77 fF. The outputs carry no MIM load, only the pair's drains, the latch
gates and 14 fF of drawn wire. At 4.6 um the drawn FIA output CM at the latch clock fell to 0.70 V
at ss_cold and CM 0.9 V, and the latch took 27 ns to decide} 4060 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=CSN model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l1065 lab=sharen}
C {lab_pin.sym} 4000 30 0 0 {name=l1066 lab=vss}
T {Matched to CSP} 4060 40 0 0 0.2 0.2 {}
