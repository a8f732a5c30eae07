Clock excursion test deck

xdut top_p top_n clk cref outp outn vdda_comp 0 core

.control
tran 0.5n 3n
.endc

.end
