* net_caps test netlist
.subckt comparator clk vdda vss
X0 fia_clkb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 fia_clkb vss 2f
Cw1 fia_clkb xfia_clkd 1.5e-15
Cw2 xfia_clkd vdda 0.5f
Cw3 share_gate vss 3e-15
Cw4 latch_clk vss 4f
Cw5 clk clkb 0.25f
Cw6 clkb tap 1f
Cw7 delay delay_b 1f
Cw8 share_b latch_clk_b 1f
Cw9 nand_mid quench 100a
Cw10 done_n vss 2f
.ends
