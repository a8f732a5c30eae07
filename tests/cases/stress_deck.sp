Stress script test deck

.subckt wrapper top g vdda
Rin src in 1k
xpair in top g gb vdda 0 gate_pair
.ends

.subckt load top vss
XC top vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends

xfirst top_1 g vdda wrapper
xsecond top_2 g vdda wrapper
xload top_1 0 load

.control
tran 1n 4n
.endc

.end
