Amesar first conversion after power-down, eight DC inputs

.include converter_rig.spice

* Rising clock edge n, counted from the first at period/2
.func edge(n) {period/2 + n*period}

* Eight differential inputs from -1.1 V to +1.1 V in equal steps, each set halfway through the
* power-down ahead of its block
.param vd1=-1.1 vd2=-0.785714 vd3=-0.471429 vd4=-0.157143 vd5=0.157143 vd6=0.471429 vd7=0.785714 vd8=1.1
vinp vinp_source 0 pwl(0 {0.9+vd1/2}
+ {edge(67.5)} {0.9+vd1/2} {edge(67.5)+5n} {0.9+vd2/2}
+ {edge(109.5)} {0.9+vd2/2} {edge(109.5)+5n} {0.9+vd3/2}
+ {edge(151.5)} {0.9+vd3/2} {edge(151.5)+5n} {0.9+vd4/2}
+ {edge(193.5)} {0.9+vd4/2} {edge(193.5)+5n} {0.9+vd5/2}
+ {edge(235.5)} {0.9+vd5/2} {edge(235.5)+5n} {0.9+vd6/2}
+ {edge(277.5)} {0.9+vd6/2} {edge(277.5)+5n} {0.9+vd7/2}
+ {edge(319.5)} {0.9+vd7/2} {edge(319.5)+5n} {0.9+vd8/2})
vinn vinn_source 0 pwl(0 {0.9-vd1/2}
+ {edge(67.5)} {0.9-vd1/2} {edge(67.5)+5n} {0.9-vd2/2}
+ {edge(109.5)} {0.9-vd2/2} {edge(109.5)+5n} {0.9-vd3/2}
+ {edge(151.5)} {0.9-vd3/2} {edge(151.5)+5n} {0.9-vd4/2}
+ {edge(193.5)} {0.9-vd4/2} {edge(193.5)+5n} {0.9-vd5/2}
+ {edge(235.5)} {0.9-vd5/2} {edge(235.5)+5n} {0.9-vd6/2}
+ {edge(277.5)} {0.9-vd6/2} {edge(277.5)+5n} {0.9-vd7/2}
+ {edge(319.5)} {0.9-vd7/2} {edge(319.5)+5n} {0.9-vd8/2})

* Power-down for 5 us at a time. It is first seen in cycle 2 of the conversion after reset, then in
* cycle 9 of the conversion after the first wake, and then after each input's second conversion.
* Every release falls half a clock before the edge that starts the wake cycle, and cycle 0 follows.
* Each input block is 42 clocks: wake conversion, continuous conversion, valid cycle, power-down.
vpd pd_source 0 pwl(0 0
+ {edge(3.5)} 0 {edge(3.5)+1n} {vddd} {edge(3.5+8)} {vddd} {edge(3.5+8)+1n} 0
+ {edge(21.5)} 0 {edge(21.5)+1n} {vddd} {edge(21.5+8)} {vddd} {edge(21.5+8)+1n} 0
+ {edge(63.5)} 0 {edge(63.5)+1n} {vddd} {edge(63.5+8)} {vddd} {edge(63.5+8)+1n} 0
+ {edge(105.5)} 0 {edge(105.5)+1n} {vddd} {edge(105.5+8)} {vddd} {edge(105.5+8)+1n} 0
+ {edge(147.5)} 0 {edge(147.5)+1n} {vddd} {edge(147.5+8)} {vddd} {edge(147.5+8)+1n} 0
+ {edge(189.5)} 0 {edge(189.5)+1n} {vddd} {edge(189.5+8)} {vddd} {edge(189.5+8)+1n} 0
+ {edge(231.5)} 0 {edge(231.5)+1n} {vddd} {edge(231.5+8)} {vddd} {edge(231.5+8)+1n} 0
+ {edge(273.5)} 0 {edge(273.5)+1n} {vddd} {edge(273.5+8)} {vddd} {edge(273.5+8)+1n} 0
+ {edge(315.5)} 0 {edge(315.5)+1n} {vddd} {edge(315.5+8)} {vddd} {edge(315.5+8)+1n} 0)
rpd pd_source pd 50
cw_pd pd 0 20f

.control
set num_threads=1
save vddd vdda valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ xamesar.top_p xamesar.top_n
echo "adc_wake: two power-down entries, then eight wake and continuous conversions"
tran 1n 223.9u 0 2n
let half = v(vddd)[0] / 2

* Count the valid pulses, which must be the sixteen of the eight blocks
let points = length(time)
let last = points - 1
let before = last - 1
let valid_high = v(valid) gt half
let valid_rises = valid_high[1,$&last] - valid_high[0,$&before]
let valid_count = mean(valid_rises gt 0) * length(valid_rises)
echo "valid_count = $&valid_count"

* Read each code 100 ns into its valid cycle. Odd pulses end wake conversions.
let inputs = vector(8) * 2.2 / 7 - 1.1
let pulse = 1
while pulse le 16
  meas tran valid_rise when v(valid)=$&half rise=$&pulse
  let read_at = valid_rise + 100n
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran bit_level find v(data$bit) at=$&read_at
    let code = 2 * code + (bit_level gt half)
  end
  let block = floor((pulse + 1) / 2)
  if pulse - 2 * block eq -1
    let index = block - 1
    let vin = inputs[$&index]
    echo "adc_vin_$&block = $&vin"
    echo "wake_code_$&block = $&code"
  else
    echo "run_code_$&block = $&code"
  end
  let pulse = pulse + 1
end

* Top plates against the junction clamps
meas tran top_p_max max v(xamesar.top_p)
meas tran top_p_min min v(xamesar.top_p)
meas tran top_n_max max v(xamesar.top_n)
meas tran top_n_min min v(xamesar.top_n)
let low_margin = 1000 * (top_p_min + 0.3)
if top_n_min lt top_p_min
  let low_margin = 1000 * (top_n_min + 0.3)
end
let high_margin = 1000 * (v(vdda)[0] + 0.3 - top_p_max)
if top_n_max gt top_p_max
  let high_margin = 1000 * (v(vdda)[0] + 0.3 - top_n_max)
end
let top_plate_margin_mv = low_margin
if high_margin lt low_margin
  let top_plate_margin_mv = high_margin
end
echo "top_plate_margin_mv = $&top_plate_margin_mv"
.endc

.end
