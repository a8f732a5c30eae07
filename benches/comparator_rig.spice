* Comparator rig: supplies and references, the source resistances of the inputs, sampler clock and
* comparator clock, the samplers with the DAC arrays as top-plate loads, and the comparator into the
* logic's input load. The bench that includes it drives inp_src, inn_src, sample_src and clk_src.

.include ../analog/comparator.spice

* Supplies and references, the comparator on its own pair so that its charge is counted alone
Vdda vdda 0 {vdd}
Vcomp vdda_comp 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vcref cref_src 0 {vref}
Rcref cref_src cref 100

* Inputs through 1 kOhm per side, clocks through 50 Ohm
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Rsample sample_src sample 50
Rclk clk_src clk 50

* Samplers with the DAC arrays as top-plate loads, every bottom plate at vref
xsample_p inp top_p sample vdda 0 sampler
xsample_n inn top_n sample vdda 0 sampler
xdac_p top_p 0 0 0 0 0 0 0 0 0 0 vref 0 dac
xdac_n top_n 0 0 0 0 0 0 0 0 0 0 vref 0 dac
cw_top_p top_p 0 50f
cw_top_n top_n 0 50f

* Comparator into the logic's input load
xdut top_p top_n clk cref outp outn vdda_comp 0 comparator
cw_outp outp 0 6f
cw_outn outn 0 6f

* Tighten the tolerances, since the default reltol allows about 1 mV of error on a 0.9 V input
.options reltol=1e-5 vntol=1e-7 abstol=1e-13
