* Amesar converter, analog part

.include comparator.spice

.subckt amesar vinp vinn vref vdda vss sample comp_clk
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ comp_p comp_n

* Top-plate samplers
xsample_p vinp top_p sample vdda vss sampler
xsample_n vinn top_n sample vdda vss sampler

* Capacitor arrays
xdac_p top_p dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 vref vss dac
xdac_n top_n dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref vss dac

* Comparator
xcomparator top_p top_n comp_clk vref comp_p comp_n vdda vss comparator

* Estimated wire loads
cw_top_p top_p vss 50f
cw_top_n top_n vss 50f
cw_sample sample vss 12f
cw_comp_clk comp_clk vss 6f
cw_comp_p comp_p vss 6f
cw_comp_n comp_n vss 6f
cw_dac_p9 dac_p9 vss 5f
cw_dac_p8 dac_p8 vss 5f
cw_dac_p7 dac_p7 vss 5f
cw_dac_p6 dac_p6 vss 5f
cw_dac_p5 dac_p5 vss 5f
cw_dac_p4 dac_p4 vss 5f
cw_dac_p3 dac_p3 vss 5f
cw_dac_p2 dac_p2 vss 5f
cw_dac_p1 dac_p1 vss 5f
cw_dac_p0 dac_p0 vss 5f
cw_dac_n9 dac_n9 vss 5f
cw_dac_n8 dac_n8 vss 5f
cw_dac_n7 dac_n7 vss 5f
cw_dac_n6 dac_n6 vss 5f
cw_dac_n5 dac_n5 vss 5f
cw_dac_n4 dac_n4 vss 5f
cw_dac_n3 dac_n3 vss 5f
cw_dac_n2 dac_n2 vss 5f
cw_dac_n1 dac_n1 vss 5f
cw_dac_n0 dac_n0 vss 5f

.ends amesar
