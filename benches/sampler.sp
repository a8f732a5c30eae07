Sampler tracking resistance, hold step and hold droop

* Hold test circuit: sampler into the DAC with the top-plate wire load
.subckt hold_test top sample vdda vrefsrc switch pin=0.9
Vpin pin_src 0 {pin}
Rpin pin_src in 1k
xsampler in top sample vdda 0 sampler
xdac top switch switch switch switch switch switch switch switch switch switch vref 0 dac
Rref vrefsrc vref 100
Cwire top 0 50f
.ends

* Supplies and reference
Vdda vdda 0 {vdd}
Vref vrefsrc 0 {vref}

* Sample clock, one conversion-length hold to charge the gate boost, then 3 us of tracking, open at 4.2 us
Vsample sample_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1.2u 0 1.201u {vdd} 4.2u {vdd} 4.201u 0)
Rsample sample_src sample 50

* Switch every bit 100 ns after sample falls, once the switch has opened at every corner
Vswitch switch_src 0 pulse(0 {vddd} 4.3u 1n 1n 20u 40u)
Rswitch switch_src switch 50

* Hold circuits with every bit at vref
xhold_0p3 top_0p3 sample vdda vrefsrc 0 hold_test pin=0.3
xhold_0p6 top_0p6 sample vdda vrefsrc 0 hold_test pin=0.6
xhold_0p9 top_0p9 sample vdda vrefsrc 0 hold_test pin=0.9
xhold_1p2 top_1p2 sample vdda vrefsrc 0 hold_test pin=1.2
xhold_1p45 top_1p45 sample vdda vrefsrc 0 hold_test pin=1.45
xhold_1p5 top_1p5 sample vdda vrefsrc 0 hold_test pin=1.5

* Hold circuits at the eight DC input pins, 0.9 V plus or minus half of -1.1 to 1.1 V
xline_0 top_line_0 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 0 / 7}
xline_1 top_line_1 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 1 / 7}
xline_2 top_line_2 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 2 / 7}
xline_3 top_line_3 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 3 / 7}
xline_4 top_line_4 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 4 / 7}
xline_5 top_line_5 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 5 / 7}
xline_6 top_line_6 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 6 / 7}
xline_7 top_line_7 sample vdda vrefsrc 0 hold_test pin={0.35 + 1.1 * 7 / 7}

* Hold circuits whose top plate is pulled to about 0.3 V
xswitched_1p45 top_sw_1p45 sample vdda vrefsrc switch hold_test pin=1.45
xswitched_1p5 top_sw_1p5 sample vdda vrefsrc switch hold_test pin=1.5

* Tracking resistance, 10 mV across the closed switch
Vron_a_0p3 ron_a_0p3 0 0.305
Vron_b_0p3 ron_b_0p3 0 0.295
xron_0p3 ron_a_0p3 ron_b_0p3 sample vdda 0 sampler
Vron_a_0p9 ron_a_0p9 0 0.905
Vron_b_0p9 ron_b_0p9 0 0.895
xron_0p9 ron_a_0p9 ron_b_0p9 sample vdda 0 sampler
Vron_a_0p95 ron_a_0p95 0 0.955
Vron_b_0p95 ron_b_0p95 0 0.945
xron_0p95 ron_a_0p95 ron_b_0p95 sample vdda 0 sampler
Vron_a_1p0 ron_a_1p0 0 1.005
Vron_b_1p0 ron_b_1p0 0 0.995
xron_1p0 ron_a_1p0 ron_b_1p0 sample vdda 0 sampler
Vron_a_1p2 ron_a_1p2 0 1.205
Vron_b_1p2 ron_b_1p2 0 1.195
xron_1p2 ron_a_1p2 ron_b_1p2 sample vdda 0 sampler
Vron_a_1p5 ron_a_1p5 0 1.505
Vron_b_1p5 ron_b_1p5 0 1.495
xron_1p5 ron_a_1p5 ron_b_1p5 sample vdda 0 sampler

* Tighten the tolerances, because the default reltol moves sub-mV hold steps by up to 2.5 mV
.option reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save top_0p3 top_0p6 top_0p9 top_1p2 top_1p45 top_1p5 top_sw_1p45 top_sw_1p5
+ vron_a_0p3#branch vron_a_0p9#branch vron_a_0p95#branch vron_a_1p0#branch vron_a_1p2#branch
+ vron_a_1p5#branch
+ top_line_0 top_line_1 top_line_2 top_line_3 top_line_4 top_line_5 top_line_6 top_line_7

* List every node of the samplers at the 0.3 and 1.5 V pins for scripts/stress.py
set stress_nodes = ( top_0p3 top_1p5 top_sw_1p5 sample vdda xhold_0p3.in xhold_1p5.in xswitched_1p5.in )
foreach hold xhold_0p3 xhold_1p5 xswitched_1p5
  foreach net boost_bottom boost_top boost_x clamp delay gate guard late late_b late_n pull sample_b sample_d tail well
    set stress_nodes = ( $stress_nodes {$hold}.xsampler.{$net} )
  end
end
save $stress_nodes

echo "sampler: transient, open at 4.2 us, hold to 11.1 us"
tran 2n 11.2u 0 5n

* Write the listed nodes into the run folder
echo "sampler: node voltages of the extreme pins into stress.txt"
set wr_singlescale
set wr_vecnames
wrdata stress.txt $stress_nodes

echo "sampler: tracking resistance"
meas tran iron_0p3 find i(vron_a_0p3) at=4u
meas tran iron_0p9 find i(vron_a_0p9) at=4u
meas tran iron_0p95 find i(vron_a_0p95) at=4u
meas tran iron_1p0 find i(vron_a_1p0) at=4u
meas tran iron_1p2 find i(vron_a_1p2) at=4u
meas tran iron_1p5 find i(vron_a_1p5) at=4u
let ron_0p3_ohm = -0.01 / iron_0p3
let ron_0p9_ohm = -0.01 / iron_0p9
let ron_0p95_ohm = -0.01 / iron_0p95
let ron_1p0_ohm = -0.01 / iron_1p0
let ron_1p2_ohm = -0.01 / iron_1p2
let ron_1p5_ohm = -0.01 / iron_1p5
print ron_0p3_ohm ron_0p9_ohm ron_0p95_ohm ron_1p0_ohm ron_1p2_ohm ron_1p5_ohm

echo "sampler: hold step 200 ns after opening"
meas tran held_0p3 find v(top_0p3) at=4.4u
meas tran held_0p6 find v(top_0p6) at=4.4u
meas tran held_0p9 find v(top_0p9) at=4.4u
meas tran held_1p2 find v(top_1p2) at=4.4u
meas tran held_1p5 find v(top_1p5) at=4.4u
let hold_step_0p3_mv = (held_0p3 - 0.3) * 1000
let hold_step_0p6_mv = (held_0p6 - 0.6) * 1000
let hold_step_0p9_mv = (held_0p9 - 0.9) * 1000
let hold_step_1p2_mv = (held_1p2 - 1.2) * 1000
let hold_step_1p5_mv = (held_1p5 - 1.5) * 1000
print hold_step_0p3_mv hold_step_0p6_mv hold_step_0p9_mv hold_step_1p2_mv hold_step_1p5_mv

echo "sampler: differential hold error at the eight DC inputs"
let line_pin = 0.35 + 1.1 * vector(8) / 7
let line_vd = 2 * line_pin - 1.8
let line_step = vector(8)
foreach k 0 1 2 3 4 5 6 7
  meas tran held_line_$k find v(top_line_$k) at=4.4u
  let line_step[$k] = held_line_$k - line_pin[$k]
end
let line_error = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let line_error[$k] = line_step[$k] - line_step[7 - $k]
end

* Fit a least-squares line against vd and keep the largest residual
let line_slope = mean((line_vd - mean(line_vd)) * (line_error - mean(line_error)))
+ / mean((line_vd - mean(line_vd)) ^ 2)
let line_residual = line_error - mean(line_error) - line_slope * (line_vd - mean(line_vd))
let hold_gain_error_pct = line_slope * 100
let hold_inl_lsb = vecmax(abs(line_residual)) / 2.344e-3
print hold_gain_error_pct hold_inl_lsb

* The converter holds for 10.5 clocks of 625 ns, 6.5625 us, from the opening to the last decision
echo "sampler: droop over the 6.56 us hold with the top plate at the pin"
meas tran start_1p45 find v(top_1p45) at=4.3u
meas tran end_1p45 find v(top_1p45) at=10.8625u
meas tran start_1p5 find v(top_1p5) at=4.3u
meas tran end_1p5 find v(top_1p5) at=10.8625u
let droop_static_1p45_mv = abs(end_1p45 - start_1p45) * 1000
let droop_static_1p5_mv = abs(end_1p5 - start_1p5) * 1000
print droop_static_1p45_mv droop_static_1p5_mv

echo "sampler: droop over the 6.56 us hold with every bit switched"
meas tran start_sw_1p45 find v(top_sw_1p45) at=4.5u
meas tran end_sw_1p45 find v(top_sw_1p45) at=11.0625u
meas tran start_sw_1p5 find v(top_sw_1p5) at=4.5u
meas tran end_sw_1p5 find v(top_sw_1p5) at=11.0625u
let droop_switched_1p45_mv = abs(end_sw_1p45 - start_sw_1p45) * 1000
let droop_switched_1p5_mv = abs(end_sw_1p5 - start_sw_1p5) * 1000
let top_switched_1p5_v = start_sw_1p5
print droop_switched_1p45_mv droop_switched_1p5_mv top_switched_1p5_v

* Judge the larger of the two holds. With the top plate at the pin the PMOS of the switch sees the
* least gate drive; with every bit switched, as in a conversion of a pin near VDDA, the top plate sits
* near 0.3 V with the pin at 1.5 V, so the open switch sees 1.2 V across it and leaks more at the
* fast hot corner (0.38 mV against 0.001 mV over 6 us at ff, 85 C, 1.62 V).
echo "sampler: droop, the larger of the static and the switched hold"
let droop_1p45_mv = max(droop_static_1p45_mv, droop_switched_1p45_mv)
let droop_1p5_mv = max(droop_static_1p5_mv, droop_switched_1p5_mv)
print droop_1p45_mv droop_1p5_mv
.endc

.end
