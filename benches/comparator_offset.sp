Comparator trip point over input common mode, after a high and after a low decision

.include comparator_rig.spice

* Six pairs of decisions, 1.6 us each: a preceding decision of sign lK at lead, then the test decision at dK.
* Pairs 1 and 4 are at CM 0.3 V, 2 and 5 at 0.6 V, 3 and 6 at 0.9 V.
.param lead=40m
.param l1=1 l2=1 l3=1 l4=-1 l5=-1 l6=-1
.param d1=0 d2=0 d3=0 d4=0 d5=0 d6=0
Vinp inp_src 0 pwl(0 {0.3+l1*lead/2} 863n {0.3+l1*lead/2} 868n {0.3+d1/2}
+ 1600n {0.3+d1/2} 1605n {0.6+l2*lead/2} 2463n {0.6+l2*lead/2} 2468n {0.6+d2/2}
+ 3200n {0.6+d2/2} 3205n {0.9+l3*lead/2} 4063n {0.9+l3*lead/2} 4068n {0.9+d3/2}
+ 4800n {0.9+d3/2} 4805n {0.3+l4*lead/2} 5663n {0.3+l4*lead/2} 5668n {0.3+d4/2}
+ 6400n {0.3+d4/2} 6405n {0.6+l5*lead/2} 7263n {0.6+l5*lead/2} 7268n {0.6+d5/2}
+ 8000n {0.6+d5/2} 8005n {0.9+l6*lead/2} 8863n {0.9+l6*lead/2} 8868n {0.9+d6/2})
Vinn inn_src 0 pwl(0 {0.3-l1*lead/2} 863n {0.3-l1*lead/2} 868n {0.3-d1/2}
+ 1600n {0.3-d1/2} 1605n {0.6-l2*lead/2} 2463n {0.6-l2*lead/2} 2468n {0.6-d2/2}
+ 3200n {0.6-d2/2} 3205n {0.9-l3*lead/2} 4063n {0.9-l3*lead/2} 4068n {0.9-d3/2}
+ 4800n {0.9-d3/2} 4805n {0.3-l4*lead/2} 5663n {0.3-l4*lead/2} 5668n {0.3-d4/2}
+ 6400n {0.3-d4/2} 6405n {0.6-l5*lead/2} 7263n {0.6-l5*lead/2} 7268n {0.6-d5/2}
+ 8000n {0.6-d5/2} 8005n {0.9-l6*lead/2} 8863n {0.9-l6*lead/2} 8868n {0.9-d6/2})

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

* Search in three stages. The first halves a +-20 mV bracket around each CM's trip point after a high
* decision 10 times, to 39 uV, in pairs 1 to 3 alone. The second tests both ends of each bracket after a
* low decision in all six pairs: where the ends decide apart, the trip point after a low decision lies in
* the same bracket. Otherwise the third stage searches it as the first did, after low decisions.
setplot const
let bracket = 20e-3
let after_high = vector(3)
let after_low = vector(3)
let lead_wrong = 0
let unresolved = 0
let low = -bracket * unitvec(3)
let high = bracket * unitvec(3)
let stage = 1
let step = 1
while stage lt 4

  * Set the leads and trials of this run
  setplot const
  let leads = -1 * unitvec(6)
  let trials = vector(6) * 0
  let pairs = 3
  let index = 0
  while index lt 3
    if stage eq 1
      let leads[index] = 1
    end
    if stage eq 2
      let trials[index] = low[index]
      let trials[index + 3] = high[index]
    else
      let trials[index] = (low[index] + high[index]) / 2
    end
    let index = index + 1
  end
  if stage eq 2
    let pairs = 6
  end
  let pair = 0
  foreach name l1 l2 l3 l4 l5 l6
    let value = leads[pair]
    alterparam $name = $&value
    let pair = pair + 1
  end
  let pair = 0
  foreach name d1 d2 d3 d4 d5 d6
    let value = trials[pair]
    alterparam $name = $&value
    let pair = pair + 1
  end
  reset
  let stop = pairs * 1.6e-6
  echo "comparator_offset: stage $&stage, step $&step, $&pairs pairs"
  tran 20n $&stop

  * Read both decisions of each pair 5 ns before the clock falls
  let half = v(vdda_comp)[0] / 2
  let out_diff = v(outp) - v(outn)
  let decided = vector(6) * 0
  let lead_sign = vector(6) * 0
  let unsure = 0
  let pair = 0
  while pair lt const.pairs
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

  * Count the preceding decisions of the wrong sign
  setplot const
  let index = 0
  while index lt pairs
    let lead_wrong = lead_wrong + abs({$run}.lead_sign[index] - (leads[index] gt 0))
    let index = index + 1
  end
  let unresolved = unresolved + {$run}.unsure

  * Narrow each bracket toward its trip point, or check the ends after low decisions
  if stage eq 2
    let contained = 1
    let index = 0
    while index lt 3
      let contained = contained * (1 - {$run}.decided[index]) * {$run}.decided[index + 3]
      let index = index + 1
    end
    if contained eq 1
      let after_low = after_high
      let stage = 4
    else
      echo "comparator_offset: a trip point after a low decision lies outside its bracket, searching it"
      let low = -bracket * unitvec(3)
      let high = bracket * unitvec(3)
      let stage = 3
      let step = 1
    end
  else
    let index = 0
    while index lt 3
      let verdict = {$run}.decided[index]
      let high[index] = verdict * trials[index] + (1 - verdict) * high[index]
      let low[index] = verdict * low[index] + (1 - verdict) * trials[index]
      let index = index + 1
    end
    let step = step + 1
    if step gt 10
      if vecmax(abs((low + high) / 2)) gt bracket * 0.999
        echo "error: comparator_offset: a trip point lies outside +-20 mV"
        quit 1
      end
      if stage eq 1
        let after_high = (low + high) / 2
        let stage = 2
      else
        let after_low = (low + high) / 2
        let stage = 4
      end
      let step = 1
    end
  end
  destroy $run
end

* Refuse a preceding decision of the wrong sign
setplot const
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
  let trip_high = after_high[index] * 1e3
  let trip_low = after_low[index] * 1e3
  let offset[index] = (trip_high + trip_low) / 2
  let hysteresis[index] = abs(trip_high - trip_low) / (lsb * 1e3)
  let value = offset[index]
  let spread = hysteresis[index]
  echo "trip_after_high_mv_cm_$cm = $&trip_high"
  echo "trip_after_low_mv_cm_$cm = $&trip_low"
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
