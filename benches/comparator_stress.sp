Comparator device voltages at the low and high input common mode and at full scale

.include comparator_rig.spice

* Inputs, one case every 1.25 us: +-1 mV at CM 0.3 and 0.9 V, then +-1.2 V at CM 0.9 V
Vinp inp_src 0 pwl(0 0.3
+ 1.30u 0.3  1.31u 0.3005  2.55u 0.3005  2.56u 0.2995
+ 3.80u 0.2995  3.81u 0.9005  5.05u 0.9005  5.06u 0.8995
+ 6.30u 0.8995  6.31u 1.5  7.55u 1.5  7.56u 0.3)
Vinn inn_src 0 pwl(0 1.5
+ 1.30u 1.5  1.31u 0.2995  2.55u 0.2995  2.56u 0.3005
+ 3.80u 0.3005  3.81u 0.8995  5.05u 0.8995  5.06u 0.9005
+ 6.30u 0.9005  6.31u 0.3  7.55u 0.3  7.56u 1.5)

* Sampler and comparator clocks as in the comparator bench
Vsample sample_src 0 pulse({vdd} 0 0.55u 1n 1n 0.55u 1.25u)
Vclk clk_src 0 pulse(0 {vdd} 0.7u 1n 1n 0.311u 1.25u)

.control
set num_threads=1
echo "comparator_stress: transient, 7 cases of 1.25 us"
tran 0.1n 8.75u 0 1n

* Write the comparator's nodes for scripts/stress.py
echo "comparator_stress: node voltages into stress.txt"
set wr_singlescale
set wr_vecnames
wrdata stress.txt clk cref outn outp top_n top_p vdda_comp xdut.clkb xdut.tap xdut.delay xdut.share_b
+ xdut.share_gate xdut.latch_en xdut.latch_en_mid xdut.latch_clk_b xdut.latch_clk xdut.done_n xdut.quench
+ xdut.fia_clkb xdut.fia_outn xdut.fia_outp xdut.xfia.bot xdut.xfia.clkd xdut.xfia.midn xdut.xfia.midp
+ xdut.xfia.sharen xdut.xfia.sharep xdut.xfia.sn xdut.xfia.sp xdut.xfia.top xdut.xlatch.latn
+ xdut.xlatch.latn_inv xdut.xlatch.latp xdut.xlatch.latp_inv xdut.xlatch.nd xdut.xlatch.nq
+ xdut.xlatch.nqb xdut.xlatch.reset_n xdut.xlatch.set_n xdut.xlatch.tail xdut.xlatch.xn xdut.xlatch.xp
.endc

.end
