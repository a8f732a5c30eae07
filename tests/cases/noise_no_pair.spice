* Comparator whose FIA has lost its input pair, for the noise estimate's tests
.subckt comparator inp inn clk vref outp outn vdda vss
X8 xfia_sn xfia_clkd xfia_bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 xfia_sp xfia_clkb xfia_top vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X10 xlatch_xn xfia_outn xlatch_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 xlatch_xp fia_outp xlatch_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 xlatch_tail latch_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
