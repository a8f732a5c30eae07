Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below holds a
failing case worked through the plan, the fix taken, and the test or run that covers it. A finding whose
part is not built yet has its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - FIA outputs reset to VSS leave the NMOS latch pair off. Reset to VDDA leaves 0.3 V of NMOS gate
       drive at CM 0.3 V, and the FIA gain falls from about 16 to 0.002.
     - blocks decision time
     - Outputs reset to VREF (1.2 V), where both halves of the pair and the latch pair conduct.
     - ``comparator`` bench, every corner: ``fia_cm_*`` prints and ``wrong_decisions`` (project row
       ``comparator_sign``) for ±1 mV at CM 0.3 and 0.9 V.
   * - R2
     - An unsized balance point puts the reservoir's bottom plate near −0.37 V at ff_hot and CM 0.3 V,
       forward biasing four source junctions. At the full-scale first decision a PMOS sees 2.47 V.
     - erodes margin
     - Balance point placed by sizing the pair (LVT NMOS 3.5/0.5, HVT PMOS 3/0.5). The bottom plate stays
       above −0.26 V. The top plate above vdda and the tail switch's gate voltage came back as R12 below,
       where they are repaired and held by rows.
     - ``comparator`` bench: plate extremes, bulk currents and largest VGS and VDS at ±1 mV (CM 0.3, 0.9 V)
       and ±1.2 V (CM 0.9 V), every corner.
   * - R3
     - With the tail held on for 312 ns the pair drains C_RES to about VTHN + VTHP, costing 160 to 320 fJ.
     - erodes margin (energy)
     - The tail switches open once the latch has decided.
     - ``comparator`` bench prints ``energy_fj`` and the reservoir voltage at the end of evaluation.
   * - R4
     - A 5.4 fC reservoir swing leaves the FIA at 399 µV alone, so the latch cannot fit the noise budget.
     - erodes margin (noise)
     - FIA 0.3 mV with C_RES·ΔV_S ≥ 9.5 fC, latch 0.26 mV referred through the FIA gain.
     - ``comparator_noise`` prints both parts and the FIA gain, as estimates.
   * - R5
     - An LVT PMOS of L 0.35 µm leaks 6.3 nA/µm in hold with a 1.45 V pin at ff, 85 C, 1.62 V.
     - blocks DC linearity at a crossing
     - Bootstrapped NMOS beside a small LVT PMOS (see the second review, case 1). The droop with a 1.5 V
       pin is under 0.01 mV.
     - ``sampler`` bench: droop at 1.45 and 1.5 V pins and hold step against pin voltage, every corner, and
       project row ``sampler_droop`` at ff, 85 C, 1.62 V.
   * - R6
     - DAC weights taken from the DAC alone leave out the top-plate wire, comparator and sampler loads (5 to
       10 LSB at ±1.1 V). The hold step is a gain term of 1.4 to 2 LSB.
     - blocks model agreement
     - Model weights from a simulation of the whole top-plate network, and the hold step applied.
     - ``model_agreement`` prints the model's and the transistors' code of each input at every corner.
       ``tests/test_model_bench.py`` runs the model at tt with the top-plate load ratio set to zero, and its
       codes miss the transistors' by 8 LSB.
   * - R7
     - Parking the bottom plates at VSS with the sampler closed kicks a top plate 1.18 V past the input.
     - erodes margin
     - Bottom plates park at VREF. Power-down in mid-conversion returns them to VREF. The upper bits'
       pull-downs are slow enough that the other bottom plates hold at VREF while a bit falls, since a
       fast fall undershot a top plate to −0.34 V at ss_cold.
     - ``adc_wake`` enters power-down in cycles 2 and 9 and prints the top plates' extremes. Project row
       ``wake_top_plates`` holds them within VSS − 0.3 V and VDDA + 0.3 V at every corner.
   * - R8
     - A wake bench with 50 µs of power-down per input simulates 565 µs, beyond the deck time cap.
     - erodes margin (CI time)
     - 5 µs of power-down, an explicit maximum step, every long deck under 5 CPU-minutes.
     - CPU seconds of the long decks at ss_cold and the CI wall time, recorded in the README.
   * - R9
     - The locked comparator rows would be judged on the schematic, never on the extraction.
     - blocks decision time as written
     - The comparator is drawn (``layout/comparator.tcl``) and has its layout key in
       ``signoff/amesar.toml``, so the locked rows run on its extraction.
     - ``signoff run signoff/amesar.toml`` reports the comparator rows on the extracted netlist;
       ``signoff/comparator.toml`` holds DRC, LVS and the layout fault.
   * - R10
     - Eight equal steps of 134.1 LSB leave an ideal quantizer 0.405 LSB off its fitted line, and 0.583 LSB
       with a 0.7 LSB offset.
     - erodes margin (DC linearity at tt)
     - Converter budget 0.4 LSB at tt. The post script prints the floor beside the figure.
     - Known-answer unit tests (0.405 and 0.583 LSB) and ``floor_lsb`` printed by ``adc_dc``.

Cases of the second review
--------------------------

A second review of the plan and the specification worked four cases by hand. Each was checked against the
design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The 40/1 LVT PMOS leaks 8 nA with a 1.5 V pin at fast, 85 C, 1.62 V, a droop of 10 mV (4.4 LSB)
       over 6 µs, and no row sees it.
     - blocks DC linearity at a crossing
     - The sampler's NMOS gate is bootstrapped and the PMOS is a small 4/1 LVT device. The bootstrap
       capacitor is recharged in the wake cycle.
     - Project row ``sampler_droop`` (1.5 V pin, ff_hot at 1.62 V, at most 1.17 mV).
   * - 2
     - A first conversion that is stuck, shifted or scaled still fits a line of its own, so the wake row
       passes with a dead comparator.
     - blocks wake linearity as written
     - ``adc_wake`` converts each input once on wake and once in continuous running. The figure is the
       larger of the wake codes' own line error and their distance from the continuous line. The line
       script fails when the fitted slope is more than 10 % from 1024 codes per 2.4 V, and when the valid
       pulses do not pair with the inputs.
     - Unit tests with a stuck, a reversed, a half-gain and a 20 LSB shifted set of codes.
   * - 3
     - ``pd`` seen on the edge that ends cycle 15 either drops the result or leaves ``valid`` high through
       power-down.
     - blocks the interface
     - That conversion still loads ``data`` and gives ``valid`` for one cycle, and the clock stops after
       ``valid`` has fallen. An earlier ``pd`` discards the conversion.
     - Logic testbench: ``pd`` raised in every cycle 0 to 15, then wake and a checked conversion.
   * - 4
     - Leakage from VDDA into VREF cancels out of a summed supply current.
     - hides a failing row
     - The post script averages each supply's current apart and counts only current drawn from it.
     - Unit test with 210 nA drawn from VDDA and 150 nA returned into VREF, which must read 210 nA.

Review of the first cut
-----------------------

The first cut, converting at every signoff corner on the schematic without mismatch, was reviewed with its
benches. Each finding is repaired in the design or held by a row, and the run that covers it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The FIA gain at ±1 mV and CM 0.3 V read 0.95 and 3.28 at ss, 85 C, 1.62 V, 1.35 and 3.11 at ff,
       85 C, 1.62 V, and 2.06 and 3.20 at ss_cold, against 11 to 19 at CM 0.9 V: with the outputs reset to
       vref the PMOS half started in triode. With five mismatch samples, ``adc_dc`` at ff, 85 C, 1.62 V read
       1.45 LSB in one sample. No bench measured the offset change over CM.
     - blocks DC linearity with mismatch at a crossing
     - Outputs cleared to vss in reset and started near 0.9 V by charge sharing with 64 fF precharged to
       vref; standard-threshold PMOS pair; later latch clock; output MIM loads sized with the drawn wiring
       (design notes).
     - ``comparator`` bench prints ``fia_gain``, the slope between +1 and −1 mV at each CM; project rows
       ``comparator_fia_gain`` (at least 4, every corner, extracted) and
       ``comparator_fia_gain_hot_low_supply`` (ss and ff at 85 C, 1.62 V). ``comparator_offset`` bench and
       project row ``comparator_offset_change`` (five samples, tt); ``dc_linearity_mismatch`` (five samples,
       tt); ``make corners`` (``doc/corners.rst``).
   * - R12
     - The reservoir's top plate reached 2.17 V at tt and 2.35 V at ff, 0 C, 1.98 V, forward biasing PMOS
       diffusions into their well at vdda, and a tail switch saw up to 2.29 V gate to source. The
       bootstrapped sampler's cascode saw 2.06 V, and edges pushed devices 10 to 150 mV past vdda.
     - erodes margin (junction leakage, oxide)
     - Comparator: charge-sharing reset, short delay devices into MIM loads. Sampler: the boost PMOS devices
       in a switched well, and the gate discharge, capacitor bottom and delay pull-up retimed (design
       notes).
     - ``comparator_stress`` and ``sampler`` benches with ``scripts/stress.py``; project rows
       ``comparator_junctions``, ``comparator_gates``, ``sampler_junctions``, ``sampler_gates`` at every
       corner, and the sampler's at ss and ff at 0 C, 1.98 V. ``comparator_gates`` is pending (out of reach
       with the reservoir at vdda, ``signoff/pending``).
   * - R13
     - The noise estimate ran at CM 0.6 V only and typed the pair's sizes again, so it could not follow the
       extraction; at CM 0.3 V it read 530 µV at ss_cold.
     - erodes margin (noise)
     - ``comparator_noise`` is a command bench with cell ``comparator`` that reads the pair devices from the
       simulated netlist and estimates at CM 0.3, 0.6 and 0.9 V.
     - ``comparator_noise`` prints ``noise_uv_cm_0p3``, ``_0p6``, ``_0p9`` and ``noise_uv``; unit test with
       the pair widths doubled (FIA part lower by √2).
   * - R14
     - The FIA gain at CM 0.3 V differed between +1 and −1 mV (4.90 against 9.34 at tt), each case
       following a decision of the other sign.
     - erodes margin (DC linearity, model)
     - The pair sources floated in reset and kept a memory of the last decision; they are now cleared to
       vss with the outputs (design notes, Memory of the previous decision).
     - ``comparator_offset`` bisects the trip point after a high and after a low decision at each CM;
       project row ``comparator_hysteresis`` (at most 0.1 LSB, every corner).
   * - R15
     - No row ran with mismatch.
     - blocks the specification's matching run
     - Project rows with five samples at tt, and ``make mc`` with 30 samples.
     - ``dc_linearity_mismatch`` and ``comparator_offset_change`` in ``signoff run``; ``make mc`` writes
       ``doc/mc.rst``.
   * - R16
     - ``adc_dc`` trusted its valid pulses: a missing pulse repeated the previous code.
     - erodes margin (bench honesty)
     - ``adc_dc`` prints ``valid_count``, and its post script fails when it differs from the inputs.
     - Unit test with a log of seven valid pulses (``tests/cases/adc_dc_seven_valid.log``).

Review of the model, the logic bench and the flow
-------------------------------------------------

The model, its parameter script, the model benches, the logic bench and the flow were read file by file
and run at tt, and the SNDR bench with five mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With mismatch, the noise estimate took the FIA gain from the +1 mV decision alone and the end of the
       decision from ``outp`` rising. An offset of a few millivolts kept the decision's sign, and the SNDR
       bench failed in all five samples at tt.
     - blocks the SNDR row
     - The gain is the slope between the −1 and +1 mV decisions, and the decision ends on the latch's
       ``done`` flag.
     - ``sndr`` with five samples at every corner; unit test ``test_offset_leaves_the_gain``.
   * - M2
     - signoff sets no seed for a run without mismatch, so ``model_agreement`` stopped before simulating.
     - blocks model agreement
     - The parameter file records that no mismatch was drawn, and the model draws its noise from seed 1.
     - ``model_agreement`` at every corner.
   * - M3
     - The parameter script draws mismatch for its own instances, so a seed gives the model other device
       values than ``adc_dc`` draws with the same seed. Model and transistors can only be compared without
       mismatch.
     - erodes margin (model agreement with mismatch)
     - ``model_agreement`` runs without mismatch, as its locked row does. The SNDR row uses the mismatch
       that the block simulations draw.
     - ``model_agreement`` at every corner.
   * - M4
     - A reset asserted while ``comp_clk`` is high ends that pulse only on the next rising ``clk``, because
       the clock gate holds its enable while ``clk`` is low.
     - documentation
     - The README's Operation section states it.
     - ``tb_sar_logic`` reset in cycle 9 checks ``comp_clk`` from the next half cycle on.
   * - M5
     - The flow's ``check_setup`` lists the ``comp_clk`` output as unconstrained, because the port carries
       only the generated clock.
     - erodes margin (a timing check of the SDC would flag it)
     - None. The port carries only the generated clock, against which the input ``comp_p`` is timed.
     - ``flow`` bench prints violations and slack at the slow and fast corners.
   * - M6
     - The parameter script takes about 100 s of CPU at tt, most of it in the comparator's bisection (eight
       halvings of ±24 mV), and runs for each of 15 SNDR samples and for the DAC fault's reruns.
     - erodes margin (CI time)
     - Relative tolerance 1e-4 in that deck (142 s to 75 s with the same trip points).
     - Wall time of a whole CI run, recorded in the README.

Review of the drawn comparator, the model and the datasheet
-----------------------------------------------------------

The converter with its comparator drawn and extracted, the model, the logic flow and the datasheet were read
netlist by netlist and run again outside CI: a fresh clone's CI run, the comparator bench on the extraction
with its node capacitances summed per net, the comparator stress bench at ss, 0 C, 1.98 V with the inputs
moved below CM 0.3 V, and a second set of DC inputs with five mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - The reservoir plates leave the rails further as the input CM falls: ``bot`` reached −390 mV at CM
       0.15 V at ss, 0 C, 1.98 V, and an input CM of 0.8 V ends a conversion at CM 0.2 V. The stress bench
       was not run at the cold high-supply crossings.
     - erodes margin
     - The README and the datasheet state the accepted input CM, 0.8 to 1.0 V with pins anywhere from 0 V
       to vdda. No design tried keeps every plate switch within its ratings there, so the rows are pending.
     - ``comparator_stress`` with cases at CM 0.2 and 1.0 V, over range and at the rails, at every corner
       (``comparator_junctions``, ``comparator_gates``) and at the cold high-supply crossings
       (``comparator_junctions_cold_high_supply``, ``comparator_gates_cold_high_supply``).
   * - R18
     - The gate row's analysis assumed thin-oxide tail switches driven from the rails only.
     - erodes margin
     - Three designs tried on the schematic: 5 V tail switches, plate-tied wells, tail gates driven from
       the plates. None meets the rows (design notes, Reservoir plates over the accepted input range).
     - ``comparator_gates`` and ``comparator_gates_cold_high_supply``, pending with the three attempts.
   * - R19
     - A wake from a long power-down opens the sampler with its bootstrap capacitor drained, which forward
       biases the switched well.
     - erodes margin
     - Not built yet.
     - Pending as ``corners-sampler-stress``, whose reason now says that a wake reaches that state.
   * - R20
     - The droop row judges the hold with no voltage across the switch.
     - erodes margin
     - The sampler bench judges the larger of the hold at the pin and the switched hold, over the
       converter's 6.56 µs hold (P3).
     - ``sampler_droop`` at ff, 85 C, 1.62 V.
   * - R21
     - MAP and MAN had their source on vref and their n-well on vdda, so a reference rising first forward
       biased the well (1.17 V, 295 µA on the schematic).
     - erodes margin
     - Their n-well is on vref, drawn as islands with their own taps.
     - ``comparator_power_up``: both supply orders, vref current and junction margin, four project rows.
   * - R22
     - The comparator spent 1220 fJ per decision on the extraction, 773 fJ of it in clock nets and MIM
       delays.
     - erodes margin
     - A budget by part, then a latch-clock delay from a poly resistor without MIM loads, one clock
       inverter less, a NAND quench and a minimum SR latch: 993 fJ. Two redrawings of the clock lanes
       reached 939 and 961 fJ but raised the offset change over CM. The stretch row stays pending with
       its three attempts.
     - ``comparator_budget`` and the ``comparator`` bench's energy at tt on the extraction; the tables in
       the design notes, Energy by part and Latch-clock delay without MIM loads.
   * - R23
     - The offset change over CM (1.79 mV, 8 of 30 samples above 1 mV) had no located cause.
     - erodes margin
     - The latch-clock redesign of R22 ends the share pulse at a fixed point of the delay line and starts
       the FIA outputs higher. The change is at most 0.50, 0.95 and 0.30 mV at tt, ss_cold and ff_hot
       over five samples. The sensitivity of the trip point to each device's threshold, and the share
       pulse's part in it, are in the design notes, Offset change over CM with mismatch.
     - ``comparator_offset_change`` with 5 samples at every corner, ``make mc`` with 30.
   * - R24
     - Codes 512 and 513 went missing with mismatch at ss_cold, because the MSB is decided at CM 0.9 V and
       the later bits lower.
     - blocks DC linearity with mismatch
     - The offset change of R23, repaired at every corner. Every step across codes 256, 512 and 768 is 1
       in the five samples at tt and at ss_cold.
     - ``adc_transitions`` (``major_transitions_mismatch``), five mismatch samples at tt and ss_cold.

Review of the redesigned comparator
-----------------------------------

The comparator with its latch clock timed from a poly resistor was read with its benches and run again
outside CI: a fresh clone's CI run, the stress bench's node voltages case by case, the extracted clock-net
capacitances, and ``comparator_offset`` with ``adc_transitions`` at 20 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R25
     - clkd runs beside fia_clkb, its own inverter's input (7.4 fF of its 18.5 fF of wire), and dips to
       −0.24 V at every evaluation at ss_cold, so the gate margin misses inside the specification's own
       input range too.
     - erodes margin
     - The comparator redrawn with its clock rows under the FIA rows and the FIA's clocks on metal4, no clock
       lane beside an opposite-phase clock without a shield, the latch-clock driver split either side of
       the StrongARM, and the delay node driving one inverter. ``clkd`` carries 10.1 fF and stays within
       93 mV of the rails. The clock excursion still reaches 139 to 161 mV, at the share switches' middle
       nodes and the StrongARM's inner nodes.
     - ``comparator_clock_excursion`` and its row at 0 C and 1.98 V, the per-case figures in the design
       notes (Clock and logic nets past the rails), ``make wire``. Both rows and ``review-clock-lanes`` are
       pending.
   * - R26
     - The drawing triples the energy per decision (993 fJ extracted against 358 fJ on the schematic),
       mostly in clock lanes some 60 µm long.
     - erodes margin
     - The redrawn floorplan and a schematic without output MIMs and with smaller clock devices: 826 fJ
       extracted against 291 fJ on the schematic at tt.
     - ``comparator_energy`` on the extraction, ``make budget`` with the table by part in the design notes
       (Comparator floorplan). Pending as ``comparator-energy``.
   * - R27
     - The offset and transition rows passed on their five fixed samples only. With 20 samples at ss_cold
       the offset change over CM reached 3.30 mV, and 7 of 20 samples stepped two codes across code 512.
     - blocks DC linearity with mismatch
     - A redundant decision (P2), so that the decisions which set a code transition are all made within
       20 mV of the final CM. ``make population`` records both rows over 20 samples at ss_cold, tt and
       ff_hot, and the offset sensitivity of each device at ss_cold is in the design notes.
     - ``make population`` (``doc/mc.rst``), ``major_transitions_mismatch`` over codes 256, 496, 512, 528
       and 768, ``make sensitivity``.
   * - R28
     - The Pins text allowed vref before vdda, when the samplers' drain junctions conduct, and left vddd
       free of vdda, which fails the power-down current.
     - erodes margin
     - The Pins text states both rules.
     - No bench runs either case.

Review of the plan for the major transitions and the floorplan
--------------------------------------------------------------

The plan's paragraphs on a redundant decision and on the comparator's floorplan were worked through the
conversion sequence, the DAC weights, the 12-bit mode and the budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A 12-bit mode without the redundant step turns a 3.3 mV offset change into a 5.6 LSB step at its MSB
       transition.
     - blocks the 12-bit rows
     - Not built yet.
     - Pending as ``review-12-bit-redundancy``.
   * - P2
     - Eight units added to each side would shrink the LSB and leave code 1023 at 1.150 V, 17 mV above the
       −0.5 dBFS peak.
     - erodes margin
     - The MSB gives its 8 units to the redundant step: weights 248, 128, 64, 32, 16, 8, 8, 4, 2 and 1 and
       the dummy, 512 units a side. The code is twice the units switched on the P side plus the last
       decision, 0 to 1023.
     - ``adc_dc`` line and gain error rows, the logic testbench's code checks against its own search with
       every weight, and the planted fault ``logic_redundant_sum`` (the redundant step left out of the code).
   * - P3
     - The hold grows from 9.5 to 10.5 clocks (6.56 µs) against a droop row stated over 6 µs.
     - erodes margin
     - ``sampler_droop`` is judged over 6.56 µs, on the larger of the hold at the pin and the switched hold.
     - ``sampler`` bench, ``sampler_droop`` at ff, 85 C, 1.62 V.
   * - P4
     - At 5 fF a clock net the clock wiring alone nearly fills the clock budget of 60 fJ.
     - erodes margin
     - The four clock nets went from 80.0 to 37.6 fF of extracted wire, against 5 fF each and 15 fF in all,
       because each net still needs lanes in both gate channels of a row pair and a riser across both.
     - ``make wire`` and the clock-net table in the design notes (Comparator floorplan). Pending as
       ``review-clock-lanes``.
   * - P5
     - Ten switched weights a side need ten control bits, while the plan listed nine.
     - cosmetic
     - ``dac_p[9:0]`` and ``dac_n[9:0]`` through the logic, the model, the converter netlist and the rig.
     - The logic testbench around the model, the reset testbench and every converter bench.
