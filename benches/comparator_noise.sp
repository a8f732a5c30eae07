Comparator input-referred noise, estimated from .noise at frozen operating points

.include ../analog/comparator.spice

* ngspice has no periodic noise analysis. The figures below are an estimate: the FIA pair and the latch pair
* are frozen at their operating points during integration, their white input noise density is taken from
* .noise, and each density is integrated over the noise bandwidth 1/(2 T) of its own window. The windows and
* the FIA gain come from a transient of the whole comparator at the same corner. The density is read at
* 100 MHz, above the flicker corner, and flicker noise is left out.

* Supplies and reference
Vdda vdda 0 {vdd}
Vref vref 0 {vref}
Vcm cm 0 0.6

* Transient comparator, 1 mV at CM 0.6 V, with 4.75 pF standing in for each top plate
Vinp inp_src 0 0.6005
Vinn inn_src 0 0.5995
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Ctop_p inp 0 4.75p
Ctop_n inn 0 4.75p
Vclk clk_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 300n 600n)
Rclk clk_src clk 50
xdut inp inn clk vref outp outn vdda 0 comparator
cw_outp outp 0 6f
cw_outn outn 0 6f

* FIA pair frozen at mid-integration, sizes as in fia.sch
Vreservoir top bot {vdd - 0.1}
Rfloat bot 0 1T
Vfia_in fia_inp cm dc 0 ac 1
xfia_tail_p fia_sp 0 top vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfia_tail_n fia_sn vdda bot 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfia_pp fia_outn fia_inp fia_sp vdda sky130_fd_pr__pfet_01v8_hvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfia_pn fia_outp cm fia_sp vdda sky130_fd_pr__pfet_01v8_hvt W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfia_np fia_outn fia_inp fia_sn 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xfia_nn fia_outp cm fia_sn 0 sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Vfia_outp fia_outp vref 0
Vfia_outn fia_outn vref 0
Hfia fia_diff 0 poly(2) Vfia_outp Vfia_outn 0 1 -1

* Latch pair frozen with its drains at half supply, sizes as in latch.sch
Vlatch_in latch_inp vref dc 0 ac 1
xlatch_tail latch_tail vdda 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_p latch_xn latch_inp latch_tail 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_n latch_xp vref latch_tail 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vlatch_xn latch_xn latch_mid 0
Vlatch_xp latch_xp latch_mid 0
Elatch_mid latch_mid 0 vdda 0 0.5
Hlatch latch_diff 0 poly(2) Vlatch_xn Vlatch_xp 0 1 -1

* Use the sparse solver, since KLU breaks .noise
.options sparse

.control
set num_threads=1
set sqrnoise

echo "comparator_noise: transient for the FIA gain and the windows"
save v(clk) v(xdut.fia_outp) v(xdut.fia_outn) v(xdut.fia_clk) v(xdut.latch_clk) v(xdut.done)
tran 0.02n 60n 0 0.05n
let half = v(clk)[length(v(clk)) - 1] / 2
meas tran t_fia when v(xdut.fia_clk)=$&half rise=1 from=45n
meas tran t_latch when v(xdut.latch_clk)=$&half rise=1 from=45n
meas tran t_done when v(xdut.done)=$&half rise=1 from=45n
let fia_diff = v(xdut.fia_outp) - v(xdut.fia_outn)
meas tran fia_diff_at_latch find fia_diff at=t_latch
let fia_window = t_latch - t_fia
let latch_window = t_done - t_latch
let fia_gain = fia_diff_at_latch / 1e-3
let fia_window_ns = fia_window * 1e9
let latch_window_ns = latch_window * 1e9
print fia_window_ns latch_window_ns

echo "comparator_noise: FIA pair at mid-integration"
save all
noise v(fia_diff) Vfia_in dec 10 1e6 1e10
setplot noise1
let fia_density = inoise_spectrum[20]
let density_frequency = frequency[20]
print density_frequency
setplot tran1
let fia_noise_uv = sqrt(noise1.fia_density / (2 * fia_window)) * 1e6

echo "comparator_noise: latch pair during its integration"
noise v(latch_diff) Vlatch_in dec 10 1e6 1e10
setplot noise3
let latch_density = inoise_spectrum[20]
setplot tran1
let latch_noise_uv = sqrt(noise3.latch_density / (2 * latch_window)) * 1e6 / fia_gain

let noise_uv = sqrt(fia_noise_uv^2 + latch_noise_uv^2)
echo "fia_gain = $&fia_gain"
echo "fia_noise_uv = $&fia_noise_uv"
echo "latch_noise_uv = $&latch_noise_uv"
echo "noise_uv = $&noise_uv"
.endc

.end
