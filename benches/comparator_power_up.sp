Comparator power-up with the reference before the analog supply and after it

.include ../analog/comparator.spice

* Two comparators with their own supplies, the reference through 100 Ohm as at the pin
* The clock is parked low as in power-down, and the inputs sit at CM 0.9 V from the start.
Vref_a vref_a_src 0 pwl(0 0 1u 0 2u {vref})
Rref_a vref_a_src vref_a 100
Vdda_a vdda_a 0 pwl(0 0 4u 0 5u {vdd})
xvref_first in_p in_n 0 vref_a outp_a outn_a vdda_a 0 comparator

Vref_b vref_b_src 0 pwl(0 0 4u 0 5u {vref})
Rref_b vref_b_src vref_b 100
Vdda_b vdda_b 0 pwl(0 0 1u 0 2u {vdd})
xvdda_first in_p in_n 0 vref_b outp_b outn_b vdda_b 0 comparator

Vinp in_p_src 0 0.9
Rinp in_p_src in_p 1k
Vinn in_n_src 0 0.9
Rinn in_n_src in_n 1k

.control
set num_threads=1
save nointernals
echo "comparator_power_up: transient, each supply ramped over 1 us, 7 us"
tran 1n 7u 0 5n

* Largest reference current of each order
let ref_a_ua = abs(i(vref_a)) * 1e6
let ref_b_ua = abs(i(vref_b)) * 1e6
meas tran vref_first_current_ua max ref_a_ua
meas tran vdda_first_current_ua max ref_b_ua

* Write every node voltage for scripts/stress.py
echo "comparator_power_up: every node voltage into stress.txt"
set wr_singlescale
set wr_vecnames
wrdata stress.txt all
.endc

.end
