* Budget test netlist, a net outside every part
.subckt fia inp inn outp outn clk vref vdda vss
XMTP top clk vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2
XMNP outn inp sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5
XMAP sharep clk vref vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XCRES top bot sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XMIP clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends
.subckt comparator inp inn clk vref outp outn vdda vss
xclk_p stray clk vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.6 L=0.15
xcdelay1 vdda delay1 sky130_fd_pr__cap_mim_m3_1 W=3 L=4 MF=1 m=1
xtie vdda vref vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xfia inp inn fia_outp fia_outn clkb vref vdda vss fia
.ends
