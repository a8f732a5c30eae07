Amesar whole converter, eight DC inputs

.include converter_rig.spice

* Eight differential inputs from -1.1 V to +1.1 V in equal steps, each set in cycle 1 of its conversion
.param vd1=-1.1 vd2=-0.785714 vd3=-0.471429 vd4=-0.157143 vd5=0.157143 vd6=0.471429 vd7=0.785714 vd8=1.1
.param step=10u first=2.5u
vinp vinp_source 0 pwl(0 {0.9+vd1/2}
+ {first+1*step} {0.9+vd1/2} {first+1*step+5n} {0.9+vd2/2}
+ {first+2*step} {0.9+vd2/2} {first+2*step+5n} {0.9+vd3/2}
+ {first+3*step} {0.9+vd3/2} {first+3*step+5n} {0.9+vd4/2}
+ {first+4*step} {0.9+vd4/2} {first+4*step+5n} {0.9+vd5/2}
+ {first+5*step} {0.9+vd5/2} {first+5*step+5n} {0.9+vd6/2}
+ {first+6*step} {0.9+vd6/2} {first+6*step+5n} {0.9+vd7/2}
+ {first+7*step} {0.9+vd7/2} {first+7*step+5n} {0.9+vd8/2})
vinn vinn_source 0 pwl(0 {0.9-vd1/2}
+ {first+1*step} {0.9-vd1/2} {first+1*step+5n} {0.9-vd2/2}
+ {first+2*step} {0.9-vd2/2} {first+2*step+5n} {0.9-vd3/2}
+ {first+3*step} {0.9-vd3/2} {first+3*step+5n} {0.9-vd4/2}
+ {first+4*step} {0.9-vd4/2} {first+4*step+5n} {0.9-vd5/2}
+ {first+5*step} {0.9-vd5/2} {first+5*step+5n} {0.9-vd6/2}
+ {first+6*step} {0.9-vd6/2} {first+6*step+5n} {0.9-vd7/2}
+ {first+7*step} {0.9-vd7/2} {first+7*step+5n} {0.9-vd8/2})

* Power-down held low
vpd pd 0 0

.control
set num_threads=1
save vddd vdda#branch vref#branch valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ xamesar.top_p xamesar.top_n
echo "adc_dc: eight conversions"
tran 1n 82u 0 2n
let half = v(vddd)[0] / 2

* Count the valid pulses, one for each input
let points = length(time)
let last = points - 1
let before = last - 1
let valid_high = v(valid) gt half
let valid_rises = valid_high[1,$&last] - valid_high[0,$&before]
let valid_count = mean(valid_rises gt 0) * length(valid_rises)
echo "valid_count = $&valid_count"

* Read each code 100 ns into its valid cycle
let inputs = vector(8) * 2.2 / 7 - 1.1
let k = 1
while k le 8
  meas tran valid_rise when v(valid)=$&half rise=$&k
  let read_at = valid_rise + 100n
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran bit_level find v(data$bit) at=$&read_at
    let code = 2 * code + (bit_level gt half)
  end
  let index = k - 1
  let vin = inputs[$&index]
  echo "adc_vin_$&k = $&vin"
  echo "adc_code_$&k = $&code"
  if k eq 1
    let window_start = valid_rise
  end
  let window_end = valid_rise
  let k = k + 1
end

* Average supply currents over the seven whole conversions between the first and last valid
meas tran i_vdda_avg avg i(vdda) from=$&window_start to=$&window_end
meas tran i_vref_avg avg i(vref) from=$&window_start to=$&window_end
.endc

.end
