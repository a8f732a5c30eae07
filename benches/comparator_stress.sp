Comparator device voltages over the accepted input common mode, at full scale and over range

.include comparator_rig.spice

* Inputs, one case every 1.25 us
* The first cases are +-1 mV at CM 0.3 and 0.9 V and +-1.2 V at CM 0.9 V. A conversion of an input at CM
* 0.8 V ends at CM 0.2 V, and one at CM 1.0 V starts there. Pins at the rails give the over-range start,
* and 0.6 and 0 V the state in which an over-range conversion ends.
Vinp inp_src 0 pwl(0 0.3
+ 1.30u 0.3  1.31u 0.3005  2.55u 0.3005  2.56u 0.2995
+ 3.80u 0.2995  3.81u 0.9005  5.05u 0.9005  5.06u 0.8995
+ 6.30u 0.8995  6.31u 1.5  7.55u 1.5  7.56u 0.3
+ 8.80u 0.3  8.81u 0.2005  10.05u 0.2005  10.06u 0.1995
+ 11.30u 0.1995  11.31u 1.0005  12.55u 1.0005  12.56u 0.9995
+ 13.80u 0.9995  13.81u 0.6  15.05u 0.6  15.06u 0
+ 16.30u 0  16.31u {vdd}  17.55u {vdd}  17.56u 0)
Vinn inn_src 0 pwl(0 1.5
+ 1.30u 1.5  1.31u 0.2995  2.55u 0.2995  2.56u 0.3005
+ 3.80u 0.3005  3.81u 0.8995  5.05u 0.8995  5.06u 0.9005
+ 6.30u 0.9005  6.31u 0.3  7.55u 0.3  7.56u 1.5
+ 8.80u 1.5  8.81u 0.1995  10.05u 0.1995  10.06u 0.2005
+ 11.30u 0.2005  11.31u 0.9995  12.55u 0.9995  12.56u 1.0005
+ 13.80u 1.0005  13.81u 0  15.05u 0  15.06u 0.6
+ 16.30u 0.6  16.31u 0  17.55u 0  17.56u {vdd})

* Sampler and comparator clocks as in the comparator bench
Vsample sample_src 0 pulse({vdd} 0 0.55u 1n 1n 0.55u 1.25u)
Vclk clk_src 0 pulse(0 {vdd} 0.7u 1n 1n 0.311u 1.25u)

.control
set num_threads=1

* Save every node voltage but the models' own inner nodes
save nointernals

echo "comparator_stress: transient, 15 cases of 1.25 us"
tran 0.1n 18.75u 0 1n

* Write every node voltage for scripts/stress.py
* The table holds all saved vectors, so it follows any renaming of the comparator's inner nets. The script
* fails on any device terminal that it cannot find in it.
echo "comparator_stress: every node voltage into stress.txt"
set wr_singlescale
set wr_vecnames
wrdata stress.txt all
.endc

.end
