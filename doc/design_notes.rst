Design notes
============

Each design failure met while building the converter is kept here with its cause and the fix taken.
Figures name the bench and corner that gave them where the note records it. The others came from earlier
versions of the benches or from trial decks that were not kept, so they describe designs that are no longer
in the project and cannot be re-run. Every figure is from the schematic.

Sampler
-------

Tracking resistance peak at ss_cold
   A 20/0.15 LVT NMOS beside a 40/1 LVT PMOS peaked at 1.58 kΩ near a 0.94 V pin at ss_cold, between
   the points that the first bench swept. The NMOS was widened to 140/0.15, and points at 0.95 and 1.2 V
   were added to the sampler bench.

Hold droop of the LVT PMOS
   With the 40/1 LVT PMOS, the top plate drooped 1.6 mV in 6 µs with a 1.5 V pin at ff, 85 C, 1.62 V,
   because the PMOS gate sits only 0.12 V above its source there. Lengthening the PMOS to 1.35 µm halved
   it, and the bootstrapped switch below removed the problem (``sampler`` bench, ``droop_1p5_mv`` under
   0.01 mV at every corner).

Hold-step nonlinearity of the transmission gate
   The charge that the 140/0.15 NMOS and 40/1.35 PMOS release at opening moved the held voltage by
   −27 to +22 mV over the pin range at tt. Its odd part, left after a line fit over the eight DC inputs,
   was 0.89 LSB at tt and about 2 LSB at ff_hot (``hold_inl_lsb``). ``adc_dc`` showed the same S-shaped
   residual of ±0.93 LSB. Resizing could not fix it, since hold INL times R_on stayed roughly constant
   (0.86 LSB at full size, 0.21 LSB at quarter size with 5.6 kΩ at ss_cold). A half-size PMOS dummy became a
   nonlinear top-plate capacitor, and slower gate edges made the INL worse through the 1 kΩ source. The
   NMOS is now a 4/0.15 device whose gate is bootstrapped to the pin plus about 0.85 vdda, beside a 4/1
   LVT PMOS for the uncharged state. ``hold_inl_lsb`` is 0.006 to 0.075 LSB at the three corners.

Uncharged bootstrap capacitor after reset and long power-down
   The bootstrap capacitor charges only while the sampler is open. After reset, or after a power-down long
   enough for the capacitor to leak away (about 20 to 30 mV per ms at ff_hot), the switch gate sits near
   vdda − |Vtp| and R_on reaches 593 kΩ near a 0.66 V pin at ss_cold. The logic now opens the sampler for
   the wake cycle, and reset waits in that state, so the capacitor is charged before every cycle 0.

Bootstrap sequencing
   The first bootstrapped version pulled the pass gate of the boost PMOS up as soon as ``sample`` fell,
   while the main switch was still closed, and pushed about 36 µA into the pin (a +36 mV step). Moving
   that pull-up to the late edge put it on the wrong polarity, which turned it on while tracking and gave
   2.8 LSB of hold INL. It now runs from the inverted late edge. The sampler bench also needed
   ``reltol=1e-5``, because the default tolerance moved sub-millivolt hold steps by up to 2.5 mV.

Top-plate parasitic and gain
   With the 140 µm NMOS, the sampler's junctions and the comparator's input added about 7 % to the
   top-plate capacitance. The DAC steps shrank by that much and the gain error reached +7.6 % at tt, which
   put the −1.1 V input at code 7, close to clipping. The 4 µm bootstrapped switch brought it to +1.3 % (``adc_dc``, tt).

Comparator
----------

Latch hysteresis
   The SR latch and the ``done`` gate loaded the two StrongARM outputs differently depending on the held
   state, so the latch chose the wrong sign with 10 mV at its input at tt. Equal inverter buffers now sit
   on both outputs.

FIA outputs collapsing at CM 0.9 V
   The NMOS tail switch closed while the bottom recharge switch still held the bottom plate at vss, so the
   FIA outputs discharged to about 0.3 V and the latch never decided. The NMOS tail is now driven from a
   second, delayed inverter, and the top recharge switch is released one gate after the PMOS tail closes.

Latch firing before the FIA had gain
   The latch clock delay was too short and the latch decided with an FIA gain below 1. The delay chain
   now uses long (2.8 µm) devices on the rising edge only, which also keeps its energy low.

FIA outputs drifting at CM 0.3 V
   Charge from the plates settling coupled through the pair's gate-source capacitance and the reset switch,
   and the PMOS went into triode with a gain near 1. The outputs are now held at vref until both tails
   conduct, each output carries a 9 fF MIM load, and the reset switch is minimum size with a dummy. The
   original long LVT PMOS pair was replaced by an HVT 3/0.5 pair, which stays saturated with its drain at
   vref and CM 0.3 V.

Energy
   In the ``comparator`` bench at tt, the first cut spent 416 fJ per decision, 170 fJ of it in the clock logic. Making only the rising-edge
   delay devices long and halving the latch brought it to 353 fJ at tt, still above the 300 fJ stretch row.

Converter
---------

Wrong decisions under co-simulation
   With the SAR logic in d_cosim, ngspice reduces trtol to 1 for the whole circuit. At the default
   reltol the comparator's 4 ns decisions came out wrong for inputs up to ±20 mV at CM 0.3 V, and
   ``adc_dc`` read 5.9 LSB at tt and 25 LSB at ss_cold. A maximum step of 0.5 ns did not cure it.
   ``.options reltol=1e-4`` in the converter rig did: no wrong decision over two conversions, and
   ``adc_dc`` then read 0.40, 0.31 and 0.39 LSB at tt, ss_cold and ff_hot.

Top-plate undershoot when a bit switches
   ``adc_wake`` showed a top plate at −0.28 V at tt and −0.34 V at ss_cold for a few nanoseconds, in
   cycle 7 of a conversion, beyond the VSS − 0.3 V that the project row ``wake_top_plates`` allows. The
   upper bits' pull-downs (4, 2 and 1 µm at L 0.15) dropped a bottom plate faster than the small pull-ups
   of the other bits could hold their bottom plates at vref, so those followed the top plate down. The
   pull-downs of bits 8 to 6 are now 1, 0.5 and 0.42 µm at L 0.5. The top plates then stay above 0.19 V
   at ss_cold, and ``dac_settle`` still reads under 0.001 LSB at 250 ns.

Reset missed by the co-simulation
   d_cosim starts every Verilog input at 0 without an event, so a reset held low from t = 0 acted only at
   the first clock edge. The benches start rst_n high and pull it low at 10 ns.

Bench and script faults
-----------------------

- ``compose`` in ngspice's control language parsed a list of negative numbers as one expression, so the
  first ``adc_dc`` run printed wrong input voltages. The inputs are now built with ``vector()``.
- The post script read ``i_vdda_avg`` only without the ``from=`` and ``to=`` that ``meas`` appends, and
  failed with a clear error. It now accepts them, and its test log has the real format.
- A ``>`` in a ``let`` line of the control language is an output redirection, and XSPICE refuses a bridge
  delay of 0. The decks use ``gt`` and 1 ps.
- Icarus returned 5 for ``$countones`` of an all-zero expression in the logic testbench. The testbench
  counts bits with a function of its own.
- The comparator bench first raised the comparator clock 50 ns after the sampler opened, which is before
  the bootstrapped switch opens at ss_cold (58 ns). The clock now follows 150 ns after.
