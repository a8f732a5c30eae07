Amesar SAR logic co-simulation smoke test

.param vddd=1.8
.param period=625n

vddd vddd 0 {vddd}

* Clock with real edges
vclk clk_source 0 pulse(0 {vddd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
cclk clk 0 20f

* Start rst_n high and pull it low at 10 ns. The co-simulator starts every input at 0 without an
* event, so a reset held from t = 0 would only act on the first clock edge.
vrst rst_source 0 pwl(0 {vddd} 10n {vddd} 11n 0 1u 0 1.001u {vddd})
rrst rst_source rst_n 50
crst rst_n 0 20f

* Power-down raised in cycle 8 of the fourth conversion, which is discarded, and released 5 us later
vpd pd_source 0 pwl(0 0 {58.25*period} 0 {58.25*period+1n} {vddd} {66.25*period} {vddd} {66.25*period+1n} 0)
rpd pd_source pd 50
cpd pd 0 20f

* Decisions 1 0 1 0 from cycle 5, each set 50 ns after the falling clock edge
vcomp comp_source 0 pulse(0 {vddd} {7*period+50n} 1n 1n {period-1n} {2*period})
rcomp comp_source comp_p 50
ccomp comp_p 0 20f

* Logic with its bridges
abridge_in [clk rst_n pd comp_p] [clk_d rst_n_d pd_d comp_p_d] logic_in
alogic [clk_d rst_n_d pd_d comp_p_d]
+ [sample_d comp_clk_d
+  dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+  dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d] sar_logic
abridge_out
+ [sample_d comp_clk_d
+  dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d
+  dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [sample comp_clk
+  dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+  dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] logic_out

* XSPICE allows no delay below 1 ps, so 1 ps stands for zero on every bridge. The compiled
* logic is named from the project root, where this deck must be started.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model sar_logic d_cosim simulation="ivlng" sim_args=["build/rtl/sar_logic.vvp"] delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* Expected: valid_pulses = 5, comp_clk_pulses = 55, first_code = 682, last_code = 682
.control
set num_threads=1
tran 1n 64u 0 1n
let half = v(vddd)[0] / 2

* Count rising edges on the sampled waveforms
let points = length(time)
let last = points - 1
let before = last - 1
let valid_high = v(valid) gt half
let comp_high = v(comp_clk) gt half
let valid_rises = valid_high[1,$&last] - valid_high[0,$&before]
let comp_rises = comp_high[1,$&last] - comp_high[0,$&before]
let valid_pulses = mean(valid_rises gt 0) * length(valid_rises)
let comp_clk_pulses = mean(comp_rises gt 0) * length(comp_rises)
echo "valid_pulses = $&valid_pulses"
echo "comp_clk_pulses = $&comp_clk_pulses"

* Read the code 100 ns into the first and the last valid cycle
let first_code = -1
let last_code = -1
let first_rise = -1
let last_rise = -1
meas tran first_rise when v(valid)=$&half rise=1
meas tran last_rise when v(valid)=$&half rise=$&valid_pulses
if first_rise gt 0
  let first_index = mean(time lt first_rise + 100n) * points
  let first_code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let first_code = 2 * first_code + (v(data$bit)[$&first_index] gt half)
  end
end
if last_rise gt 0
  let last_index = mean(time lt last_rise + 100n) * points
  let last_code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let last_code = 2 * last_code + (v(data$bit)[$&last_index] gt half)
  end
end
echo "first_code = $&first_code"
echo "last_code = $&last_code"
.endc

.end
