* Amesar comparator

.subckt comparator inp inn clk vref outp outn vdda vss

* Clock inverter
* The PMOS are HVT because several are off with vdda across them while the clock is parked low.
xclk_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Time the share pulse and the latch clock from one poly resistor
* Each is a snake of 0.35 um poly, and L is the length that its drawn bends give. clkb falls into about
* 0.8 Mohm and the few femtofarads of gates at its far end. The delay MIMs that this replaces charged
* about 70 fF on every decision. A tap near the driven end ends the share pulse, so the
* pulse stays near a nanosecond at ss, 0 C, where the latch clock alone would end it too early.
xrtap clkb tap vss sky130_fd_pr__res_xhigh_po_0p35 L=29.59 mult=1
* The far snake has 12 segments of 6.5 um. At 7.5 um the drawn comparator decided in 19.6 ns at ss, 0 C.
xrdelay tap delay vss sky130_fd_pr__res_xhigh_po_0p35 L=80.63 mult=1

* Share gate, the tap buffered back to full swing so the share switches pass the whole charge
xshare_b_p share_b tap vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshare_b_n share_b tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshare_p share_gate share_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The share gate falls through a long NMOS, as slowly as it did on 22 fF of drawn wire before the clock rows
* moved under the FIA. The faster fall on 6 fF raised the offset change over CM at ss, 0 C to 3.65 mV.
xshare_n share_gate share_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch clock, a NAND of clk and the inverted delay, so the latch resets as soon as the clock falls
* The delay node drives one inverter and nothing else. As a NOR input it was kicked below vss through the
* NOR's gate-drain overlap each time the NOR output fell at the clock edge, by up to 74 mV at ff, 85 C,
* and it recovers only through the resistor.
xdelay_b_p delay_b delay vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_b_n delay_b delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_b_p1 latch_clk_b clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_b_p2 latch_clk_b delay_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_b_n1 latch_clk_b delay_b nand_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_b_n2 nand_mid clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The latch-clock driver is split into halves drawn either side of the latch. Drawn on one side, it
* coupled 0.27 fF more into that side's latch node, and the latch decided against a 10 mV input.
xlatch_clk_p1 latch_clk latch_clk_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_p2 latch_clk latch_clk_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_n1 latch_clk latch_clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_n2 latch_clk latch_clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Quench the pre-amplifier once the latch has decided, fia_clkb = not (clk and done_n)
* The NAND is 0.5 um. At 1 um its own drains took a fifth of the quench energy.
xquench_p1 fia_clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xquench_p2 fia_clkb done_n vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xquench_n1 fia_clkb clk quench vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xquench_n2 quench done_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pre-amplifier and latch
xfia inp inn fia_outp fia_outn fia_clkb share_gate vref vdda vss fia
xlatch fia_outp fia_outn latch_clk outp outn done_n vdda vss latch

.ends comparator
