* Cells of the stress script test
.subckt gate_pair a b g gb vdda vss
XMN a g b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMP b gb a vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 m=1
XMK mid g vss vss sky130_fd_pr__nfet_01v8 L = 0.5 W = 1
XC b vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
