* Cells of the clock excursion test
.subckt core inp inn clk vref outp outn vdda vss
XCLKP clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XCLKN clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xpre inp inn fia_outp fia_outn clkb vref vdda vss pre
XOP outp fia_outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XON outn fia_outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

.subckt pre inp inn outp outn clkb vref vdda vss
XMD clkd clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMT sp clkd top vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2
XMB sn clkd bot vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XMPP outn inp sp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=3
XMPN outp inn sp vdda sky130_fd_pr__pfet_01v8 L=0.5 W=3
XMNP outn inp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5
XMNN outp inn sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5
XCRES top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMAP sharep clkd vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
CSP sharep vss 10f
.ends
