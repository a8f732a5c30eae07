Comparator alone, decision time at 1 mV and input common mode 0.3 and 0.9 V

* Supplies, and the reference through 100 Ohm
Vdda vdda 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100

* Inputs through 1 kOhm into the 4.7 pF of one DAC array per side. Each measured decision
* follows one of the other sign, so the output latch has to flip.
Vinp inp_src 0 pwl(0 0.8995 0.64u 0.8995 0.641u 0.9005 1.265u 0.9005 1.266u 0.2995 1.89u 0.2995 1.891u 0.3005)
Vinn inn_src 0 pwl(0 0.9005 0.64u 0.9005 0.641u 0.8995 1.265u 0.8995 1.266u 0.3005 1.89u 0.3005 1.891u 0.2995)
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Ctop_p inp 0 4.7p
Ctop_n inn 0 4.7p

* Clock at 1.6 MHz through 50 Ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 0.3u 1n 1n 0.311u 0.625u)
Rclk clk_src clk 50

* Comparator into the logic's input load
xdut inp inn clk vref outp outn vdda 0 comparator
Cout_p outp 0 6f
Cout_n outn 0 6f

* Tighten the tolerances, since the default reltol allows about 1 mV of error on a 0.9 V input
.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.save v(inp) v(inn) v(clk) v(outp) v(outn) v(vdda)

.control
set num_threads=1
echo "comparator_alone: four decisions, -1 and +1 mV at CM 0.9 V, then at CM 0.3 V"
tran 0.1n 2.5u 0 1n
let half = v(vdda)[0] / 2

echo "comparator_alone: +1 mV at CM 0.9 V"
meas tran t_clk_0p9 when v(clk)=$&half rise=2
let window_0p9 = t_clk_0p9 + 311e-9
meas tran t_out_0p9 when v(outp)=$&half rise=1 from=$&t_clk_0p9 to=$&window_0p9

echo "comparator_alone: -1 mV at CM 0.3 V"
meas tran t_clk_low when v(clk)=$&half rise=3
let window_low = t_clk_low + 311e-9
meas tran t_fall_0p3 when v(outp)=$&half fall=1 from=$&t_clk_low to=$&window_low

echo "comparator_alone: +1 mV at CM 0.3 V"
meas tran t_clk_0p3 when v(clk)=$&half rise=4
let window_0p3 = t_clk_0p3 + 311e-9
meas tran t_out_0p3 when v(outp)=$&half rise=1 from=$&t_clk_0p3 to=$&window_0p3

let decision_ns_cm_0p9 = (t_out_0p9 - t_clk_0p9) * 1e9
let decision_ns_cm_0p3 = (t_out_0p3 - t_clk_0p3) * 1e9
let decision_ns = max(decision_ns_cm_0p9, decision_ns_cm_0p3)
echo "decision_ns_cm_0p9 = $&decision_ns_cm_0p9"
echo "decision_ns_cm_0p3 = $&decision_ns_cm_0p3"
echo "decision_ns = $&decision_ns"
.endc

.end
