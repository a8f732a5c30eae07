DAC settling and step size per bit

* Supplies and reference
Vdda vdda 0 {vdd}
Vref vrefsrc 0 {vref}

* Sample clock, open at 0.5 us
Vsample sample_src 0 pulse({vdd} 0 0.5u 1n 1n 20u 40u)
Rsample sample_src sample 50

* Settling circuit, MSB switched at 1 us
Vpin_settle pin_settle 0 0.9
Rpin_settle pin_settle in_settle 1k
xsampler_settle in_settle top_settle sample vdda 0 sampler
xdac_settle top_settle msb_settle 0 0 0 0 0 0 0 0 0 vref_settle 0 dac
Rref_settle vrefsrc vref_settle 100
Cwire_settle top_settle 0 50f
Vmsb msb_src 0 pulse(0 {vddd} 1u 1n 1n 20u 40u)
Rmsb msb_src msb_settle 50

* Weight circuit, one bit every 400 ns from 1 us, MSB first
Vpin_weight pin_weight 0 1.5
Rpin_weight pin_weight in_weight 1k
xsampler_weight in_weight top_weight sample vdda 0 sampler
xdac_weight top_weight sw9 sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 vref_weight 0 dac
Rref_weight vrefsrc vref_weight 100
Cwire_weight top_weight 0 50f
Vsw9 sw9_src 0 pulse(0 {vddd} 1.0u 1n 1n 20u 40u)
Vsw8 sw8_src 0 pulse(0 {vddd} 1.4u 1n 1n 20u 40u)
Vsw7 sw7_src 0 pulse(0 {vddd} 1.8u 1n 1n 20u 40u)
Vsw6 sw6_src 0 pulse(0 {vddd} 2.2u 1n 1n 20u 40u)
Vsw5 sw5_src 0 pulse(0 {vddd} 2.6u 1n 1n 20u 40u)
Vsw4 sw4_src 0 pulse(0 {vddd} 3.0u 1n 1n 20u 40u)
Vsw3 sw3_src 0 pulse(0 {vddd} 3.4u 1n 1n 20u 40u)
Vsw2 sw2_src 0 pulse(0 {vddd} 3.8u 1n 1n 20u 40u)
Vsw1 sw1_src 0 pulse(0 {vddd} 4.2u 1n 1n 20u 40u)
Vsw0 sw0_src 0 pulse(0 {vddd} 4.6u 1n 1n 20u 40u)
Rsw9 sw9_src sw9 50
Rsw8 sw8_src sw8 50
Rsw7 sw7_src sw7 50
Rsw6 sw6_src sw6 50
Rsw5 sw5_src sw5 50
Rsw4 sw4_src sw4 50
Rsw3 sw3_src sw3 50
Rsw2 sw2_src sw2 50
Rsw1 sw1_src sw1 50
Rsw0 sw0_src sw0 50

.control
set num_threads=1
save top_settle top_weight
echo "dac_settle: transient to 5.0 us"
tran 1n 5.0u 0 2n

echo "dac_settle: MSB settling 250 ns after the switch"
meas tran settle_at_250ns find v(top_settle) at=1.25u
meas tran settle_final find v(top_settle) at=2.5u
let dac_settle_lsb = abs(settle_at_250ns - settle_final) / (2.4 / 1024)
print dac_settle_lsb

echo "dac_settle: step per bit, 390 ns after each switch"
meas tran before_b9 find v(top_weight) at=0.99u
meas tran before_b8 find v(top_weight) at=1.39u
meas tran before_b7 find v(top_weight) at=1.79u
meas tran before_b6 find v(top_weight) at=2.19u
meas tran before_b5 find v(top_weight) at=2.59u
meas tran before_b4 find v(top_weight) at=2.99u
meas tran before_b3 find v(top_weight) at=3.39u
meas tran before_b2 find v(top_weight) at=3.79u
meas tran before_b1 find v(top_weight) at=4.19u
meas tran before_b0 find v(top_weight) at=4.59u
meas tran after_b0 find v(top_weight) at=4.99u
let step_b9_mv = (before_b9 - before_b8) * 1000
let step_b8_mv = (before_b8 - before_b7) * 1000
let step_b7_mv = (before_b7 - before_b6) * 1000
let step_b6_mv = (before_b6 - before_b5) * 1000
let step_b5_mv = (before_b5 - before_b4) * 1000
let step_b4_mv = (before_b4 - before_b3) * 1000
let step_b3_mv = (before_b3 - before_b2) * 1000
let step_b2_mv = (before_b2 - before_b1) * 1000
let step_b1_mv = (before_b1 - before_b0) * 1000
let step_b0_mv = (before_b0 - after_b0) * 1000
print step_b9_mv step_b8_mv step_b7_mv step_b6_mv step_b5_mv step_b4_mv step_b3_mv step_b2_mv step_b1_mv step_b0_mv
.endc

.end
