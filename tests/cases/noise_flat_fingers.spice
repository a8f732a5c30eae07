* Comparator flattened as an extraction writes it, pair devices split into fingers, for the noise estimate's tests
.subckt comparator inp inn clk vref outp outn vdda vss
X0 xfia_outn inp xfia_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5
X1 xfia_sn inp xfia_outn vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5
X2 fia_outp inn xfia_sn vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5
X3 xfia_sn inn fia_outp vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5
X4 xfia_outn inp xfia_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
X5 xfia_sp inp xfia_outn vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
X6 fia_outp inn xfia_sp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
X7 xfia_sp inn fia_outp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
X8 xfia_sn xfia_clkd xfia_bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 xfia_sp xfia_clkb xfia_top vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X10 xlatch_xn xfia_outn xlatch_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X11 xlatch_tail xfia_outn xlatch_xn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X12 xlatch_xp fia_outp xlatch_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 xlatch_tail latch_clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 xfia_top xfia_bot 150f
.ends
