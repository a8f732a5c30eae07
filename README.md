# Amesar

Amesar is a 10-bit, 100 kS/s differential SAR ADC hard macro on SKY130 for duty-cycled neural and
biopotential recording chips. It samples a ±1.2 V differential input at 0.9 V common mode on the top plates
of two MIM capacitor arrays, switches them monotonically with one redundant step, and resolves each bit with a dynamic
floating inverter amplifier (FIA) pre-amplifier driving a StrongARM latch. It runs from 1.62 to 1.98 V and
0 to 85 C, with a 1.6 MHz clock and a 1.2 V reference supplied through 100 Ω. Power-down gates the clock and
parks the capacitor arrays.

```
 vinp ─[sampler]─┬─ top_p ────────────────┐     ┌──────────────────┐
                 │  [dac, 512 units] ◄── dac_p[9:0]  fia ──► latch ─┼─ comp_p ──┐
 vinn ─[sampler]─┼─ top_n ────────────────┘     │ (C_RES)    (SR)  │           │
                 │  [dac, 512 units] ◄── dac_n[9:0]                 │           │
                 │                    ▲         └────────▲─────────┘           ▼
        sample ──┘                    └────── sar_logic ─┴ comp_clk ◄─ clk rst_n pd
                                                  │
                                                  └──► data[9:0]  valid
```

## Results

Every figure below comes from `signoff run signoff/amesar.toml` in the CI run of commit f426e02 on a fresh
clone, which differs from this revision only in its documents and in the `about` texts of four rows, unless
the row names another run. The run of
69f2528, the first with the redrawn comparator, and the run of 65c2fa7 gave the same figures. The comparator is drawn and runs on its capacitance-only extraction (source "extracted"); the sampler
and the DAC are schematics, so a converter figure comes from the extracted comparator inside schematic
blocks (source "converter"). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot
(1.98 V, 85 C, passives low). Rows without a sample count are run without mismatch.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Comparator decision time at 1 mV, CM 0.3 to 0.9 V | ≤ 20 ns | extracted | 10.81 ns | 18.12 ns | 8.17 ns |
| Decision time ratio over CM | ≤ 3 | extracted | 1.05 | 1.06 | 1.04 |
| Comparator alone, decision time at 1 mV, CM 0.3 and 0.9 V (`signoff run signoff/comparator.toml`) | ≤ 20 ns | extracted | 10.55 ns | 17.74 ns | 7.99 ns |
| FIA gain at the latch clock, CM 0.3 to 0.9 V (project) | ≥ 4 | extracted | 15.52 | 6.87 | 20.28 |
| FIA gain at 85 C, 1.62 V (project) | ≥ 4 | extracted | | 14.30 | 13.05 |
| Comparator hysteresis (project) | ≤ 0.1 LSB | extracted | 0 LSB | 0.017 LSB | 0.017 LSB |
| Comparator offset change over CM, 5 mismatch samples (project) | ≤ 1 mV | extracted | 0.51 mV | 0.59 mV | 0.23 mV |
| DC line error, eight inputs | ≤ 1 LSB (tt), ≤ 2 LSB | converter | 0.49 LSB | 0.40 LSB | 0.42 LSB |
| DC line error, 5 mismatch samples (project) | ≤ 1 LSB (tt) | converter | 0.49 LSB | | |
| Code step across codes 256, 496, 512, 528 and 768, inputs 0.5 LSB apart, 5 mismatch samples (project; tt and ff_hot from `make population`, 20 samples) | ≤ 1 (ss_cold) | converter | 1 | 1 | 1 |
| First conversion after power-down, line error | ≤ 1 LSB (tt), ≤ 2 LSB | converter | 0.49 LSB | 0.40 LSB | 0.42 LSB |
| Power-down current, vdda and vref | ≤ 100 nA (ff_hot) | converter | 0.16 nA | 0.13 nA | 0.52 nA |
| Analog and reference power at 100 kS/s | ≤ 2.5 µW (tt) | converter | 1.37 µW | | |
| Offset, untrimmed (no mismatch) | reported | converter | −0.125 LSB | 0 LSB | 0 LSB |
| Gain error, untrimmed | reported | converter | +1.62 % | +1.28 % | +2.04 % |
| Junction forward bias margin to 0.3 V, comparator, CM 0.2 to 1.0 V and inputs at the rails (project) | ≥ 0 mV | extracted | 16.2 mV | 14.4 mV | −7.3 mV, pending |
| The same at 0 C, 1.98 V (project) | ≥ 0 mV | extracted | | −35.3 mV, pending | −8.8 mV, pending |
| Gate and drain-source margin to vdda + 0.1 V, comparator, same cases (project) | ≥ 0 mV | extracted | −187 mV, pending | −197 mV, pending | −201 mV, pending |
| The same at 0 C, 1.98 V (project) | ≥ 0 mV | extracted | | −234 mV, pending | −206 mV, pending |
| Largest excursion of a clock or logic net beyond the rails, comparator, same cases (project) | ≤ 100 mV | extracted | 152 mV, pending | 139 mV, pending | 161 mV, pending |
| The same at 0 C, 1.98 V (project) | ≤ 100 mV | extracted | | 153 mV, pending | 176 mV, pending |
| Comparator alone, supply order, vref first: junction margin, vref current (project) | ≥ 0 mV, ≤ 10 µA | extracted | 182 mV, 1.28 µA | 189 mV, 1.80 µA | 176 mV, 0.71 µA |
| Comparator alone, supply order, vdda first: junction margin, vref current (project) | ≥ 0 mV, ≤ 10 µA | extracted | 269 mV, 1.41 µA | 247 mV, 2.03 µA | 263 mV, 0.74 µA |
| Junction and gate margins, sampler (project) | ≥ 0 mV | schematic | 90.3, 12.7 mV | 41.5, 12.5 mV | 72.6, 15.7 mV |
| Sampler droop over the 6.56 µs hold, 1.5 V pin, larger of the static and the switched hold (project) | ≤ 1.17 mV (ff, 85 C, 1.62 V) | schematic | | | 0.42 mV |
| Comparator noise, estimate from `.noise` (stretch) | ≤ 400 µV | extracted | 200 µV | 262 µV | 204 µV |
| Comparator energy per decision (stretch) | ≤ 300 fJ (tt) | extracted | 827 fJ, pending | | |
| SNDR near Nyquist, model, worst of 5 mismatch samples | ≥ 56 dB | model | 61.08 dB | 60.75 dB | 60.99 dB |
| Model against transistors, eight DC inputs | ≤ 1 LSB | model, converter | 1 LSB | 0 LSB | 1 LSB |
| Logic bench failures, around the model at typical parameters | 0 | RTL | 0 | | |
| Routed SAR logic: violations, setup and hold slack at the slow and fast corners with a 5 % derate | 0, ≥ 0 ns, ≥ 0 ns | flow | 0, 8.64 ns, 0.26 ns | | |

The DC line error at tt lies 0.08 LSB above the quantization floor of the eight inputs (0.405 LSB, printed by
the bench as `floor_lsb`). The noise row is an estimate, because ngspice has no periodic noise analysis. The
five fixed samples of the offset and transition rows are a regression check, not a yield. `make population`
(`doc/mc.rst`) runs both benches with 20 samples at each of ss_cold, tt and ff_hot: every one of the 60
samples steps by 1 across codes 256, 496, 512, 528 and 768, and the comparator's offset change over CM
exceeds 1 mV in 1 of the 60 samples (1.15 mV at ss_cold), so the population figure stays in
`signoff/pending`. The redundant decision absorbs a change of up to 18 mV in its early decisions. `make mc`
(`doc/mc.rst`, 30 samples at tt) reads an offset sigma of 2.06 LSB, an offset change over CM of at most
0.90 mV and a DC line error of at most 0.49 LSB. At the skewed corners and the crossings of supply and
temperature (`make corners`, `doc/corners.rst`) every converter row, the power (at most 2.37 µW, at ff,
85 C, 1.98 V with high passives) and every comparator row of decision time, FIA gain and sign hold. The
comparator's junction and gate margins miss there as at the sign-off corners, down to −58 mV and −257 mV at
fs, 0 C, 1.98 V, its clock excursion reads 126 to 176 mV, and the sampler's junction and gate margins miss
at some of them. Rows that are not met or not built yet, with their reasons, are listed in
`signoff/pending`.

![Comparator layout](doc/comparator_layout.png)

## Requirements

The project is built and judged on a machine with the SKY130A PDK under `$PDK_ROOT` and these tools on the
path: xschem, Magic, KLayout, ngspice 45 with its XSPICE code models and the Icarus co-simulation library (`ivlng`), Icarus
Verilog 13, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, and GNU make.
The datasheet generator also needs matplotlib, which `.ci/run` installs from PyPI when it is missing.

The sign-off command, `signoff`, is a tool that the project needs. It runs the benches at every corner, holds
each figure to the specification and plants the listed faults. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN` at best.

## Running

Netlist the schematics and compile the logic, then run every test and sign-off:

```
make all
make test
```

`make test` runs the unit tests of the post scripts and `signoff run` on every configuration in `signoff/`,
whose `logic_bench` and `logic_reset` rows run the logic testbenches in Icarus, then writes the datasheet. CI
runs `bash .ci/run`, which checks the tools and calls `make test`.

| Target | What it does |
|---|---|
| `make netlist` | netlists `analog/*.sch` into `build/netlist/` |
| `make rtl` | compiles `rtl/sar_logic.sv` with its clock-gating cells into `build/rtl/sar_logic.vvp` |
| `make comp` | the comparator alone at tt, +1 mV at CM 0.9 V |
| `make budget` | the extracted comparator's energy per decision split by part at tt (`comparator_budget` in `signoff/analysis/comparator.toml`, outside CI) |
| `make sensitivity` | the trip point's shift per millivolt of threshold shift of each comparator device at CM 0.3, 0.6 and 0.9 V, tt and ss_cold, extracted (`comparator_sensitivity` in `signoff/analysis/comparator.toml`, outside CI, about 20 CPU-minutes a corner) |
| `make adc` | the whole converter on eight DC inputs at tt |
| `make transitions` | the whole converter on inputs either side of the transitions to codes 256, 496, 512, 528 and 768, five mismatch samples at ss_cold (`adc_transitions`) |
| `make sampler` | the sampler bench at tt |
| `make layout` | draws the comparator in Magic (`layout/comparator.tcl`) into `build/layout/comparator.gds` |
| `make pex` | matches and extracts the drawn comparator (`signoff extract`) into `build/extracted/` |
| `make wire` | lists the extracted wire capacitance of the comparator's clock and timing nets (`scripts/net_caps.py`) |
| `make layout-png` | renders `doc/comparator_layout.png` from the GDS (`layout/render.py`) |
| `make mc` | 30 mismatch samples of `comparator_offset` and `adc_dc` at tt, summarised in `doc/mc.rst` (outside CI) |
| `make population` | 20 mismatch samples of `comparator_offset` and `adc_transitions` at ss_cold, tt and ff_hot, every sample listed in `doc/mc.rst` beside the `make mc` run (outside CI, about 50 minutes with `POPULATION_JOBS=8`) |
| `make corners` | each block's shortest bench, `comparator_stress` and `adc_dc` at sf, fs and the crossings, summarised in `doc/corners.rst` (outside CI) |
| `make model` | compiles the real-number model with the SAR logic and compares it with the transistors at tt (`model_agreement`) |
| `make sndr` | converts the near-Nyquist sine on the model at tt |
| `make flow` | takes `rtl/sar_logic.sv` through the stock OpenROAD flow on sky130hd (`flow/run.sh`) and prints its violations and slack |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run signoff/amesar.toml` (`scripts/datasheet.py`) |
| `make unit`, `make logic-test` | the post-script, model and logic tests |

To run one bench at one corner while designing, use `signoff sim signoff/amesar.toml BENCH --corner tt`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | differential input, ±1.2 V full scale at a common mode of 0.8 to 1.0 V, each pin anywhere from 0 V to vdda |
| vref | analog in | 1.2 V reference for the DAC drivers and the FIA share capacitors |
| vdda, vddd, vss | supply | analog supply, logic supply at the voltage of vdda, common ground |
| clk | in | 1.6 MHz conversion clock, 16 clocks per conversion |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down, active high, sampled on rising edges of clk |
| data[9:0] | out | straight binary, 1023 at +1.2 V |
| valid | out | high for one clock after each conversion |

Bring vdda up before vref. If vref rises first, it charges the capacitor arrays through the samplers' PMOS drain
junctions into the unpowered vdda well. The converter still converts correctly once both supplies are up, but those
junctions conduct while vref rises. The comparator alone, with each supply ramped over 1 µs in either order, draws at
most 2.1 µA from vref and has no junction forward biased by more than 0.12 V (`comparator_power_up`). These figures
do not hold for the whole macro when vref rises first.

Keep vddd at the voltage of vdda. With vddd well below vdda (1.62 against 1.98 V at ff, 85 C) the power-down current
of vdda and vref exceeds its 100 nA limit, because the high level of `sample` leaves the samplers' PMOS devices partly
on.

## Operation

A conversion takes 16 clocks. The sampler tracks in cycles 0 to 3 and opens on the rising edge that starts
cycle 4. From then on, `comp_clk` is high while `clk` is low, so the comparator decides half a clock after the
sampler opened or the DAC last switched: eleven decisions in cycles 4 to 14, over a hold of 10.5 clocks. Each
rising edge from cycle 5 to 14 registers the decision of the cycle before and switches a capacitor of the higher
side from vref to vss, with the weights 248, 128, 64, 32, 16, 8, 8, 4, 2 and 1 units in that order (`dac_p[9:0]`,
`dac_n[9:0]`, bit 9 first); the edge that ends cycle 14 registers the last decision, which switches nothing. The
second 8-unit step is redundant: the MSB gave up 8 of its units to it, so each side still has 512 units and the
same LSB, and a decision from the MSB to the first 8-unit step may be wrong by up to 16 units (MSB) or 8 units
(the others), about 37 or 18 mV at the input, and is made good by the steps after it. Those early decisions are
the ones made at a common mode well above its final 0.3 V, so the comparator's offset change over common mode
no longer moves one code transition against another. On the next cycle 0, `data` loads with twice the units
switched on the P side plus the last decision, 0 to 1023, and `valid` is high for one clock.

While `pd` is high, `comp_clk` stays low, the sampler tracks, every bottom plate is parked at vref and the logic
clock is gated. A power-down seen before the last edge of a conversion discards it. A power-down first seen on
the edge that ends cycle 15 still delivers that result. The cycle in which `pd` is first seen low is the wake
cycle. The sampler is open during it, so that its bootstrap capacitor is charged again however long power-down
lasted, and cycle 0 follows. Reset waits in the same wake state. A reset asserted while `comp_clk` is high
ends that pulse only when `clk` rises, because the clock gate holds its enable while `clk` is low.

## Design

| Block | File | Design |
|---|---|---|
| Sampler | `analog/sampler.sch` | bootstrapped 4/0.15 NMOS beside a 4/1 LVT PMOS, opening about 15 to 60 ns after `sample` falls; the boost PMOS devices sit in a well switched between vdda and the boosted node |
| DAC | `analog/dac.sch` | 512 units of 2 × 2 µm cap_mim_m3_1, weights 248, 128, 64, 32, 16, 8, 8, 4, 2 and 1 (the second 8 redundant) and a dummy at vref, inverter drivers on vref. Generated by `analog/dac_sch.py` |
| FIA | `analog/fia.sch` | inverter pair (LVT NMOS 3.5/0.5, PMOS 3/0.5) on a floating 150 fF reservoir charged to vdda; outputs cleared to vss in reset and started near 0.9 V by sharing with 80 fF capacitors precharged to vref, whose switches sit in an n-well on vref |
| Latch | `analog/latch.sch` | StrongARM with an LVT NMOS input pair, buffered outputs, NAND SR latch and a `done_n` flag |
| Comparator | `analog/comparator.spice`, `layout/comparator.tcl` | FIA, latch, a poly-resistor delay line that ends the share pulse at its tap and clocks the latch at its far end, and the quench that opens the FIA tail once the latch has decided; drawn in Magic Tcl as one cell of 49.9 × 61.0 µm (3043 µm²) with its clock rows under the FIA rows, the FIA's clocks on metal4 and a common-centroid ABBA input pair with dummies, and signed off on its extraction |
| Converter | `analog/amesar.spice` | two samplers, two DACs, the comparator and the estimated wire loads |
| SAR logic | `rtl/sar_logic.sv`, `flow/` | synchronous logic for sky130_fd_sc_hd, `comp_clk` and the gated logic clock from `dlclkp` cells, placed and routed by the stock flow at its slow and fast corners with a 5 % derate |
| Model | `model/amesar_model.sv`, `scripts/model_params.py` | real-number model of the analog part with the ports of `analog/amesar.spice`, whose parameters come from block simulations at the corner and sample of the run |

The converter benches run the SAR logic inside ngspice through `d_cosim` and Icarus. The design review of the
plan is kept in `doc/design_review.rst`, and the design failures met so far, with their causes and fixes, in
`doc/design_notes.rst`.

## Run times

A whole CI run, `bash .ci/run` on a fresh clone of commit f426e02 with an empty HOME, took 1174 s of wall time
on an 8-core machine, under the 25-minute budget: 1002 s in the rows of `signoff run signoff/amesar.toml`,
99 s in its planted DAC fault, and under half a minute each for `signoff/comparator.toml` and
`signoff/logic.toml`. The run of 69f2528 took 1255 s (1062 s and 108 s). The run of b44cbf0 on the same
machine, with the old drawing of the comparator, took 1213 s, and the landing CI of 2e78aaf, the last
revision with the old drawing, passed in 1291 s. No landing run of these commits is timed yet.

The run of 65c2fa7, which changed only words, took 1827 s on a fresh clone with an empty HOME, over the 25-minute
budget and the specification's aim of 30 minutes. The same decks ran about 1.5 times slower on the machine of that
run: 1573 s in the rows of `signoff run signoff/amesar.toml`, and 431 to 441 s of wall time for each `adc_wake`.
No deck was timed alone on that machine, so its CPU time for `adc_wake` is not known.

The longest decks are `adc_wake` at each corner, 288 to 290 s of wall time each in the 29da5eb run, and the
five `adc_transitions` samples at ss_cold, 244 to 263 s, which now search five transitions. Run again in one
ngspice thread from that run's folder, with eight other runs on the machine, `adc_wake` at ss_cold took 271 s
of CPU time (266.9 s user, 3.7 s system), under the 5 CPU-minute budget for a long deck. The rows with
mismatch run 15 samples of `comparator_offset` and five of `adc_transitions` at ss_cold. `make mc`,
`make population` and `make corners` run outside CI. `make population` took about 49 minutes with 8 jobs on
the redrawn comparator.

The datasheet, `doc/datasheet.md`, was written by `scripts/datasheet.py` from the CI run of 65c2fa7, whose plots
were byte-identical to those of the f426e02 run.
