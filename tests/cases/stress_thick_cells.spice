* Cells of the stress script thick-oxide test
.subckt switch_pair top g en
XMH top g mid 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XMT mid en 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends
