Comparator alone, 1 mV at CM 0.9 V

.include ../analog/comparator.spice

* Supplies and references
Vdda vdda 0 {vdd}
Vcomp vdda_comp 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vcref cref_src 0 {vref}
Rcref cref_src cref 100

* Input of +1 mV at CM 0.9 V through 1 kOhm per side
Vinp inp_src 0 0.9005
Vinn inn_src 0 0.8995
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* Sampler opens at 550 ns, comparator clock rises at 700 ns
Vsample sample_src 0 pwl(0 {vdd} 0.55u {vdd} 0.551u 0)
Rsample sample_src sample 50
Vclk clk_src 0 pwl(0 0 0.7u 0 0.701u {vdd} 1.011u {vdd} 1.012u 0)
Rclk clk_src clk 50

* Samplers with the DAC arrays as top-plate loads, every bottom plate at vref
xsample_p inp top_p sample vdda 0 sampler
xsample_n inn top_n sample vdda 0 sampler
xdac_p top_p 0 0 0 0 0 0 0 0 0 vref 0 dac
xdac_n top_n 0 0 0 0 0 0 0 0 0 vref 0 dac
cw_top_p top_p 0 50f
cw_top_n top_n 0 50f

* Comparator into the logic's input load
xdut top_p top_n clk cref outp outn vdda_comp 0 comparator
cw_outp outp 0 6f
cw_outn outn 0 6f

.options reltol=1e-5 vntol=1e-7 abstol=1e-13

.control
echo "comp: one decision, +1 mV at CM 0.9 V"
tran 0.1n 1.1u 0 1n
let half = v(vdda_comp)[0] / 2
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_out when v(outp)=$&half rise=1 from=0.7u
let decision_ns = (t_out - t_clk) * 1e9
echo "decision_ns = $&decision_ns"
meas tran outp_end find v(outp) at=1.0u
meas tran outn_end find v(outn) at=1.0u
let decided_high = outp_end gt outn_end
echo "decided_high = $&decided_high"
.endc

.end
