Comparator alone, 1 mV at CM 0.9 V

.include comparator_rig.spice

* Input of +1 mV at CM 0.9 V
Vinp inp_src 0 0.9005
Vinn inn_src 0 0.8995

* Sampler opens at 550 ns, comparator clock rises at 700 ns
Vsample sample_src 0 pwl(0 {vdd} 0.55u {vdd} 0.551u 0)
Vclk clk_src 0 pwl(0 0 0.7u 0 0.701u {vdd} 1.011u {vdd} 1.012u 0)

.control
set num_threads=1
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
