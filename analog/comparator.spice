* Amesar comparator

.subckt comparator inp inn clk vref outp outn vdda vss

* Clock inverter
* The PMOS are HVT because several are off with vdda across them while the clock is parked low.
xclk_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Delay the latch clock so the pre-amplifier integrates first
* Each slow edge comes from a 1 um device into a 3 x 4 um MIM (about 26 fF). Longer devices alone kicked
* their small drain nodes 0.8 V past the rails through their channel charge. 3 x 3 um MIMs left the drawn
* FIA gain at CM 0.3 V at 3.5 at slow, 0 C, 1.62 V with low passives, under the budget of 4.
xdelay1_p delay1 clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1_n delay1 clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdelay1 delay1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=4 MF=1 m=1
xdelay2_p delay2 delay1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdelay2 delay2 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=4 MF=1 m=1
xlatch_clk_p latch_clk delay2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_clk_n latch_clk delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Quench the pre-amplifier once the latch has decided, fia_clk = clk and not done
xquench_p1 quench clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquench_p2 fia_clk done quench vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquench_n1 fia_clk clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xquench_n2 fia_clk done vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pre-amplifier and latch
xfia inp inn fia_outp fia_outn fia_clk vref vdda vss fia
xlatch fia_outp fia_outn latch_clk outp outn done vdda vss latch

.ends comparator
