Design notes
============

Each design failure met while building the converter is kept here with its cause and the fix taken.
Figures name the bench and corner that gave them where the note records it. The others came from earlier
versions of the benches or from trial decks that were not kept, so they describe designs that are no longer
in the project and cannot be re-run. Figures are from the schematic unless a note calls them extracted, which
means the comparator's capacitance-only extraction (``signoff sim``, comparator with its layout key).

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
   vdda − ``|Vtp|`` and R_on reaches 593 kΩ near a 0.66 V pin at ss_cold. The logic now opens the sampler for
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

Boost junctions and gates past the rails
   A scratch stress deck showed the bootstrapped sampler's discharge cascode with 2.06 V from drain to
   source at ss_cold for a few nanoseconds, and switching edges pushing several devices 10 to 150 mV past
   vdda. The ``sampler`` bench now writes the waveforms of its samplers at 0.3 and 1.5 V pins, and
   ``scripts/stress.py`` prints the largest junction forward bias and gate voltage (project rows
   ``sampler_junctions`` and ``sampler_gates``, and the same at 0 C and 1.98 V at ss and ff). Four causes
   were found and mended. The PMOS devices on ``boost_top`` sat in a well at vdda, so their diffusions
   forward biased whenever ``boost_top`` rose past it; ``MCT`` and ``MT`` now sit in a well switched
   between vdda and ``boost_top`` (``MWB``, ``MWC``, ``CW``). The gate discharge path drained the boost
   into vss while ``late`` was still high; ``MGS`` now cuts it one inverter after ``sample`` rises. The
   capacitor bottom was released before the gate had charged; ``clamp`` now follows ``late`` by 1 to
   2 ns. A 5 µm delay pull-up kicked ``delay`` past vdda with its channel charge; it is now 2 µm long
   into a 130 fF capacitor. With these, the sampler bench reads a junction margin of 41 to 90 mV and a
   gate margin of 12 to 15 mV at the three corners, and 7.3 and 2.4 mV at ss, 0 C, 1.98 V
   (``signoff sim signoff/amesar.toml sampler``).

Well forward bias at the bench's first opening
   At sf and at ss with low passives, ``make corners`` shows the vdda diffusion of ``MCT`` forward biased
   into its switched well by up to 0.36 V for a few nanoseconds at the sampler bench's first opening,
   which follows 200 ns of tracking from the DC operating point with the bootstrap capacitor uncharged.
   Widening the well clamp ``MWC`` from 0.42 to 2 µm made it worse (0.38 V at sf, 0 C, 1.98 V, on a scratch
   copy). A 6 × 6 µm well capacitor ``CW`` in place of 3 × 3 µm also made it worse (0.38 V), and moved the
   worst case at sf to the close after the bench's first hold, which the converter does make. Both were
   left out. Reset holds the sampler open while the capacitor charges, but a wake after a power-down long
   enough to drain the capacitor (20 to 30 mV/ms at ff_hot) opens it from the same state (design review,
   R19). The case stays listed in ``signoff/pending`` until a wake bench starts from it.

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

FIA outputs drifting at CM 0.3 V (first cut)
   Charge from the plates settling coupled through the pair's gate-source capacitance and the reset switch,
   and the PMOS went into triode with a gain near 1. The outputs are now held at vref until both tails
   conduct, each output carries a 9 fF MIM load, and the reset switch is minimum size with a dummy. The
   original long LVT PMOS pair was replaced by an HVT 3/0.5 pair, which stays saturated with its drain at
   vref and CM 0.3 V.

Energy
   In the ``comparator`` bench at tt, the first cut spent 416 fJ per decision, 170 fJ of it in the clock logic. Making only the rising-edge
   delay devices long and halving the latch brought it to 353 fJ at tt, still above the 300 fJ stretch row.

FIA gain collapsing at CM 0.3 V when hot
   With the outputs reset to vref, the FIA's PMOS half started in triode at CM 0.3 V, because its source
   settles near CM + VSG (about 1.35 to 1.5 V) and its drain sat at 1.2 V. The ``comparator`` bench read
   an FIA gain of 4.2 and 10.7 at tt, 1.3 and 3.9 at ss, 85 C, 1.62 V and 1.2 and 3.0 at ff, 85 C,
   1.62 V, against 12 to 20 at CM 0.9 V (trial runs of the bench on a copy of the first cut's netlist
   without its wire loads, not kept). The reset level must lie between about 0.5 and 1.2 V at every corner,
   and no pin supplies such a level without a static bias. The outputs are now cleared to vss in reset and
   share their charge with a 64 fF capacitor precharged to vref as the clock rises, which starts them near
   0.9 V.

Crowbar current with unequal output precharge
   A first version precharged outp to vdda and outn to vss and shorted them at the rising clock. Through
   the floating pair sources the PMOS and NMOS halves joined the two outputs, and 50 µA flowed for the
   whole reset. Both outputs now start from the same level, and each shares with its own capacitor.

Memory of the previous decision
   After a full-scale decision, the next decision at CM 0.3 V had an output CM 0.15 V higher and a third
   of the FIA gain of the following one (3.5 against 13.8 at tt), which is the sign asymmetry that the
   review saw. The pair sources ``sp`` and ``sn`` floated in reset and crept in subthreshold, so their
   level at the next rising clock depended on history. The outputs, ``sp`` and ``sn`` are now cleared to
   vss in reset, where neither half carries current, and the gains at ±1 mV agree within 10 %.

Output CM moving against the input CM
   When the tail switches close, the floating reservoir with the pair's gate and junction capacitance
   moves to its balance point, which lies near CM + VSG and CM − VGS. The charge that moves it lands on the
   outputs. With 9 fF output loads the output CM fell to 0.46 V at CM 0.9 V and the NMOS latch pair barely
   conducted (decisions of up to 219 ns at ss_cold). The output loads are now 20 fF and the share pulse
   lasts about a nanosecond, so the plates settle while the outputs are tied to the share capacitors. The
   output CM then stays between 0.7 and 1.0 V. Without the 20 fF load on ``clkdd`` the share pulse was too
   short, and the output CM fell to 0.3 V at CM 0.9 V.

Reservoir charged to vref
   A reservoir recharged from vref (1.2 V) with an LVT pair keeps both plates within 0.3 V of the rails by
   construction. The FIA gain at CM 0.3 V fell to 0.8 to 2.5, because the charge that moves the plates to
   their balance point then shifted the output CM by 0.3 V, and the NMOS latch could not decide on outputs
   near 0.6 V. The reservoir stays at vdda. The cost is the tail switches' gate voltage, listed below.

Integration at ss_cold
   With the HVT PMOS pair the FIA gain at ss_cold stayed near 2 to 4, because the pair ran far below
   threshold (0.01 V of overdrive shared by both halves at 1.62 V). The pair PMOS is now a standard-threshold
   device, and the latch clock comes about 25 % later. The gain at CM 0.3 V is at least 5.7 at every
   signoff corner and crossing tried.

Long delay devices kicking their drains past the rails
   The comparator stress bench showed ``delay2`` 0.81 V below vss and the latch-clock inverter's gate
   2.6 V from its source for a moment at every falling clock. A long device (L 3.6 µm) carries several
   femtofarads of channel charge, and a fast edge on its gate or source moved that charge onto a drain node
   of 2 to 4 fF. Two attempts kept the long devices: a short switch in series with a rail-gated long device
   moved the kick to ``delay1`` (0.68 V), and a delayed release of the pull-down left ``delay1`` at 0.5 V
   and, in the FIA, overshot ``clkdd`` to 2.7 V. Each slow edge now comes from a 1 µm device into a 20 fF
   MIM, and no junction in the comparator is forward biased by more than 0.22 V at tt.

Latch slowed by drawn wiring
   The first drawing of the comparator (same devices as the schematic) was DRC-clean and LVS-matched, but
   its extraction decided in 44.7 ns at ss_cold (12.6 ns at tt, 5.95 ns at ff_hot) against 14 ns on the
   schematic, and the comparator alone in 45.5 ns. About 10 fF of wiring sat on each of ``latn`` and
   ``latp`` and 5 to 6 fF on ``set_n``, ``reset_n``, ``outp`` and ``outn``, against gate loads of a few
   femtofarads. The latch's input pair and tail became LVT and 2 µm wide, its regenerating devices 1 µm
   and the SR latch and buffers 0.84 µm, so that the wiring is a smaller part of each node, and the latch
   was redrawn in compact rows. The extraction then decided in 18.4 ns at ss_cold.

FIA gain lost to drawn output wiring
   The extraction put about 18 fF of wiring on each FIA output, most of it the twin runs to the latch and
   their shields, on top of the 20 fF MIM loads. The FIA gain at CM 0.3 V fell from 5.8 on the schematic to
   3.8 at ss_cold, under the budget of 4 (``comparator`` bench, ``fia_gain``, the slope between +1 and
   −1 mV). The MIM loads are now 3 × 2 µm (about 13 fF), so the total stays near 30 fF, above the 20 fF that
   the output CM needs. The extracted gain is at least 4.4 and the decision time at most 15.5 ns at
   ss_cold. A 2 × 2 µm load broke the MIM spacing rule against the vss strap under it, and a 3 × 1.5 µm load
   came out of the kit's generator as 3 × 2 µm, which LVS refused against the schematic. The load is now
   3 × 2 µm in both, keeps its 3 µm width, and moves down to keep its bottom plate on that strap.

FIA gain at slow, cold, low-supply with low passives
   ``make corners`` read a drawn FIA gain of 3.48 at CM 0.3 V at ss, 0 C, 1.62 V with low passives, where
   the 3 × 3 µm delay MIMs shorten the latch-clock delay and with it the integration window. The delay
   MIMs are now 3 × 4 µm. The gain there is 4.24 and the decision time 19.84 ns at CM 0.9 V, and at
   ss_cold 5.32 and 17.58 ns (``signoff sim``, comparator bench, extracted).

Offset change over CM with mismatch
   With five mismatch samples at tt, the extracted comparator's trip point moved by up to 1.85 mV between
   CM 0.3 and 0.9 V (``comparator_offset``, sample 2), against the project row's 1 mV, by 2.02 mV after
   the output loads were reduced, and by 1.79 mV with the longer latch-clock delay. Shifting the
   threshold of one pair device at a time by 5 mV on the schematic moved the trip point by a share that
   changes only from 0.59 to 0.63 (NMOS) and 0.41 to 0.37 (PMOS) over CM, so the weighting of the two
   halves explains a few tenths of a millivolt. The change scales with the pair's matching: on the same
   five schematic samples, doubling both pair widths lowered the worst change from 0.75 to 0.57 mV.
   Quadrupling them (14/0.5 and 12/0.5), and doubling both width and length, made the trip point at CM
   0.9 V jump by up to 14 mV, because the larger pair's charge moves the output CM as in the note above.
   The pair stays at 3.5/0.5 and 3/0.5, and the row is pending. ``make mc`` reads a mean change of 0.76 mV
   and a sigma of 0.59 mV over 30 samples, 8 of them above 1 mV (``doc/mc.rst``).

   The first two decisions are made at CM 0.9 and 0.6 V and the rest lower, so the change moves the
   transitions to codes 256, 512 and 768 against the codes beside them. The ``adc_transitions`` bench
   searches each of these transitions down to two inputs 0.5 LSB apart. On the same five samples it reads
   a step of 2 at tt (sample 2, 511 to 513) and of 3 at ss_cold (sample 2, 511 to 514, so codes 512 and
   513 are missing, with 255 to 257 and 767 to 769 beside them), where the FIA gain at CM 0.3 V is lowest
   (``signoff sim signoff/amesar.toml adc_transitions --corner ss_cold --samples 5``, extracted). A code
   narrower than half an LSB reads as a step of 2 only when the pair straddles it. Samples 1, 3 and 5 at
   ss_cold have such a code next to 512 and read 2, 1 and 2, where an earlier start of the search read
   1, 2 and 2. These figures are from the comparator before its latch-clock redesign.

   The redesigned comparator (see Latch-clock delay without MIM loads) changes its trip point over CM by at
   most 0.50 mV at tt, 0.95 mV at ss_cold and 0.30 mV at ff_hot over the same five samples (``signoff sim
   signoff/amesar.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 5``, extracted, with a trip
   search of 13 halvings; with the 10 halvings that CI now runs, 0.47, 0.94 and 0.27 mV). Its share pulse
   ends at a fixed point of the delay line instead of three inverters and a MIM after the clock, and its
   larger share capacitors start the FIA outputs higher. The change is sensitive to how the share pulse ends.
   Two redrawings that moved the share-gate and clock lanes of the FIA rows and the clock rows, with the same
   circuit, raised the worst change at ss_cold to 4.44 and 3.56 mV (see the energy attempts below).
   ``make mc`` then read a mean change of 0.57 mV and a sigma of 0.39 mV over 30 samples at tt, 3 of them
   above 1 mV (at most 1.6 mV). On the redundant design, whose added DAC drivers change what each seed
   draws, it reads 0.55 and 0.43 mV, 4 of 30 above 1 mV, at most 2.15 mV (``doc/mc.rst``).
   ``adc_transitions`` then reads a step of 1 across codes 256, 512 and 768 in every one of the five samples
   at tt and at ss_cold (``signoff sim signoff/amesar.toml adc_transitions --corner tt,ss_cold --samples 5``,
   extracted).

Offset change over CM, by device
   The ``comparator_sensitivity`` bench adds 5 mV to the threshold (``delvto``) of one transistor at a time,
   in every finger, and finds the trip point by bisection at CM 0.3, 0.6 and 0.9 V. S is the trip shift per mV
   of ``delvto``, and a positive ``delvto`` lowers a PMOS threshold magnitude. Each S is weighted by the kit's
   threshold mismatch for the device's size, σ = sw_mm_vth0 / √(W L) from the mismatch parameters of the
   SKY130 combined models, which for nfet_01v8 is also scaled by the subcircuit's width and length factors.
   The change of one device is (S at 0.3 V − S at 0.9 V) × σ. The table gives one device of each mirrored pair
   (its partner has the opposite S and the same change) and the root sum of squares over all 71 devices
   (``signoff sim signoff/amesar.toml comparator_sensitivity --corner tt`` and ``--corner ss_cold``,
   extracted, on the comparator before its latch-clock redesign, when the bench was in that configuration; it
   is now ``make sensitivity``). Every other device stays below 0.03 mV at both corners, which is the bench's
   resolution for the smallest devices (σ up to 55 mV).

   ==============  ==========================================  ========  ======  ======================  ============  =====================  =================
   Devices         Part                                        W/L (µm)  σ (mV)  S at tt                 Change at tt  S at ss_cold           Change at ss_cold
   ==============  ==========================================  ========  ======  ======================  ============  =====================  =================
   MSP1, MSN1      FIA share switch on the output (clkd)       1/0.15    14.1    0.019 / 0.005 / -0.014  0.47 mV       0.108 / 0.069 / 0.012  1.35 mV
   MPP, MPN        FIA input pair, PMOS                        3/0.5     4.8     0.435 / 0.395 / 0.370   0.31 mV       0.498 / 0.417 / 0.369  0.62 mV
   MNP, MNN        FIA input pair, NMOS                        3.5/0.5   4.1     0.560 / 0.602 / 0.627   0.28 mV       0.495 / 0.578 / 0.629  0.55 mV
   M1, M2 (latch)  StrongARM input pair                        2/0.15    10.0    0.095 / 0.085 / 0.083   0.12 mV       0.178 / 0.142 / 0.133  0.44 mV
   MSP2, MSN2      FIA share switch on the capacitor (clkddb)  1/0.15    14.1    0.005 / 0.002 / 0.000   0.07 mV       0.044 / 0.035 / 0.018  0.37 mV
   M3, M4 (latch)  StrongARM cross-coupled NMOS                1/0.15    20.4    0.019 / 0.013 / 0.009   0.21 mV       0.022 / 0.014 / 0.012  0.22 mV
   All 71 devices  root sum of squares                                                                   0.97 mV                              2.40 mV
   ==============  ==========================================  ========  ======  ======================  ============  =====================  =================

   The threshold mismatch of the comparator's own transistors explains the change. With each device's
   threshold draw read from the five samples of ``comparator_offset`` at tt, the sensitivities predict
   changes of 0.71, 1.87, 0.58, 0.07 and 0.92 mV against the 0.72, 1.79, 0.65, 0.07 and 0.90 mV that the
   bench measured on the extraction, and at ss_cold 2.30, 4.85, 0.94, 0.22 and 2.36 mV against the 2.27,
   5.32, 1.17, 0.30 and 2.18 mV of the design review. A root sum of squares of 0.97 mV at tt gives a mean
   change near 0.77 mV, close to the 0.76 mV that ``make mc`` reads. Sample 2 draws MSP1 35 mV low (2.5 σ),
   which alone moves its trip point by 1.2 mV at tt and 3.4 mV at ss_cold between CM 0.3 and 0.9 V.

   The output-side share switch ends the share pulse near its threshold, because its gate is at vdda and
   both its terminals sit near 0.8 V. At CM 0.3 V the PMOS half of the pair drives the outputs up during
   the pulse, the switch cuts off, and its threshold sets where each output starts. At CM 0.9 V the NMOS
   half pulls the outputs down, and the switch stays on. A 20 mV shift of MSP1 moved the difference of the
   FIA outputs after the pulse by 12.6 mV at CM 0.3 V and by 2.4 mV at 0.9 V (ss_cold, extracted, one
   decision in the bench's test circuit). The extraction makes the term about five times larger than the
   schematic, where MSP1 contributes 0.14 mV at tt and 0.28 mV at ss_cold and the root sum of squares over
   all devices is 0.44 mV at tt (``--schematic``). The cause of that factor is not located. The drawn clkd
   rises in about 1 ns against 0.3 ns on the schematic, but a clkd inverter three times as wide, in a copy
   of the extracted netlist, lowered the term at ss_cold only from 1.35 to 1.21 mV.

   Two repairs of the share switches were tried on the schematic with five samples of
   ``comparator_offset``. PMOS LVT switches (1/0.35) beside both NMOS switches, the capacitor-side one
   driven by an added inverter of clkddb, and NMOS switches of 2/0.3 in place of 1/0.15 both raised the
   output CM at CM 0.3 V and lowered the FIA gain there (from 9.0 to 7.7 at ss_cold), and neither lowered
   the worst change. With the same edits in a copy of the extracted netlist, the share-switch term at
   ss_cold fell from 1.35 to 0.85 mV (2/0.3) and to 0.47 mV (both), but the pair and latch terms grew with
   the lower gain, and the root sum of squares fell only from 2.40 to 2.00 and 1.89 mV. The switches stay
   at 1/0.15. The latch-clock redesign then met the row, with the share pulse ended by a full-swing gate
   from the delay line's tap and share capacitors that start the outputs higher (see Offset change over
   CM with mismatch).

   On the redesigned comparator at ss_cold (``signoff sim signoff/analysis/comparator.toml
   comparator_sensitivity --corner ss_cold``, extracted, 69 devices) the root sum of squares is 1.54 mV
   against 2.40 mV before. The output-side share switch still leads, but it is now half of what it was, and
   the capacitor-side switches, whose gate is now the full-swing share_gate, have moved up. Every device not
   listed stays below 0.01 mV.

   ==============  ==========================================  ========  ======  ======================  =================
   Devices         Part                                        W/L (µm)  σ (mV)  S at ss_cold            Change at ss_cold
   ==============  ==========================================  ========  ======  ======================  =================
   MSP1, MSN1      FIA share switch on the output (clkd)       1/0.15    14.1    0.072 / 0.051 / 0.019   0.75 mV
   MPP, MPN        FIA input pair, PMOS                        3/0.5     4.8     0.483 / 0.419 / 0.386   0.46 mV
   MNP, MNN        FIA input pair, NMOS                        3.5/0.5   4.1     0.511 / 0.578 / 0.612   0.42 mV
   MSP2, MSN2      FIA share switch on the capacitor           1/0.15    14.1    0.065 / 0.059 / 0.037   0.40 mV
                   (share_gate)
   M1, M2 (latch)  StrongARM input pair                        2/0.15    10.0    0.163 / 0.138 / 0.136   0.27 mV
   M3, M4 (latch)  StrongARM cross-coupled NMOS                1/0.15    20.4    0.022 / 0.017 / 0.015   0.16 mV
   All 69 devices  root sum of squares                                                                   1.54 mV
   ==============  ==========================================  ========  ======  ======================  =================

   A root sum of squares of 1.54 mV is the sigma of the change over mismatch, so about half of all draws
   change by more than 1 mV at ss_cold, and a change under 0.5 mV at 3σ would need every term ten times
   smaller. That is why the converter takes a redundant decision instead (see Major transitions over the
   mismatch population).

Energy by part
   Before the energy redesign, the ``comparator_budget`` bench split the energy per decision at tt into the
   parts below (``signoff sim signoff/analysis/comparator.toml comparator_budget --corner tt``, extracted, and
   the same with ``--schematic``; the bench was then in ``signoff/amesar.toml``). Each supply terminal reaches
   its supply through a meter of its part, a transistor by the net on its drain or source and a capacitor by
   its other plate.

   ==========================================================  =========  =========
   Part                                                        Extracted  Schematic
   ==========================================================  =========  =========
   Clock inverters (clkb, clkd, clkdb, clkdd and its MIM)      427 fJ     163 fJ
   Latch-clock delay (two MIMs, latch clock)                   288 fJ     217 fJ
   Quench (fia_clk)                                            59 fJ      14 fJ
   Reservoir recharge (top, bot, pair sources)                 120 fJ     78 fJ
   FIA outputs and share capacitors                            68 fJ      47 fJ
   StrongARM                                                   100 fJ     41 fJ
   SR latch, output buffers and done                           157 fJ     79 fJ
   Total                                                       1220 fJ    638 fJ
   ==========================================================  =========  =========

   The clock nets and the MIM delays take 773 fJ of the extracted 1220 fJ. The architecture's budget gives
   the clocks, delay and quench 60 fJ together.

Latch-clock delay without MIM loads
   The delay MIMs, the share-pulse MIM on ``clkdd`` and four of the FIA's clock inverters are gone. One poly
   resistor (``xrtap`` and ``xrdelay``, 0.35 µm xhigh poly) now delays ``clkb`` into a few femtofarads of
   gates. The tap near its driven end, buffered twice, ends the share pulse, and the far end feeds a NOR with
   ``clkb`` whose output two inverters square up into the latch clock. The quench became a NAND of ``clk`` and
   the latch's ``done_n``, which drives the FIA's ``clkb`` directly, and the SR latch and its buffers went to
   minimum size. On the schematic at tt this cut the energy from 638 to 358 fJ. The failures met on the way,
   each from ``signoff sim`` of the ``comparator`` bench:

   - With the share switches gated straight from the delay node, their gate fell below the share node
     plus a threshold within a nanosecond at ss, 0 C, and the sharing stopped half done. The FIA output CM
     was 0.52 to 0.61 V and the decision took 39 to 93 ns (schematic). The tap with its buffer keeps the
     gate at full swing for about a nanosecond at every corner.
   - Risers of ``fia_clkb`` and ``share_gate`` drawn about 1 µm from the ``sharen`` riser coupled into one
     share capacitor only. The FIA outputs started 15 mV apart and the extracted comparator decided wrongly
     at tt. The risers run at the right edge of the cell again, as the old clock risers did.
   - The extraction doubles the capacitance at the delay node, so the latch clock came at 19.6 ns at
     ss, 0 C. The far resistor went from 152.6 to 92.6 µm.
   - The NOR's output follows the slow delay node, and a latch clock that rose over 3.5 ns let both
     StrongARM nodes fall together: 22.65 ns at CM 0.9 V at ss, 0 C. Two inverters now square it up.
   - At ss, 0 C the FIA output CM at input CM 0.9 V was 0.70 V and the NMOS latch pair regenerated in
     9 ns, 23.25 ns in all. Share capacitors of 6.2 µm instead of 5.5 µm start the outputs higher, 0.77 V
     there, and the decision takes 18.47 ns.
   - Recharge switches of minimum size left ``sp`` short of vdda when the tail switches closed, and ``bot``
     then fell 0.37 V below vss at ff_hot (``comparator_stress``, junction margin −67 mV, extracted). MRP
     and MRN are 3 µm and 1 µm again, which gives a margin of 44 mV at ss_cold and more elsewhere.
   - Magic's full DRC style stays selected for the GDS output and drops the resistors' urpm layer, so LVS
     saw two generic poly resistors. The layout script now writes the GDS before the rule check.

   On the extraction the energy per decision at tt fell from 1220 to 992 fJ (``signoff sim
   signoff/analysis/comparator.toml comparator_budget --corner tt``). The drawn clock wiring is now the
   largest part: 28 fF on ``fia_clkb``, 22 fF on ``share_gate``, 18 fF on ``clkd`` and 11 fF on ``latch_clk``,
   mostly lanes that run the width of the FIA rows to the clock risers at its right edge. Two further attempts
   redrew only the wiring. Reordering the FIA rows' clock lanes so that no two clocks of opposite phase lie
   side by side, with an empty lane between ``clkd`` and the others, and joining the clock rows' NMOS and PMOS
   drains of ``fia_clkb`` and ``share_gate`` by short risers so that one lane each runs to the right edge,
   gave 939 fJ at tt. The same without the empty lane gave 961 fJ. Both raised the offset change over CM at
   ss_cold to 4.44 and 3.56 mV (five samples, extracted), against 0.95 mV, because the share gate's edge, on a
   22 fF lane driven by a minimum inverter, moved with its neighbours. The drawing stays at 992 fJ. The table
   gives both columns from the same bench, the schematic one with ``--schematic``.

   ==========================================================  =========  =========
   Part, after the delay redesign                              Extracted  Schematic
   ==========================================================  =========  =========
   Clock inverter and FIA clock (clkb, clkd)                   183 fJ     55 fJ
   Timing (tap, delay, share gate, latch clock)                247 fJ     54 fJ
   Quench (fia_clkb)                                           133 fJ     38 fJ
   Reservoir recharge (top, bot, pair sources)                 135 fJ     66 fJ
   FIA outputs and share capacitors                            69 fJ      49 fJ
   StrongARM                                                   99 fJ      39 fJ
   SR latch, output buffers and done_n                         126 fJ     56 fJ
   Total                                                       992 fJ     358 fJ
   ==========================================================  =========  =========

Energy of the FIA outputs and clock devices
   The FIA's noise leaves less room than its gain. On the schematic the ``comparator_noise`` estimate read
   248, 321 and 253 µV at tt, ss_cold and ff_hot, against a schematic target of 330 µV that leaves room for
   the drawing under the 400 µV row. The FIA's integrated noise falls with the charge that the pair draws from
   the reservoir, and its gain rises with that charge over the output capacitance, since the pair's current
   both integrates on the outputs and drains the reservoir. Scaling the reservoir with the outputs therefore
   keeps the gain but raises the noise as the square root of the lost charge, while taking capacitance off the
   outputs alone raises the gain and saves the charge that vref puts on them every decision. The FIA input
   pair and the StrongARM input pair were not changed, since they set the offset and its change over CM.

   The table gives the steps in order, each on the schematic of the step before it unless it was dropped.
   Energy is from ``signoff sim signoff/analysis/comparator.toml comparator_budget --corner tt --schematic``
   in fJ per decision. The decision time at ss_cold and the least FIA gain (Gain), which is at CM 0.3 V at
   ss_cold in every row, are from ``signoff sim signoff/amesar.toml comparator --corner tt,ss_cold,ff_hot
   --schematic -j 3``, which also runs the hot low-supply crossings. Noise is the worst over CM at tt, ss_cold
   and ff_hot from ``signoff sim signoff/amesar.toml comparator_noise --corner tt,ss_cold,ff_hot --schematic
   -j 3``. Every row had no wrong decision, a decision ratio of at most 1.24 and a least gain of at least 7.0
   at the hot low-supply crossings.

   ====  ========================================  =====  ======  ======  =========  =======  =========  ====  =====  =============  ========  =====  ====
   Step  Change                                    Clock  Timing  Quench  Reservoir  Outputs  StrongARM  SR    Total  Noise (µV)     Decision  Gain   Kept
   ====  ========================================  =====  ======  ======  =========  =======  =========  ====  =====  =============  ========  =====  ====
   0     Before                                    55.8   54.4    38.3    66.1       49.2     39.0       56.3  359.1  248, 321, 253  6.64 ns   4.74
   A     CRES 6.6 µm, COP and CON 2 × 2 µm,        55.6   54.2    38.2    53.7       39.1     39.0       56.1  335.9  276, 355, 285  6.73 ns   4.80   no
         CSP and CSN 5.6 µm
   B     A with CRES 5.5 µm                        55.7   54.4    38.1    45.6       39.7     39.3       56.2  329.0  not run        6.83 ns   3.79   no
   C     COP and CON 2 × 2 µm, CSP and CSN 5.6 µm  55.8   54.4    38.3    66.3       39.3     38.8       56.6  349.6  247, 318, 253  6.65 ns   6.08   yes
   D     MRP 1.5 µm, MIP2 0.6 µm, MIN2 0.42 µm     49.9   54.2    36.5    63.5       41.2     38.5       56.4  340.2  249, 323, 255  6.69 ns   5.73   yes
   E     Quench NAND 0.5 µm                        49.8   54.5    29.6    63.0       41.3     38.6       52.3  329.1  251, 325, 256  6.75 ns   5.65   yes
   F     Latch-clock inverter 0.7/0.42 µm          49.8   52.1    29.7    63.1       41.1     38.5       52.3  326.5  251, 325, 256  6.77 ns   5.66   yes
   G     No COP and CON, CSP and CSN 4.2 µm        50.1   51.7    29.7    63.3       21.7     37.2       52.4  306.1  249, 320, 256  7.40 ns   11.86  yes
   H     CSP and CSN 4.6 µm, MTP and MTN 1 µm,     46.1   51.7    24.6    56.4       24.1     37.4       52.4  292.6  251, 318, 257  7.09 ns   10.66  yes
         MRN 0.6 µm
   I     MRP 1 µm, MIP2 0.5 µm                     44.3   51.8    24.3    55.4       24.0     36.6       51.3  287.7  253, 321, 258  7.14 ns   11.41  yes
   ====  ========================================  =====  ======  ======  =========  =======  =========  ====  =====  =============  ========  =====  ====

   Step A lost 19 % of the reservoir's charge and raised the noise at ss_cold to 355 µV, and step B lost the
   gain. The reservoir stays at 8.5 × 8.5 µm. Without the output MIMs each FIA output carries about 11 fF of
   pair drains and latch gates, and the share capacitors of 4.6 × 4.6 µm keep the FIA output CM at the latch
   clock at 0.75 V or more at ss_cold (0.79 V before).

   ``comparator_stress`` at ss_cold gave a junction margin of −80.2 mV before, −81.1 mV after step D, −67.1 mV
   after step H and −60.8 mV after step I, and a rating margin of −273.3, −274.2, −267.0 and −260.7 mV
   (``signoff sim signoff/amesar.toml comparator_stress --corner ss_cold --schematic``). At ff_hot the same
   bench read −25.0 and −224.2 mV before and −22.0 and −218.7 mV after step I. Over five mismatch samples at
   ss_cold the offset change over CM was 0.63, 1.33, 0.33, 1.05 and 0.66 mV before, 0.35, 0.47, 0.47, 1.02 and
   0.27 mV after step H and 0.23, 0.47, 0.35, 0.82 and 0.25 mV after step I (``signoff sim signoff/amesar.toml
   comparator_offset --corner ss_cold --samples 5 --schematic -j 3``).

   The drawing of the next section follows this schematic with two changes. On the extraction the share
   capacitors of 4.6 µm started the FIA outputs at 0.70 V at ss_cold and CM 0.9 V, because each output
   carries 14 fF of drawn wire, and the latch took 27.35 ns to decide, so CSP and CSN are 6.2 µm again. The
   latch-clock inverter is split into two halves of 0.42 µm each. The rest of the schematic energy is the
   reservoir (55 fJ), which the noise holds, the timing chain (52 fJ) and the SR latch with its 6 fF loads
   (51 fJ).

Comparator floorplan
   The comparator is drawn anew around its clocks. Two clock rows sit directly under the FIA rows: the clock
   inverter, the latch-clock NAND, the share-gate buffer, the quench NAND, the ``clkd`` inverter and the
   FIA's tail, recharge and clear switches. The FIA's three clocks (``clkd``, ``share_gate`` and
   ``fia_clkb``) leave the clock rows by one short riser each and run on metal4 over the FIA's gate channel,
   ``clkd`` 1.2 µm from each of the other two, dropping to every gate through a via stack. MAP and MAN stand
   in the FIA's NMOS row in their own vref wells, so ``clkd`` reaches every FIA gate from one line. The
   timing resistors stand left of the clock rows with their landings under them, the reservoir right of the
   tail switches, and each share capacitor beside the FIA rows with its top plate facing its node. Above the
   FIA sit the StrongARM and the SR latch as before, with the latch-clock inverter split into halves either
   side of the StrongARM. The common-centroid ABBA pair with dummies, the mirrored StrongARM pairs, the twin
   output lanes and the vref wells are kept. The cell is 49.9 × 61.0 µm, 3043 µm² (``comparator.area_um2``
   of ``signoff run signoff/comparator.toml``), against 39 × 84 µm and 3276 µm² before.

   The table gives each clock net's extracted wire (``make wire``, which lists the total capacitance of
   each net in the capacitance-only extraction, to the supplies and to other nets) and the net with which it
   shares the most.

   ============  =================  ===================  ============================
   Net           Before             Redrawn              Largest coupling, redrawn
   ============  =================  ===================  ============================
   fia_clkb      28.25 fF           11.62 fF             clkd, 1.75 fF
   clkd          18.50 fF           10.06 fF             fia_clkb, 1.75 fF
   share_gate    22.01 fF           6.01 fF              clkd, 1.70 fF
   latch_clk     11.27 fF           9.92 fF              latn, 0.78 fF
   Sum of four   80.03 fF           37.61 fF
   clkb          5.86 fF            5.49 fF              clk, 0.80 fF
   latch_clk_b   3.72 fF            18.46 fF             delay, 1.83 fF
   done_n        4.18 fF            12.17 fF             fia_clkb, 1.30 fF
   ============  =================  ===================  ============================

   The budget of 5 fF on each clock net and 15 fF on the four is not met. Each net's gates lie in both rows
   of a pair, so the net needs a lane in both gate channels and a riser across both rows, and its gates and
   drains carry about 2 to 3 fF by themselves, an estimate from nets with only a strap (``quench``, 0.42 fF).
   Where ``clkd`` and ``fia_clkb`` share their 1.75 fF was not traced. The NAND's output and ``done_n``
   carry more than before, since they now cross the FIA rows outside the share capacitors. The MIM
   capacitors stand beside the rows, not over them. Each row carries metal3 risers, and a capacitor's top
   plate must keep 1.34 µm from any metal3 of another net (capm.11 of the kit's rules), so no row is free
   of them under a capacitor's area.

   On the extraction at tt the energy per decision fell from 992 to 826 fJ (``make budget``, that is
   ``signoff sim signoff/analysis/comparator.toml comparator_budget --corner tt``, and the same with
   ``--schematic``). The drawing still adds 535 fJ to the schematic's 291 fJ, spread over every part.

   ==========================================================  =========  =========
   Part, redrawn                                               Extracted  Schematic
   ==========================================================  =========  =========
   Clock inverter and FIA clock (clkb, clkd)                   124 fJ     39 fJ
   Timing (tap, delay, delay_b, share gate, latch clock)       226 fJ     60 fJ
   Quench (fia_clkb)                                           65 fJ      25 fJ
   Reservoir recharge (top, bot, pair sources)                 104 fJ     51 fJ
   FIA outputs and share capacitors                            55 fJ      25 fJ
   StrongARM                                                   99 fJ      38 fJ
   SR latch, output buffers and done_n                         154 fJ     52 fJ
   Total                                                       826 fJ     291 fJ
   ==========================================================  =========  =========

   The failures met on the way, each from ``signoff sim signoff/amesar.toml comparator --corner
   tt,ss_cold,ff_hot`` on the extraction unless named:

   - On the old drawing ``delay`` fell 308 mV below vss at tt and 390 mV at ff_hot at every clock fall
     (``comparator_stress``), pulled by the lanes beside it and kicked through the NOR's gate-drain overlap
     as the NOR's output fell, with 0.9 MΩ to recover through. The redraw, still with the NOR, brought this
     to 43, 16 and 74 mV at tt, ss_cold and ff_hot. ``delay`` now drives one inverter, and a NAND of
     ``clk`` and ``delay_b`` makes the inverted latch clock, so ``delay`` stays within 8 mV of the rails.
   - The NAND's output first rose to the StrongARM across the strap of the old output capacitor COP and put
     0.32 fF on ``fia_outp`` alone. At a riser 11 µm left of the centre, with COP gone, it still put 0.15 fF
     more on ``fia_outp`` than on ``fia_outn``, kicked the outputs apart as the latch fired, and the
     comparator decided wrongly at ±1 mV at ss_cold. The riser now passes outside the share capacitors,
     22.3 µm left, where it puts 0.16 fF on each output.
   - The latch-clock inverter drawn on one side of the StrongARM put 0.27 fF more on ``latn`` than on
     ``latp``, and the latch decided against 10 mV at its input. Equalising that one capacitance in a copy of
     the extracted netlist made the decision right, and the inverter is now split into mirrored halves.
   - An inverter on ``delay`` with a 1 µm long PMOS, to switch late as the NOR did, fired the latch 17 ns
     after the clock at tt, and the comparator decided wrongly at ss_cold. It is a 0.42/0.15 µm PMOS again,
     and the delay resistor is 80.6 µm instead of 92.6 µm, which moved the decision at ss_cold from 19.62 to
     18.36 ns.
   - The share capacitors of 4.6 µm from the schematic steps above (see the first paragraph).
   - With a faster share-gate edge, on 6 fF of wire instead of 22 fF, the offset change over CM at ss_cold
     read 1.05, 3.26, 1.27, 3.65 and 0.47 mV on the five samples (``signoff sim signoff/amesar.toml
     comparator_offset --corner ss_cold --samples 5``). The share gate's pull-down is now 0.42/0.45 µm, which
     slows the end of the share pulse as the long lane did.

   ``make population`` on the redrawn comparator (``doc/mc.rst``) reads an offset change over CM above 1 mV
   in 1 of 20 samples at ss_cold (sample 9, 1.15 mV), against 5 of 20 and up to 5.04 mV on the old drawing.
   At tt the largest change is 0.90 mV and at ff_hot 0.47 mV, against 2 and 1 of 20 above 1 mV before. Every
   one of the 60 samples steps by 1 across codes 256, 496, 512, 528 and 768, as before. ``make mc`` (30
   samples at tt) reads an offset sigma of 2.06 LSB and an offset change over CM of at most 0.90 mV, against
   2.1 LSB and 4 of 30 samples above 1 mV (up to 2.15 mV) before.

Reservoir plates over the accepted input range
   An input CM of 0.8 to 1.0 V with pins anywhere from 0 V to vdda puts the comparator at CM 0.2 to 1.0 V
   and at inputs on the rails, and ``comparator_stress`` now covers these cases. On the schematic the top
   plate reaches vdda + 0.37 V at CM 1.0 V at ss_cold, and the bottom plate falls to −0.35 V at CM 0.2 V
   at ss, 0 C, 1.98 V. The two extremes lie 0.8 V plus the shared reservoir voltage apart, which is
   vdda + 0.62 V at ss_cold and vdda + 0.57 to 0.60 V at the other corners. A switch from a plate to a rail
   in a rail well allows vdda + 0.6 V, so no split of the reservoir between the two halves of the pair keeps
   the recharge switches, the clears of ``sp`` and ``sn`` and the pair within 0.3 V of forward bias. Every
   diffusion on a plate needs a well that follows that plate.

   Three designs were tried on the schematic (``signoff sim signoff/amesar.toml comparator_stress
   comparator --corner tt,ss_cold,ff_hot --schematic``, which also runs the rows' crossings). The table
   gives the junction margin and the least gate or drain-source margin in millivolts at tt, ss_cold,
   ff_hot and ss and ff at 0 C, 1.98 V, then the least FIA gain over every corner and the hot low-supply
   crossings, the slowest decision and the energy at tt.

   =================================  ============================  ============================  ====  ========  ======
   Design                             Junction margin (mV)          Gate margin (mV)              Gain  Decision  Energy
   =================================  ============================  ============================  ====  ========  ======
   Present                            3, −68, −26, −50, −24         −197, −263, −225, −249, −224  9.01  12.09 ns  641 fJ
   5 V tail switches                  −8, −140, 2, −29, 1           −185, −322, −100, −106, −120  7.14  12.43 ns  659 fJ
   Plate-tied wells                   −170, −221, −138, −113, −134  −186, −199, −151, −191, −177  0.79  25.81 ns  719 fJ
   Tail gates driven from the plates  −62, −23, −120, −124, −110    −282, −265, −303, −336, −306  8.04  13.55 ns  647 fJ
   =================================  ============================  ============================  ====  ========  ======

   The 5 V tail switches (pfet_g5v0d10v5 in an n-well on ``top``, nfet_g5v0d10v5, both 4/0.5) remove the
   tails' oxide stress. The wider drop of the 5 V PMOS then lifts ``top`` further at ss_cold, so MRP's
   drain is forward biased by 0.44 V at CM 1.0 V, and the clear MCP sees 2.04 V from drain to source.

   The plate-tied wells put the pair, both tails and MCN in one deep n-well island with its n-well on
   ``top`` and its p-well on ``bot``, with MCP and the plate halves of the recharge switches as 5 V
   devices. Each recharge switch became two switches in series whose middle node a keeper holds at the far
   rail while the switch is open. Left floating, the middle nodes were kicked past the rails by the clock
   edges (−0.37 and 2.26 V at tt). With keepers, the rail half discharged the middle node before the plate
   half conducted at the quench edge, and the plate half's diffusion was forward biased by 0.47 V at tt.
   The FIA gain at CM 0.3 V fell to 0.8 to 1.5 at every corner but ss_cold, because the island's
   capacitance to the substrate (about 45 fF estimated) and the pair's body on its own plate lifted the
   output CM at the latch clock from 0.96 to 1.35 V at tt. With the island's capacitance alone the gain at
   tt was 14.8, and with the pair's body alone 11.5.

   Driving the tail gates from inverters on the plates moves the stress into those inverters, whose gates
   sit on rail clocks (2.18 V gate to source at tt).

   These trials ran on the schematic of the comparator before its latch-clock redesign (MIM delays). On
   the redrawn comparator the extraction reads a junction margin of 9.6, −30.6 and −14.0 mV at tt, ss_cold
   and ff_hot, and a gate or drain-source margin of −196, −232 and −209 mV (``signoff sim
   signoff/amesar.toml comparator_stress --corner tt,ss_cold,ff_hot``). The worst devices are the same
   plate switches: MRN's source below vss at CM 0.2 V, MTP's drain on the top plate at ss_cold, MTN's gate
   to drain and the ``sp`` clear MCP's drain to source (2.05 V at tt).

Clock and logic nets past the rails
   ``comparator_stress`` also prints how far the comparator's clock and logic nets go above its vdda or
   below its vss (``clock_excursion_mv``, rows ``comparator_clock_excursion`` and the same at 0 C and
   1.98 V). Every net under the comparator counts except the supplies, the inputs, the reservoir plates,
   the pair sources and the FIA outputs. The extraction names the inner nets by their flattened schematic
   paths, such as ``xfia_top``, and ``scripts/stress.py`` takes these for the plain names and says so in its
   log. The script also prints one line for each case of the bench with its least gate or drain-source
   margin, its least junction margin and its clock excursion.

   On the redrawn comparator (``signoff sim signoff/amesar.toml comparator_stress --corner tt,ss_cold,ff_hot``,
   which also runs the crossings at 0 C and 1.98 V) the figure reads 151.6 mV at tt, 138.8 mV at ss_cold and
   161.3 mV at ff_hot, and 169.0, 152.8 and 175.9 mV at 0 C and 1.98 V. The worst nets are the share
   switches' middle nodes ``midp`` and ``midn``, the StrongARM's ``xn`` and ``xp`` and the SR latch's
   inverted latch nodes, not the clocks. Over all cases ``clkd`` stays within 93 mV of the rails (ss_cold),
   ``fia_clkb`` within 71 mV, ``share_gate`` within 75 mV and the timing nets within 29 mV. The old drawing
   read 308.2, 240.5 and 389.8 mV, at ``delay`` at tt and ff_hot and at ``clkd`` at ss_cold.

   The table gives the figures of the cases inside the specification's range on the redrawn comparator,
   each in millivolts in the order excursion, gate or drain-source margin, junction margin.

   ====  ==========================  ====================  ====================  ====================
   Case  Input                       tt                    ss_cold               ff_hot
   ====  ==========================  ====================  ====================  ====================
   1     −1.2 V at CM 0.9 V          136, −82, 41          130, −138, 48         154, 3, 59
   2     +1 mV at CM 0.3 V           143, −110, 38         133, −123, 48         124, −121, 59
   3     −1 mV at CM 0.3 V           144, −109, 38         134, −123, 48         125, −121, 60
   4     +1 mV at CM 0.9 V           138, −43, 40          135, −106, 48         124, −27, 60
   5     −1 mV at CM 0.9 V           139, −43, 38          134, −106, 47         125, −27, 60
   6     +1.2 V at CM 0.9 V          137, −81, 41          132, −137, 48         154, 5, 59
   7     −1.2 V at CM 0.9 V          136, −82, 40          131, −138, 48         154, 4, 60
   ====  ==========================  ====================  ====================  ====================

   Inside the specification's range the junction margin is met at every corner. The gate margin misses by
   up to 138 mV, at MTP (``fia_clkb`` to the top plate) at full scale and at MTN (``clkd`` to ``sn`` or to
   the bottom plate) at CM 0.3 V, and at ff_hot at CM 0.9 V at the SR latch's inverters. The accepted-range
   cases 8 to 15 read junction margins down to −7.3 mV at ff_hot and gate margins down to −200.7 mV.

Supply order
   MAP and MAN have their source on vref. With their n-well on vdda, a reference that rose before vdda
   forward biased that well by 1.17 V and drew 295 µA through the reference's 100 Ω at tt
   (``comparator_power_up``, schematic). Their n-well is now on vref, drawn as two islands with their own
   taps on the source column, 1.3 µm from the row's vdda well. On the extraction, with each supply ramped
   over 1 µs, vref draws at most 1.74 µA when it rises first and 2.07 µA when vdda does, and the least
   junction margin is 188 mV (``signoff run signoff/amesar.toml`` in CI).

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

Major transitions over the mismatch population
   The binary search made its first decision at CM 0.9 V and its last near 0.3 V, so any change of the
   comparator's offset over CM moved the MSB transition against its neighbours. The offset and transition
   rows passed on their five samples, but the population run of the binary design (the command of ``make
   population`` on a clone of eabfce2, 20 samples at each of ss_cold, tt and ff_hot, extracted) read at
   ss_cold an offset change above 1 mV in 12 of 20 samples (up to 3.32 mV) and a step of two codes across
   code 512 in 7 of them (samples 7, 8, 9, 11, 13, 15 and 16, with changes of 1.33 to 3.32 mV). Every
   sample at tt and ff_hot changed by at most 1 mV (0.996 mV in sample 16 at tt) and stepped by 1 across
   codes 256, 512 and 768. The sensitivity table above puts the sigma of the change at 1.54 mV at ss_cold,
   spread over the share switches, both halves of the FIA pair and the latch pair, so no single device
   repair brings it under the 0.17 mV a sigma that 0.5 mV at 3σ asks.

   The MSB now gives up 8 of its 256 units to a second 8-unit step after the 16-unit one, so the weights
   are 248, 128, 64, 32, 16, 8, 8, 4, 2 and 1 units with the dummy, 512 a side, and the LSB is unchanged.
   The search makes eleven decisions in cycles 4 to 14 and tracks in cycles 0 to 3 (2.5 µs, against a
   sampler time constant near 6 ns). Every step up to the first 8-unit one leaves 8 units (18.75 mV at the
   input, 16 units after the MSB) of later steps beyond what a binary search needs, so a decision made
   while the CM is still high may err by that much. The decisions that set the code transitions are then
   the last five, made between CM 0.319 and 0.301 V, over which the offset moves by a few microvolts.
   ``python3 scripts/redundancy.py`` checks this on ideal weights: an offset on any one of the first six
   decisions moves no code width until it reaches 20 mV (40 mV for the MSB), while 1 mV on the step after
   the redundant one moves the transitions at multiples of 16 codes (496, 512 and 528 among them) against
   the last decisions. ``adc_transitions`` therefore searches codes 496 and 528 beside 256, 512 and 768.

   ``make population`` on the redundant design (``doc/mc.rst``) reads a step of 1 across all five codes in
   every one of the 20 samples at ss_cold, tt and ff_hot, with no code reversal, although the offset change
   over CM still exceeds 1 mV in 5 of 20 samples at ss_cold (up to 5.04 mV in sample 10), 2 at tt and 1 at
   ff_hot. The first run of the target failed every ``comparator_offset`` sample, because the comparator
   benches' rig still gave the DAC nine control pins, so the offset bench was run again alone with the same
   samples into a folder of its own and its results copied into the population folder before the summary
   (both commands are in ``doc/mc.rst``). The extra driver pair of each array also changed the mismatch that
   a seed draws for the comparator behind it, so the five fixed samples of ``comparator_offset_change`` are
   new draws, and sample 4 misses the row at tt (1.17 mV) and ss_cold (1.33 mV). The row stays pending with
   the population's figures.

   The change costs one comparator decision more, a hold of 10.5 clocks instead of 9.5 and one more
   control line a side. In the CI run of 29da5eb the converter's power at tt rose from 1.45 to 1.56 µW,
   the DC line read the same 0.49, 0.46 and 0.46 LSB at tt, ss_cold and ff_hot, and the first conversion
   after wake 0.49, 0.54 and 0.46 LSB against 0.49, 0.46 and 0.46 LSB before. The sampler's droop over the
   longer hold is 0.42 mV at ff, 85 C, 1.62 V, on the switched hold that the bench now judges, against
   1.17 mV. At ff, 85 C, 1.98 V with high passives ``make corners`` reads 2.59 µW against 2.40 µW before,
   above the 2.5 µW that the specification states at tt. With the redrawn comparator, at 827 fJ a decision
   at tt instead of 993 fJ, the converter's power is 1.37 µW at tt and at most 2.37 µW at the skewed corners
   and crossings (``make corners``), so that crossing meets the figure again.

Layout
------

The first drawing, made at the revision before the latch was widened, was DRC-clean and LVS-matched after
these repairs.

- Tcl's integer division split a 3 µm device into two fingers of 1 µm, which LVS caught as a size
  mismatch. The script divides a width into fingers as a real number.
- The kit's device generator does not put the diffusion at a fixed place in its cell, so devices of
  different widths in one row sat at different heights. The script reads each generated cell's diffusion
  edge and places the row by it.
- In the ABBA input pair, the outer output columns couple to the rail through the dummies beside them and
  the inner ones did not, so the two FIA outputs differed in capacitance. Short rail straps (trims) beside
  the inner columns give them the same coupling; the extracted outputs now differ by 0.05 fF.
- A MIM capacitor closer than 1.34 µm to unrelated metal3 breaks Magic's ``capm.11``. The delay capacitors
  sit above the clock rows, clear of the risers.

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
- With ten control bits a side, the reset testbench's outputs reached 33 bits, and Icarus reported
  ``$isunknown`` of their concatenation as unknown although every bit was 0 or 1, so all four reset tests
  failed. The testbench tests each output on its own.
- The flow's Yosys stopped with a syntax error at the first ``+`` of a function's ``return`` statement that
  summed the switched units, which Icarus had compiled. The logic sums them in a continuous assignment
  instead.
- ``adc_dc``, ``adc_wake``, ``adc_pd`` and ``comp`` lacked ``set num_threads=1``, so ngspice ran them on
  several threads. Timed six decks at a time, ``adc_wake`` at ss_cold used 623 s of CPU in 345 s of wall
  time. They now run on one thread; alone, ``adc_wake`` at ss_cold takes 278 s of CPU and ``adc_dc`` 130 s.
- The unit tests ran before anything was netlisted, and the noise estimate's test simulates the
  comparator's netlist, so the first CI run on a fresh clone failed on a missing ``build/netlist``. The
  ``unit`` target now depends on ``netlist``.
- The mismatch and corner summaries first said the runs were on the schematic, while the comparator ran on
  its extraction. They now name the netlists that the run folder holds.
- Once the comparator's rows ran on its extraction, the planted fault that wired the latch clock to
  ``delay2`` in ``analog/comparator.spice`` was no longer caught: it changed only the schematic, which the
  rows no longer simulate. The planted fault now enters the latch-clock delay capacitors as 3 × 20 µm in
  both the schematic and the layout script, so the drawn comparator still matches its schematic, and
  ``comparator_decision_time`` fails on the extraction (24.6 ns at tt and 52.3 ns at ss_cold for the
  comparator alone). A first try at 3 × 40 µm gave a MIM that the layout did not connect, so the faulted
  runs failed to converge, which is no catch.
- The comparator bench first raised the comparator clock 50 ns after the sampler opened, which is before
  the bootstrapped switch opens at ss_cold (58 ns). The clock now follows 150 ns after.
- The noise estimate read the end of a decision from ``outp`` rising and the FIA gain from the +1 mV
  decision alone. With mismatch, an offset of a few millivolts kept the second decision's sign, ``outp``
  never rose, and the first SNDR run with five samples at tt failed in every sample. The gain is now the
  slope between the −1 and +1 mV decisions, and the decision ends when the latch's ``done`` flag rises.
- signoff sets no ``SIGNOFF_SEED`` for a run without mismatch, so the first ``model_agreement`` run stopped
  before any simulation. The model then draws its comparator noise from seed 1.

CI time at its budget
~~~~~~~~~~~~~~~~~~~~~

Whole CI runs on fresh clones of f3b773f and 9ea5236 took 1427 and 1524 s against the 25-minute budget. A
``signoff run signoff/amesar.toml`` of 81f1278 on a slower 8-core machine (2906 s of wall time, 17733 s
of user time) showed where the time went:

- ``comparator_offset`` ran 18 times (five mismatch samples and the nominal case at each corner), about
  340 s each with eight runs side by side, a third of the rows' CPU time. Each of its 10 halvings
  simulated all six pairs of decisions.
- signoff divides the cores among a configuration's planted faults, so with three faults the DAC fault's
  15 SNDR reruns ran two at a time and took 733 s after the rows had ended.
- The noise estimate's transient, run by ``comparator_noise`` and by the parameter script of every SNDR
  and agreement run, held a 0.1 ns step limit over 720 ns.

The fixes keep every figure within its bench's resolution:

- ``comparator_offset`` now halves the three trip points after a high decision in pairs 1 to 3 alone, in
  transients of half the length, then tests both ends of each final bracket after a low decision in one
  full transient. Only where the ends do not decide apart does it search the trips after a low decision
  as well. Against the earlier deck (``signoff sim signoff/amesar.toml comparator_offset --corner
  tt,ss_cold,ff_hot``, nominal and five samples at each corner), every trip point came out the same
  except one in each of samples 1 and 2 at ss_cold, which moved by one 39 µV step after a high decision.
  Those two samples then searched their trips after a low decision too, and read a hysteresis of
  0.017 LSB. The 18 runs take about 60 % of the CPU time.
- The comparator's delay-resistor fault moved to ``signoff/comparator.toml``, where it fails the decision
  time of the comparator alone (22.3 ns at tt and 34.6 ns at ss_cold against 20 ns, ``signoff sim
  signoff/comparator.toml comparator_alone`` on a patched copy), a 2.5 µs deck. The DAC and logic faults
  of the converter now get four cores each.
- The noise estimate's transient steps at most 0.25 ns. On sample 1 of the SNDR runs at each corner it
  gave FIA gains within 0.2 % and noise within 0.05 % of the 0.1 ns run, in 60 % of the time.
- ``make test`` no longer runs ``logic-test``, since signoff runs the same two testbenches as
  ``logic_bench`` and ``logic_reset``.

Two cheaper solver settings were tried on the old offset deck at tt, nominal and five samples, and left
out. A relative tolerance of 1e-4 ran 1.7 times faster but moved trip points by up to 0.12 mV and read a
false hysteresis of 0.2 mV in sample 3. KLU gave the same trip points and saved only 5 % of the CPU time.

A whole CI run of c8500b5 on a fresh clone then took 2158 s on the slower machine, where its ``signoff run
signoff/amesar.toml`` took 2112 s (1780 s for the rows, 332 s for the two faults) against 2906 s before.
Its figures equal those of the f3b773f run in the README. The two ss_cold samples that searched after low
decisions as well took about 400 s each, the other offset runs 194 to 245 s.

The CI run of eabfce2 on the landing machine failed after 2234 s with SIGNOFF FAIL for
``signoff/amesar.toml`` on its rows. The part of its output on record does not name the failing row, and a
``signoff run signoff/amesar.toml`` of the same commit in a clone on this machine met every row but the
four pending ones, in 949 s for the rows. Here ``adc_wake`` took 265 to 269 s a corner with eight runs side
by side, and on the machine of c8500b5's run it took about 530 s, against the 10 minutes that the
configuration then gave ``adc_dc``, ``adc_wake``, ``adc_transitions`` and ``sndr`` (15 for
``model_agreement``). A time-out there is the likely cause, not a confirmed one. These benches now run under
signoff's own limit of 30 minutes, which only a hung run reaches.

With the redundant decision, a whole CI run of 29da5eb on a fresh clone took 1447 s on this machine: 1024 s for
the rows of ``signoff run signoff/amesar.toml`` and 388 s for its three faults. The five ``adc_transitions``
samples search five transitions now, 244 to 263 s each, and the logic fault of the redundant step made
three faults, so the DAC fault's 15 SNDR reruns ran two at a time again. A run of 8c87875, which changed
only documents, took 1520 s. The two logic faults then moved to ``signoff/logic.toml``, beside a copy of
the ``logic_bench`` row, where they are caught in 18 s, and the DAC fault alone took 114 s on every core.
The whole CI run of b44cbf0 took 1213 s with the same figures. With the redrawn comparator the whole CI run
of 69f2528 took 1255 s, 1062 s of it in the rows and 108 s in the DAC fault, and that of f426e02 1174 s with
the same figures.

Model
-----

- Icarus 13 has no associative arrays and passes no unpacked array to a function, so the model keeps its
  tables as two-dimensional arrays indexed by quantity.
- One record of an ideal 10-bit quantizer at −0.5 dBFS in bin 509 of 1024 reads 61.1 to 61.7 dB,
  depending on the sine's phase. The spectrum script's known-answer test holds the mean over eight
  phases to 61.4 to 62 dB and each phase to 60.9 to 62 dB.
- The comparator deck of the parameter script first ran with a relative tolerance of 1e-5 and took 142 s
  of CPU at tt. At 1e-4 it gave the same trip points and decision times within 0.02 ns in 75 s.
- With the samplers and both 512-unit arrays in its trip-point deck, the parameter script took about 100 s
  of CPU at tt, and the first whole CI run on a fresh clone took 1831 s, over the 30-minute budget, most of
  it in the 15 SNDR runs and the DAC fault's 15 reruns. The deck now loads each comparator input with one
  MIM capacitor of the array's size and the wire, which gave the same trip points and decision times within
  0.02 ns at tt in about half the time (52 s for the whole script), and CI on a fresh clone of fb3c557
  took 1252 s.
