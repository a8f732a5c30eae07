Amesar whole converter, inputs on either side of the major transitions

.include converter_rig.spice

* Inputs set between conversions by the search below
vinp vinp_source 0 dc 0.9
vinn vinn_source 0 dc 0.9

* Power-down held low
vpd pd 0 0

.control
set num_threads=1
save vddd valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
echo "adc_transitions: search the codes 256, 496, 512, 528 and 768 down to two inputs 0.5 LSB apart"

* The major transitions, and the two beside 512 that the first step after the redundant one decides
* at a CM of 0.319 V against 0.301 V for the last decision. Estimates at tt from the DAC's weights
* and the top-plate load (gain error +1.6 %).
let lsb = 2.4 / 1024
let targets = vector(5)
let targets[0] = 256
let targets[1] = 496
let targets[2] = 512
let targets[3] = 528
let targets[4] = 768
let nominal = vector(5)
let nominal[0] = -0.5905
let nominal[1] = -0.03691
let nominal[2] = 0
let nominal[3] = 0.03691
let nominal[4] = 0.5905

* Search limits
let window = 2 * lsb
let pair = 0.5 * lsb
let per_target = 12

* Run to cycle 1 of the first conversion. Each input is set in cycle 1 and its code is read in
* cycle 1 of the next conversion, so every conversion takes one 10 us stop. The transient is left
* paused after the last conversion, and its 650 us end covers twelve conversions of each target.
let stop_at = 2.5u
stop when time > 2.5u
tran 1n 650u 0 2n
let half = v(vddd)[0] / 2

* Start each target moved by the offset found at the one before
let shift = 0
let conversions = 0
let target_index = 0
let tries = 0
let phase = 0
while target_index lt 5
  let target = targets[$&target_index]

  * Pick the input: the estimate of the transition, the middle of the window, or an edge not yet converted
  if phase eq 0
    if tries eq 0
      let vin = nominal[$&target_index] + shift
      let low_known = 0
      let high_known = 0
    end
  end
  if phase eq 1
    let vin = (low + high) / 2
  end
  if phase eq 2
    if low_known eq 0
      let vin = low
    else
      let vin = high
    end
  end

  * Convert it
  let plus = 0.9 + vin / 2
  let minus = 0.9 - vin / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  * Clear the last stop before setting the next, since its condition stays true and would end
  * every resume at once
  let stop_at = stop_at + 10u
  delete all
  stop when time > $&stop_at
  resume
  let conversions = conversions + 1
  let tries = tries + 1
  meas tran valid_rise when v(valid)=$&half rise=$&conversions
  let read_at = valid_rise + 100n
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran bit_level find v(data$bit) at=$&read_at
    let code = 2 * code + (bit_level gt half)
  end
  echo "transition_target_$&conversions = $&target"
  echo "transition_vin_$&conversions = $&vin"
  echo "transition_code_$&conversions = $&code"
  let below = code lt target

  * Step along the codes' own line until the code is within two of the target, then open a
  * 2 LSB window from that input towards the target
  if phase eq 0
    if code lt target - 2 or code gt target + 1
      let vin = vin + (target - code - 0.5) * lsb
    else
      if below
        let low = vin
        let low_known = 1
        let high = vin + window
        let high_known = 0
      else
        let high = vin
        let high_known = 1
        let low = vin - window
        let low_known = 0
      end
      let phase = 1
    end
  else
    * Halve the window, or shift it by its width when the edge fails
    if phase eq 2
      if low_known eq 0
        if below
          let low_known = 1
        else
          let high = low
          let high_known = 1
          let low = low - window
          let phase = 1
        end
      else
        if below
          let low = high
          let low_known = 1
          let high = high + window
          let phase = 1
        else
          let high_known = 1
        end
      end
    else
      if below
        let low = vin
        let low_known = 1
      else
        let high = vin
        let high_known = 1
      end
    end
  end
  if phase ge 1
    if high - low lt pair * 1.001
      let phase = 2
    end
  end

  * Move on once both ends of a 0.5 LSB pair are converted, or give up on this target
  let found = phase eq 2 and low_known eq 1 and high_known eq 1
  if found or tries ge per_target
    if found
      let shift = (low + high) / 2 - nominal[$&target_index]
    else
      echo "adc_transitions: no pair found around code $&target in $&tries conversions"
    end
    let target_index = target_index + 1
    let tries = 0
    let phase = 0
  end
end
echo "conversions = $&conversions"

* Count the valid pulses, one for each conversion
let points = length(time)
let last = points - 1
let before = last - 1
let valid_high = v(valid) gt half
let valid_rises = valid_high[1,$&last] - valid_high[0,$&before]
let valid_count = mean(valid_rises gt 0) * length(valid_rises)
echo "valid_count = $&valid_count"
.endc

.end
