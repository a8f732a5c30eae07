* Amesar converter rig: supplies, clock, reset, logic and the converter

.include ../analog/amesar.spice

.param period=625n

* Tighten the relative tolerance. XSPICE drops trtol to 1, and with the default reltol the
* comparator's few-nanosecond decisions came out wrong by up to 20 mV at CM 0.3 V.
.options reltol=1e-4

* Supplies and the reference through its source resistance
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_source 0 {vref}
rref vref_source vref 100

* Clock with real edges, rising at period/2 and every period after
vclk clk_source 0 pulse(0 {vddd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
cw_clk clk 0 20f

* Pull rst_n low at 10 ns and release it at 1 us. d_cosim starts every input at 0 with no event,
* so a reset held from t = 0 would act only on the first clock edge.
vrst rst_source 0 pwl(0 {vddd} 10n {vddd} 11n 0 1u 0 1.001u {vddd})
rrst rst_source rst_n 50
cw_rst rst_n 0 20f

* Inputs through 1 kOhm per side
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* Converter
xamesar vinp vinn vref vdda 0 sample comp_clk
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ comp_p comp_n amesar

* SAR logic and its bridges. XSPICE allows no delay below 1 ps, so 1 ps stands for zero.
abridge_in [clk rst_n pd comp_p] [clk_d rst_n_d pd_d comp_p_d] logic_in
alogic [clk_d rst_n_d pd_d comp_p_d]
+ [sample_d comp_clk_d
+  dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+  dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sar_logic
abridge_out
+ [sample_d comp_clk_d
+  dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+  dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [sample_cell comp_clk_cell
+  dac_p9_cell dac_p8_cell dac_p7_cell dac_p6_cell dac_p5_cell dac_p4_cell dac_p3_cell dac_p2_cell dac_p1_cell dac_p0_cell
+  dac_n9_cell dac_n8_cell dac_n7_cell dac_n6_cell dac_n5_cell dac_n4_cell dac_n3_cell dac_n2_cell dac_n1_cell dac_n0_cell
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] logic_out
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"] delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* Output resistance of the logic's drivers into the converter
rdrive_sample sample_cell sample 500
rdrive_comp_clk comp_clk_cell comp_clk 500
rdrive_dac_p9 dac_p9_cell dac_p9 500
rdrive_dac_p8 dac_p8_cell dac_p8 500
rdrive_dac_p7 dac_p7_cell dac_p7 500
rdrive_dac_p6 dac_p6_cell dac_p6 500
rdrive_dac_p5 dac_p5_cell dac_p5 500
rdrive_dac_p4 dac_p4_cell dac_p4 500
rdrive_dac_p3 dac_p3_cell dac_p3 500
rdrive_dac_p2 dac_p2_cell dac_p2 500
rdrive_dac_p1 dac_p1_cell dac_p1 500
rdrive_dac_p0 dac_p0_cell dac_p0 500
rdrive_dac_n9 dac_n9_cell dac_n9 500
rdrive_dac_n8 dac_n8_cell dac_n8 500
rdrive_dac_n7 dac_n7_cell dac_n7 500
rdrive_dac_n6 dac_n6_cell dac_n6 500
rdrive_dac_n5 dac_n5_cell dac_n5 500
rdrive_dac_n4 dac_n4_cell dac_n4 500
rdrive_dac_n3 dac_n3_cell dac_n3 500
rdrive_dac_n2 dac_n2_cell dac_n2 500
rdrive_dac_n1 dac_n1_cell dac_n1 500
rdrive_dac_n0 dac_n0_cell dac_n0 500
