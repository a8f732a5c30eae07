* Cells of the clock excursion test, flattened as the extraction gives them
.subckt core inp inn clk vref outp outn vdda vss
X0 clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
X1 clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
X2 outp fia_outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
X3 outn fia_outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
X4 xpre_clkd clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
X5 xpre_sp xpre_clkd xpre_top vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2
X6 xpre_sn xpre_clkd xpre_bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
X7 fia_outn inp xpre_sp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=3
X8 fia_outp inn xpre_sp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=3
X9 fia_outn inp xpre_sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5
X10 fia_outp inn xpre_sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5
X11 xpre_top xpre_bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
X12 xpre_sharep xpre_clkd vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Cw0 clk clkb 0.9f
Cw1 xpre_clkd xpre_bot 0.4f
.ends
