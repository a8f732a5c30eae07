* Two source followers into an ideal decision, for the offset sensitivity's known answer
.subckt comparator inp inn clk vref outp outn vdda vss
X1 vdda inp sp sp sky130_fd_pr__nfet_01v8 w=1 l=1
X2 vdda inn sn sn sky130_fd_pr__nfet_01v8 w=1 l=1
X3 sn inn vdda sn sky130_fd_pr__nfet_01v8 w=1 l=1
X4 idle clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 vdda clk vdda vdda sky130_fd_pr__nfet_01v8 w=1 l=0.15
Ip sp vss 1u
In sn vss 2u
Ridle vdda idle 100k
Bp dp vss v = 0.9 + 0.9 * tanh(1e5 * (v(sp) - v(sn)))
Bn dn vss v = 0.9 - 0.9 * tanh(1e5 * (v(sp) - v(sn)))
Rp dp outp 1k
Rn dn outn 1k
.ends
