* Comparator in three levels, as xschem writes it, for the noise estimate's tests
.subckt fia inp inn outp outn clk vref vdda vss
XMNP outn inp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNN outp inn sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPP outn inp sp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPN outp inn sp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTP sp clkb top vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN sn clkd bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN sn clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIN2 clkd clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCRES top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
.ends

.subckt latch inp inn clk q qb done vdda vss
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 xn clk vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 xp clk vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt comparator inp inn clk vref outp outn vdda vss
xdelay latch_clk clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfia inp inn fia_outp fia_outn clk vref vdda vss fia
xlatch fia_outp fia_outn latch_clk outp outn done vdda vss latch
.ends comparator
