# Amesar 10-bit 100 kS/s SAR ADC

Amesar is a differential 10-bit successive-approximation ADC hard macro on SKY130 for duty-cycled neural
and biopotential recording chips. It samples a ±1.2 V differential input at 0.9 V common mode on the top
plates of two MIM capacitor arrays, switches them monotonically with one redundant step, and resolves
each decision with a comparator made of a dynamic floating inverter amplifier (FIA) driving a StrongARM
latch. It has no static bias, so it draws only leakage between conversions and in power-down. It runs
from 1.62 to 1.98 V and 0 to 85 C with a 1.6 MHz clock and a 1.2 V reference.

Every figure in this datasheet comes from {{run}}, unless the text names another run. The source column
says what was simulated: "extracted" is the drawn comparator's capacitance-only extraction, "schematic" is
an xschem schematic with estimated wire loads, "converter" is the whole converter on transistors (schematic
sampler and DAC with the extracted comparator, and the SAR logic in Icarus through ngspice's d_cosim), and
"model" is the real-number SystemVerilog model with parameters from block simulations at the same corner.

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

A conversion takes 16 clocks, so a 1.6 MHz clock gives 100 kS/s. The sampler tracks in cycles 0 to 3 and
opens on the rising edge that starts cycle 4. From then on the comparator is clocked while clk is low, half
a clock after the sampler opened or the DAC last switched, and decides eleven times in cycles 4 to 14. Each
rising edge from cycle 5 to 14 registers the decision of the cycle before and switches a capacitor of the
higher side from vref to vss, with weights of 248, 128, 64, 32, 16, 8, 8, 4, 2 and 1 units of the 512 on
each side; the last decision switches nothing. The second 8-unit step is redundant, so a decision from the
MSB to the first 8-unit step may be wrong by up to 16 units (the MSB) or 8 units (about 37 or 18 mV at the
input) and is made good by the steps after it. The code is twice the units switched on the P side plus the
last decision. The top-plate common mode therefore falls by about 0.6 V during a conversion, from 0.9 V
toward 0.3 V for an input at 0.9 V common mode. The converter accepts an input common mode of 0.8 to 1.0 V,
so the comparator works from a common mode of 1.0 V down to 0.2 V, and with inputs beyond full scale each
pin may be anywhere from 0 V to vdda. Inputs beyond full scale convert to 0 or 1023.
On the next cycle 0, data loads and valid is high for one clock.

| Cycle | sample | Comparator | DAC |
|---|---|---|---|
| 0 to 3 | high, top plates track the input | idle | every bottom plate at vref |
| 4 | falls on the rising edge | decides the 248-unit step while clk is low | held |
| 5 to 14 | low | decides the steps of 128 to 1 unit, then the last decision | one step of the higher side switched on each rising edge from cycle 5 to 14 |
| 15 | low | idle | held |
| next 0 | high | idle | returns to vref, data and valid load |

You should drive the input through a source impedance of 1 kΩ or less per side, since the benches do so,
and settle it by the end of cycle 3. The reference must be within 100 Ω of vref at the macro.

While pd is high, the comparator clock stays low, the sampler tracks, every bottom plate is parked at vref
and the logic clock is gated. A power-down seen before the last edge of a conversion discards it. A
power-down first seen on the edge that ends cycle 15 still delivers that result. The cycle in which pd is
first seen low is the wake cycle, in which the sampler's bootstrap capacitor is charged again, and cycle 0
follows it. The first conversion after wake meets the same linearity rows as continuous running. Reset waits
in the wake state.

## Electrical characteristics

Each value is the worst over the runs of that corner (the largest for a maximum, the smallest for a
minimum). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 85 C,
passives low). Rows with samples were run with that many fixed-seed mismatch samples. The offset and gain
error are untrimmed and reported, without a limit. An open row is listed with its reason and best figure
in signoff/pending.

{{characteristics}}

The noise rows are estimates from `.noise` at frozen operating points, because ngspice has no periodic
noise analysis and its devices are silent in a transient.

![Decision time at 1 mV against input common mode](datasheet_decision_time.png)

![Input-referred noise estimate against input common mode](datasheet_noise.png)

## Model

The model (model/amesar_model.sv) has the ports of the analog part, with the inputs and vref as real
numbers, and the unchanged SAR logic runs around it. It reads a parameter file that
scripts/model_params.py writes from block simulations at the corner and mismatch sample of the run: the
sampler's tracking time constant and hold step against pin voltage, each DAC bit's step on each top plate
with the whole top-plate network in place, and the comparator's offset, hysteresis, noise and decision time
against input common mode. The comparator's noise is drawn from a seeded normal distribution.

The agreement bench converts the eight DC inputs of the converter bench on the transistors and on the model
at the same corner. The codes of each are listed below, and the plot shows their difference.

{{agreement}}

![Model minus transistor codes of the eight DC inputs](datasheet_code_error.png)

The SNDR row converts a −0.5 dBFS sine at 509/1024 of 100 kS/s for 1024 samples on the model, with
mismatched DAC weights and the estimated comparator noise of each sample.

![Spectrum of the model at tt](datasheet_spectrum.png)

## Comparator

The comparator carries the FIA comparator of X. Tang et al., "An Energy-Efficient Comparator With Dynamic
Floating Inverter Amplifier" (IEEE Journal of Solid-State Circuits, 2020), published in 180 nm, to SKY130 at
1.8 V. As in the published design, an inverter input pair integrates onto its outputs from a floating
reservoir capacitor C_RES, so the current that leaves the reservoir's top plate returns to its bottom plate
and the output common mode stays where reset left it. The following was changed, each for a failure that
the first cut showed on SKY130.

| Change | Reason |
|---|---|
| The FIA outputs are cleared to vss in reset and start near 0.9 V by sharing with 80 fF capacitors precharged to vref, whose switches sit in an n-well on vref | Outputs reset to a rail leave either the NMOS latch pair or one half of the pair without gate drive at some input CM. Sharing sets a level inside the window where both halves conduct without a static bias |
| The pair sources are cleared to vss in reset | Floating sources crept in subthreshold and gave the comparator a memory of its last decision |
| The tail switches open once the latch has decided | A reservoir left connected for the whole clock-high phase drains to the pair's thresholds and wastes its charge |
| LVT NMOS and standard-threshold PMOS in the pair | HVT devices left the pair far below threshold at ss, 0 C, 1.62 V and the FIA gain fell to 2 to 4 |
| The latch clock is delayed by a poly resistor into a few femtofarads of gates, whose tap also ends the share pulse | The FIA needs a few nanoseconds of integration before the latch fires for a gain of at least 4 at every corner. Inverters loaded with MIM capacitors did this at about 290 fJ per decision of the extracted 1220 fJ |
| A NAND SR latch holds the decision through reset | The SAR logic reads the decision on the next rising clock edge |
| The reservoir is charged to vdda, and over the accepted input CM the plate switches see more than vdda + 0.1 V and their junctions up to 0.34 V of forward bias (open rows) | A reservoir charged to vref kept every voltage within the rails, but the FIA gain at CM 0.3 V fell below 2.5 and the latch failed. 5 V tail switches, plate-tied wells and plate-referred tail drive were tried and missed too |

### Reservoir capacitance

Equations (7) and (8) of Y. Chen, "Innovative Techniques in Comparator Designs" (Section 3), which restate
the FIA analysis of Tang et al., give the integration gain and the input-referred noise of the FIA:

A_V = 2·C_RES·ΔV_S / (n·C_X·U_T) (7)

σ² = 2·n·k·T / (C_RES·ΔV_S) · I_D/G_m (8)

Here ΔV_S is the reservoir's droop over the integration, C_X the load on each FIA output and n the slope
factor. The noise budget gives the FIA 0.3 mV rms. With n = 1.3 and G_m/I_D of 15 /V at 85 C, equation (8)
needs C_RES·ΔV_S of at least 9.5 fC at the latch decision. C_RES is 150 fF (an 8.5 × 8.5 µm
cap_mim_m3_1), which reaches that at 63 mV of droop. C_X is about 25 fF, about 11 fF of pair drains and
latch gates and 14 fF of drawn wiring, with no MIM capacitor.

The table compares both equations with the simulation at each corner. ΔV_S is the droop from 2 ns after the
clock rises, when the share pulse has ended, to the latch clock, from the comparator bench. The simulated
gain and FIA noise are those of the noise estimate (comparator_noise). Equation (7) in weak inversion
(G_m/I_D = 1/(n·U_T)) predicts several times the simulated gain, because the pair starts with more than a
volt of gate drive and spends much of the window in moderate and strong inversion. The column G_m/I_D gives
the value with which equation (7) meets the simulated gain. Equation (8) in weak inversion predicts less
noise than the estimate from `.noise`, and equation (8) at that lower G_m/I_D predicts more, so the two
bracket it.

{{fia}}

## Layout

The comparator core, reservoir included, is drawn in Magic by layout/comparator.tcl as one cell of
49.9 × 61.0 µm (3043 µm²). The clock rows sit under the FIA rows, and the FIA's clocks run on metal4 to
each of its gates. The FIA input pair is a common-centroid array with dummies, each pair device split into
fingers in ABBA order, and the StrongARM's input and cross-coupled pairs and the halves of its clock driver
are mirrored about the same axis. The DAC, the samplers and the logic are not placed in this macro.

![Comparator layout](comparator_layout.png)
