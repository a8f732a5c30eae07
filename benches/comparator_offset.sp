Comparator trip point over input common mode, after a high and after a low decision

.include comparator_rig.spice

* Six pairs of decisions, 1.6 us each: a preceding decision at lead, then the test decision at dK.
* Pairs 1 and 2 are at CM 0.3 V, 3 and 4 at 0.6 V, 5 and 6 at 0.9 V. Odd pairs lead high, even pairs low.
.param lead=40m
.param d1=0 d2=0 d3=0 d4=0 d5=0 d6=0
Vinp inp_src 0 pwl(0 {0.3+lead/2} 863n {0.3+lead/2} 868n {0.3+d1/2}
+ 1600n {0.3+d1/2} 1605n {0.3-lead/2} 2463n {0.3-lead/2} 2468n {0.3+d2/2}
+ 3200n {0.3+d2/2} 3205n {0.6+lead/2} 4063n {0.6+lead/2} 4068n {0.6+d3/2}
+ 4800n {0.6+d3/2} 4805n {0.6-lead/2} 5663n {0.6-lead/2} 5668n {0.6+d4/2}
+ 6400n {0.6+d4/2} 6405n {0.9+lead/2} 7263n {0.9+lead/2} 7268n {0.9+d5/2}
+ 8000n {0.9+d5/2} 8005n {0.9-lead/2} 8863n {0.9-lead/2} 8868n {0.9+d6/2})
Vinn inn_src 0 pwl(0 {0.3-lead/2} 863n {0.3-lead/2} 868n {0.3-d1/2}
+ 1600n {0.3-d1/2} 1605n {0.3+lead/2} 2463n {0.3+lead/2} 2468n {0.3-d2/2}
+ 3200n {0.3-d2/2} 3205n {0.6-lead/2} 4063n {0.6-lead/2} 4068n {0.6-d3/2}
+ 4800n {0.6-d3/2} 4805n {0.6+lead/2} 5663n {0.6+lead/2} 5668n {0.6-d4/2}
+ 6400n {0.6-d4/2} 6405n {0.9-lead/2} 7263n {0.9-lead/2} 7268n {0.9-d5/2}
+ 8000n {0.9-d5/2} 8005n {0.9+lead/2} 8863n {0.9+lead/2} 8868n {0.9-d6/2})

* Clock the pair as the converter does, 625 ns from one decision to the next
* The sampler tracks for 150 ns while the clock is low, so the test input is sampled afresh between the two
* decisions and opens at least 100 ns before the clock rises.
* Each pair is written out, because a repeated pwl (r=0) stopped on a too small time step
Vsample sample_src 0 pwl(0 {vdd} 400n {vdd} 401n 0 863n 0 864n {vdd} 1013n {vdd} 1014n 0 1599n 0
+ 1600n {vdd} 2000n {vdd} 2001n 0 2463n 0 2464n {vdd} 2613n {vdd} 2614n 0 3199n 0
+ 3200n {vdd} 3600n {vdd} 3601n 0 4063n 0 4064n {vdd} 4213n {vdd} 4214n 0 4799n 0
+ 4800n {vdd} 5200n {vdd} 5201n 0 5663n 0 5664n {vdd} 5813n {vdd} 5814n 0 6399n 0
+ 6400n {vdd} 6800n {vdd} 6801n 0 7263n 0 7264n {vdd} 7413n {vdd} 7414n 0 7999n 0
+ 8000n {vdd} 8400n {vdd} 8401n 0 8863n 0 8864n {vdd} 9013n {vdd} 9014n 0)
Vclk clk_src 0 pwl(0 0 550n 0 551n {vdd} 862n {vdd} 863n 0 1175n 0 1176n {vdd} 1487n {vdd}
+ 1488n 0 2150n 0 2151n {vdd} 2462n {vdd} 2463n 0 2775n 0
+ 2776n {vdd} 3087n {vdd} 3088n 0 3750n 0 3751n {vdd} 4062n {vdd}
+ 4063n 0 4375n 0 4376n {vdd} 4687n {vdd} 4688n 0 5350n 0
+ 5351n {vdd} 5662n {vdd} 5663n 0 5975n 0 5976n {vdd} 6287n {vdd} 6288n 0
+ 6950n 0 6951n {vdd} 7262n {vdd} 7263n 0 7575n 0 7576n {vdd} 7887n {vdd}
+ 7888n 0 8550n 0 8551n {vdd} 8862n {vdd} 8863n 0 9175n 0
+ 9176n {vdd} 9487n {vdd} 9488n 0)

.save v(outp) v(outn) v(vdda_comp)

.control
set num_threads=1

* Bracket every trip point within +-20 mV and halve it 10 times, to 39 uV
setplot const
let bracket = 20e-3
let low = -bracket * unitvec(6)
let high = bracket * unitvec(6)
let lead_wrong = 0
let unresolved = 0
let step = 1
while step le 10
  setplot const
  let trial = (low + high) / 2
  let pair = 0
  foreach name d1 d2 d3 d4 d5 d6
    let value = trial[pair]
    alterparam $name = $&value
    let pair = pair + 1
  end
  reset
  echo "comparator_offset: step $&step of 10"
  tran 20n 9.6u

  * Read both decisions of each pair 5 ns before the clock falls
  let half = v(vdda_comp)[0] / 2
  let out_diff = v(outp) - v(outn)
  let decided = vector(6)
  let lead_sign = vector(6)
  let unsure = 0
  let pair = 0
  while pair lt 6
    let lead_at = pair * 1.6e-6 + 857e-9
    let test_at = pair * 1.6e-6 + 1482e-9
    let lead_out = 99
    let test_out = 99
    meas tran lead_out find out_diff at=$&lead_at
    meas tran test_out find out_diff at=$&test_at
    if abs(lead_out) gt 90 or abs(test_out) gt 90
      echo "error: comparator_offset: no output read in pair $&pair"
      quit 1
    end
    let lead_sign[pair] = lead_out gt 0
    let decided[pair] = test_out gt 0
    let unsure = unsure + (abs(lead_out) lt half) + (abs(test_out) lt half)
    let pair = pair + 1
  end
  set run = $curplot

  * Narrow each bracket toward its trip point
  setplot const
  compose expected values 1 0 1 0 1 0
  let lead_wrong = lead_wrong + mean(abs({$run}.lead_sign - expected)) * 6
  let unresolved = unresolved + {$run}.unsure
  let high = {$run}.decided * trial + (1 - {$run}.decided) * high
  let low = {$run}.decided * low + (1 - {$run}.decided) * trial
  destroy $run
  let step = step + 1
end

* Refuse a trip point outside the bracket or a preceding decision of the wrong sign
setplot const
let trip = (low + high) / 2
if vecmax(abs(trip)) gt bracket * 0.999
  echo "error: comparator_offset: a trip point lies outside +-20 mV"
  quit 1
end
echo "lead_wrong_decisions = $&lead_wrong"
echo "unresolved_decisions = $&unresolved"
if lead_wrong gt 0
  echo "error: comparator_offset: a preceding decision came out with the wrong sign"
  quit 1
end

* Report offset and hysteresis at each CM
let lsb = 2.4 / 1024
let offset = vector(3)
let hysteresis = vector(3)
let index = 0
foreach cm 0p3 0p6 0p9
  let after_high = trip[2 * index] * 1e3
  let after_low = trip[2 * index + 1] * 1e3
  let offset[index] = (after_high + after_low) / 2
  let hysteresis[index] = abs(after_high - after_low) / (lsb * 1e3)
  let value = offset[index]
  let spread = hysteresis[index]
  echo "trip_after_high_mv_cm_$cm = $&after_high"
  echo "trip_after_low_mv_cm_$cm = $&after_low"
  echo "offset_mv_cm_$cm = $&value"
  echo "hysteresis_lsb_cm_$cm = $&spread"
  let index = index + 1
end
let offset_change_mv = vecmax(offset) - vecmin(offset)
let hysteresis_lsb = vecmax(hysteresis)
let resolution_uv = 2 * bracket / 2^10 * 1e6
echo "offset_change_mv = $&offset_change_mv"
echo "hysteresis_lsb = $&hysteresis_lsb"
echo "trip_resolution_uv = $&resolution_uv"
.endc

.end
