Amesar supply current in power-down

.include converter_rig.spice

* Full-scale input, so the two tracking samplers sit at both ends of the pin range
vinp vinp_source 0 1.5
vinn vinn_source 0 0.3

* Power-down first seen in cycle 2 and held to the end
vpd pd_source 0 pwl(0 0 2.4u 0 2.401u {vddd})
rpd pd_source pd 50
cw_pd pd 0 20f

.control
set num_threads=1
save vdda#branch vref#branch sample comp_clk
echo "adc_pd: power-down from cycle 2, currents averaged from 10 to 20 us"
tran 1n 20u 0 5n
meas tran i_vdda_avg avg i(vdda) from=10u to=20u
meas tran i_vref_avg avg i(vref) from=10u to=20u
meas tran sample_low min v(sample) from=10u to=20u
meas tran comp_clk_high max v(comp_clk) from=10u to=20u
.endc

.end
