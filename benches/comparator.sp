Comparator decision time, decision sign, energy and device stress

.include comparator_rig.spice

* Inputs, one case every 1.25 us
Vinp inp_src 0 pwl(0 0.3
+ 1.30u 0.3  1.31u 0.3005  2.55u 0.3005  2.56u 0.2995
+ 3.80u 0.2995  3.81u 0.4505  5.05u 0.4505  5.06u 0.4495
+ 6.30u 0.4495  6.31u 0.6005  7.55u 0.6005  7.56u 0.5995
+ 8.80u 0.5995  8.81u 0.7505  10.05u 0.7505  10.06u 0.7495
+ 11.30u 0.7495  11.31u 0.9005  12.55u 0.9005  12.56u 0.8995
+ 13.80u 0.8995  13.81u 1.5  15.05u 1.5  15.06u 0.3)
Vinn inn_src 0 pwl(0 1.5
+ 1.30u 1.5  1.31u 0.2995  2.55u 0.2995  2.56u 0.3005
+ 3.80u 0.3005  3.81u 0.4495  5.05u 0.4495  5.06u 0.4505
+ 6.30u 0.4505  6.31u 0.5995  7.55u 0.5995  7.56u 0.6005
+ 8.80u 0.6005  8.81u 0.7495  10.05u 0.7495  10.06u 0.7505
+ 11.30u 0.7505  11.31u 0.8995  12.55u 0.8995  12.56u 0.9005
+ 13.80u 0.9005  13.81u 0.3  15.05u 0.3  15.06u 1.5)

* Sampler opens 550 ns into each case, comparator clock follows 150 ns later, once the
* bootstrapped switch has opened at every corner
Vsample sample_src 0 pulse({vdd} 0 0.55u 1n 1n 0.55u 1.25u)
Vclk clk_src 0 pulse(0 {vdd} 0.7u 1n 1n 0.311u 1.25u)

.save v(top_p) v(top_n) v(clk) v(outp) v(outn) v(vdda_comp) v(cref_src) i(vcomp) i(vcref)
+ v(xdut.fia_outp) v(xdut.fia_outn) v(xdut.fia_clkb) v(xdut.latch_clk) v(xdut.done_n) v(xdut.xfia.clkd)
+ v(xdut.xfia.top) v(xdut.xfia.bot) v(xdut.xfia.sp) v(xdut.xfia.sn) v(xdut.fia_clkb)

.control
set num_threads=1
echo "comparator: transient, 13 cases of 1.25 us"
tran 0.1n 16.25u 0 1n

* Derived waveforms
let half = v(vdda_comp)[0] / 2
let window = 311e-9
let power = -(v(vdda_comp) * i(vcomp) + v(cref_src) * i(vcref))
let top = v(xdut.xfia.top)
let bot = v(xdut.xfia.bot)
let reservoir = top - bot
let fia_cm = (v(xdut.fia_outp) + v(xdut.fia_outn)) / 2
let fia_diff = v(xdut.fia_outp) - v(xdut.fia_outn)
let pair_vgs = max(abs(v(top_p) - v(xdut.xfia.sn)), abs(v(top_n) - v(xdut.xfia.sn)))
let pair_vgs = max(pair_vgs, max(abs(v(xdut.xfia.sp) - v(top_p)), abs(v(xdut.xfia.sp) - v(top_n))))
let pair_vds = max(abs(v(xdut.fia_outp) - v(xdut.xfia.sn)), abs(v(xdut.fia_outn) - v(xdut.xfia.sn)))
let pair_vds = max(pair_vds, max(abs(v(xdut.xfia.sp) - v(xdut.fia_outp)), abs(v(xdut.xfia.sp) - v(xdut.fia_outn))))
let tail_vgs = max(abs(v(xdut.xfia.clkd) - bot), abs(top - v(xdut.fia_clkb)))
let tail_vds = max(abs(v(xdut.xfia.sn) - bot), abs(top - v(xdut.xfia.sp)))

* Cases alternate in sign, and the first one at 0 us sets the latch low
let sign = 1
let slowest = 0
let fastest = 1e9
let wrong = 0
let energy_sum = 0
let idle_worst = 0
let diff_pos = 0
let k = 1
foreach case pos_0p3 neg_0p3 pos_0p45 neg_0p45 pos_0p6 neg_0p6 pos_0p75 neg_0p75 pos_0p9 neg_0p9 pos_fs neg_fs
  let start = k * 1.25e-6
  let rise_from = start + 0.69e-6
  let rise_to = start + 0.72e-6
  let stop = start + 1.25e-6
  let t_clk = -1
  meas tran t_clk when v(clk)=$&half rise=1 from=$&rise_from to=$&rise_to
  if t_clk < 0
    echo "comparator: no clock edge found in case $case, the nominal edge is used"
    let t_clk = start + 0.7005e-6
  end
  let window_end = t_clk + window
  let t_out = -1
  if sign > 0
    meas tran t_out when v(outp)=$&half rise=1 from=$&t_clk to=$&window_end
  else
    meas tran t_out when v(outp)=$&half fall=1 from=$&t_clk to=$&window_end
  end
  if t_out < 0
    let delay = window * 1e9
  else
    let delay = (t_out - t_clk) * 1e9
  end
  let late = window_end - 5e-9
  meas tran out_late find v(outp) at=$&late
  meas tran outb_late find v(outn) at=$&late
  if (out_late - outb_late) * sign < 0
    let wrong = wrong + 1
    echo "comparator: wrong sign in case $case"
  end
  let probe = -1
  meas tran probe when v(xdut.latch_clk)=$&half rise=1 from=$&t_clk to=$&window_end
  if probe < 0
    let probe = t_clk
  end
  let quench = -1
  meas tran quench when v(xdut.done_n)=$&half fall=1 from=$&t_clk to=$&window_end
  if quench < 0
    let quench = late
  end
  meas tran cm_at find fia_cm at=$&probe
  meas tran diff_at find fia_diff at=$&probe
  let fia_gain = abs(diff_at) / 1e-3
  meas tran top_at find top at=$&probe
  meas tran bot_at find bot at=$&probe
  let reservoir_at_latch = top_at - bot_at
  meas tran top_max max top from=$&t_clk to=$&window_end
  meas tran bot_min min bot from=$&t_clk to=$&window_end
  meas tran vgs_max max pair_vgs from=$&t_clk to=$&window_end
  meas tran vds_max max pair_vds from=$&t_clk to=$&window_end
  meas tran tail_vgs_max max tail_vgs from=$&t_clk to=$&window_end
  meas tran tail_vds_max max tail_vds from=$&t_clk to=$&window_end
  meas tran reservoir_quench find reservoir at=$&quench
  let share_end = t_clk + 2e-9
  meas tran reservoir_start find reservoir at=$&share_end
  let idle_from = stop - 60e-9
  let idle_to = stop - 10e-9
  meas tran idle_vdda avg i(vcomp) from=$&idle_from to=$&idle_to
  meas tran idle_vref avg i(vcref) from=$&idle_from to=$&idle_to
  let idle_na = (abs(idle_vdda) + abs(idle_vref)) * 1e9
  let idle_worst = max(idle_worst, idle_na)
  meas tran charge_energy integ power from=$&start to=$&stop
  let energy = charge_energy * 1e15
  echo "fia_cm_$case = $&cm_at"
  echo "top_plate_$case = $&top_at"
  echo "bottom_plate_$case = $&bot_at"
  echo "top_plate_max_$case = $&top_max"
  echo "bottom_plate_min_$case = $&bot_min"
  echo "pair_vgs_max_$case = $&vgs_max"
  echo "pair_vds_max_$case = $&vds_max"
  echo "tail_vgs_max_$case = $&tail_vgs_max"
  echo "tail_vds_max_$case = $&tail_vds_max"
  echo "reservoir_at_quench_$case = $&reservoir_quench"
  echo "reservoir_after_share_$case = $&reservoir_start"
  echo "reservoir_at_latch_$case = $&reservoir_at_latch"
  echo "energy_fj_$case = $&energy"
  if k < 11
    echo "fia_gain_$case = $&fia_gain"
    * Gain as the slope between the +1 and -1 mV cases at one CM, free of the comparator's own offset
    if sign < 0
      let slope_gain = (diff_pos - diff_at) / 2e-3
      echo "fia_gain = $&slope_gain"
    end
    let diff_pos = diff_at
    echo "decision_ns = $&delay"
    let slowest = max(slowest, delay)
    let fastest = min(fastest, delay)
    let energy_sum = energy_sum + energy
  else
    echo "decision_fs_ns_$case = $&delay"
  end
  let sign = -sign
  let k = k + 1
end

echo "comparator: summary"
let decision_ratio = slowest / fastest
let energy_fj = energy_sum / 10
let wrong_decisions = wrong
echo "decision_ratio = $&decision_ratio"
echo "energy_fj = $&energy_fj"
echo "wrong_decisions = $&wrong_decisions"
echo "reset_current_na = $&idle_worst"
.endc

.end
