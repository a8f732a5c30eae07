* Amesar comparator

.subckt comparator inp inn clk vref outp outn vdda vss

* Clock inverter
* The PMOS are HVT because several are off with vdda across them while the clock is parked low.
xclk_p clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Time the share pulse and the latch clock from one poly resistor
* Each is a snake of 0.35 um poly, and L is the length that its drawn bends give. clkb falls into about
* 0.9 Mohm and the few femtofarads of gates at its far end. The delay MIMs that this replaces charged
* about 70 fF on every decision. A tap near the driven end ends the share pulse, so the
* pulse stays near a nanosecond at ss, 0 C, where the latch clock alone would end it too early.
xrtap clkb tap vss sky130_fd_pr__res_xhigh_po_0p35 L=29.59 mult=1
xrdelay tap delay vss sky130_fd_pr__res_xhigh_po_0p35 L=92.63 mult=1

* Share gate, the tap buffered back to full swing so the share switches pass the whole charge
xshare_b_p share_b tap vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshare_b_n share_b tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshare_p share_gate share_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshare_n share_gate share_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch clock, a NOR of clkb and the delayed edge, so the latch resets as soon as the clock falls
* The NOR's output follows the slow delay node, so two inverters square it up. A latch clock that rose
* over 3 ns let both StrongARM nodes fall together and cost 6 ns at ss, 0 C.
xlatch_en_p1 latch_en_mid clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_en_p2 latch_en delay latch_en_mid vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_en_n1 latch_en clkb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_en_n2 latch_en delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_b_p latch_clk_b latch_en vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_b_n latch_clk_b latch_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch_clk_p latch_clk latch_clk_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_clk_n latch_clk latch_clk_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Quench the pre-amplifier once the latch has decided, fia_clkb = not (clk and done_n)
xquench_p1 fia_clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquench_p2 fia_clkb done_n vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquench_n1 fia_clkb clk quench vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquench_n2 quench done_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pre-amplifier and latch
xfia inp inn fia_outp fia_outn fia_clkb share_gate vref vdda vss fia
xlatch fia_outp fia_outn latch_clk outp outn done_n vdda vss latch

.ends comparator
