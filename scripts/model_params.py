#!/usr/bin/env python3
"""Model parameters from block simulations"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import comparator_noise  # noqa: E402
import ngspice_batch  # noqa: E402

PINS = (0.3, 0.6, 0.9, 1.2, 1.5)
COMMON_MODES = (0.3, 0.6, 0.9)
BITS = 10
CELLS = ("sampler", "dac", "comparator")

# Sampler timing, a boost charge before each track of four clocks
HOLD = 1.0e-6
TRACK = 2.5e-6
SETTLE = 250e-9
STEP = -10e-3
STEP_AT = 1.5e-6
STEP_BACK = 2.0e-6
STEP_RISE = 1e-9
TAU_WINDOW = 400e-9

# DAC timing, each bit alone and back, p and n in turn
DAC_START = 300e-9
DAC_WIDTH = 200e-9

# Comparator timing of the converter clock, the sampler tracking 150 ns of each reset
PERIOD = 625e-9
FIRST_RISE = 462.5e-9
HIGH = 312e-9
BRACKET = 24e-3
HALVINGS = 8
LEAD = 40e-3
SMALL = 1e-3
LARGE = 30e-3

FIGURE = re.compile(r"^\s*([a-z_][\w]*)\s*=(.*)$", re.I)


class ParameterError(RuntimeError):
    """A simulation failed, or a figure is missing or unusable."""


def label(value):
    return f"{value:.1f}".replace(".", "p")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParameterError(f"{name} is not set")
    return value


# Logs and figures

def check_log(text, name):
    failed = ngspice_batch.failures(text)
    if failed:
        raise ParameterError(f"ngspice on {name}: {failed[0].strip()}")


def read_figures(text, names):
    """The named figures from a log, each printed exactly once as a finite number."""
    wanted = {name.lower(): name for name in names}
    seen = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        try:
            value = float(match[2].strip())
        except ValueError:
            raise ParameterError(f"{name} is garbled: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {match[2].strip()}")
        if name in seen and seen[name] != value:
            raise ParameterError(f"{name} is printed twice, as {seen[name]:g} and {value:g}")
        seen[name] = value
    missing = [name for name in names if name not in seen]
    if missing:
        raise ParameterError(f"ngspice printed no {', '.join(missing)}")
    return seen


def run_ngspice(deck, folder, name):
    return ngspice_batch.run(deck, folder, name, "model_params")


# Decks

def prelude(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", "",
            "* Supplies, and the reference through its source resistance",
            "Vdda vdda 0 {vdd}", "Vref vref_src 0 {vref}", "Rref vref_src vref 100"]


def pwl(points):
    """A pwl source text from (time, value) pairs, with parameter expressions kept in braces."""
    words = []
    for time, value in points:
        words.append(f"{time * 1e9:.4f}n {value if isinstance(value, str) else f'{value:.6g}'}")
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def sampler_schedule():
    """Open times of the five holds, and the pin and sample waveforms."""
    opened = [0.2e-6 + HOLD + TRACK + index * (HOLD + TRACK) for index in range(len(PINS))]
    sample = [(0, "{vdd}"), (0.2e-6, "{vdd}"), (0.2e-6 + 1e-9, 0)]
    pin = [(0, PINS[0])]
    for index, open_at in enumerate(opened):
        track_from = open_at - TRACK
        sample += [(track_from, 0), (track_from + 1e-9, "{vdd}"), (open_at, "{vdd}"), (open_at + 1e-9, 0)]
        level = PINS[index]
        step_at = track_from + STEP_AT
        step_back = track_from + STEP_BACK
        pin += [(step_at, level), (step_at + STEP_RISE, level + STEP), (step_back, level + STEP),
                (step_back + STEP_RISE, level)]
        if index + 1 < len(PINS):
            change = open_at + SETTLE + 20e-9
            pin += [(change, level), (change + 5e-9, PINS[index + 1])]
    return opened, sample, pin


def sampler_deck(header, netlist):
    opened, sample, pin = sampler_schedule()
    pin_n = [(time, value if isinstance(value, str) else 1.8 - value) for time, value in pin]
    stop = opened[-1] + SETTLE + 10e-9
    lines = prelude("Model parameters, sampler hold step and tracking time constant", header, netlist)
    lines += ["", "* Sample clock: hold to charge the boost, then track for four clocks, five times",
              "Vsample sample_src 0 " + "\n".join(pwl(sample)), "Rsample sample_src sample 50",
              "", "* Pins through 1 kOhm, the n side mirrored about 0.9 V",
              "Vpin_p pin_p 0 " + "\n".join(pwl(pin)), "Rpin_p pin_p in_p 1k",
              "Vpin_n pin_n 0 " + "\n".join(pwl(pin_n)), "Rpin_n pin_n in_n 1k",
              "", "* Both sides as in the converter, every bottom plate at vref and the comparator in reset",
              "xsample_p in_p top_p sample vdda 0 sampler", "xsample_n in_n top_n sample vdda 0 sampler",
              f"xdac_p top_p {' 0' * BITS} vref 0 dac", f"xdac_n top_n {' 0' * BITS} vref 0 dac",
              "cw_top_p top_p 0 50f", "cw_top_n top_n 0 50f",
              "xcomparator top_p top_n 0 vref comp_p comp_n vdda 0 comparator",
              "cw_comp_p comp_p 0 6f", "cw_comp_n comp_n 0 6f",
              "", ".options reltol=1e-5 vntol=1e-7 abstol=1e-13", ".save v(top_p) v(pin_p)",
              "", ".control", "set num_threads=1", f"tran 1n {stop * 1e9:.1f}n 0 20n"]
    for index, open_at in enumerate(opened):
        track_from = open_at - TRACK
        step_at = track_from + STEP_AT
        end = step_at + TAU_WINDOW
        tag = label(PINS[index])
        # Subtract here, since echo keeps only six digits of the top-plate voltage
        lines += [f"meas tran held_{tag} find v(top_p) at={(open_at + SETTLE) * 1e9:.3f}n",
                  f"meas tran before_{tag} find v(top_p) at={(step_at - 1e-9) * 1e9:.3f}n",
                  f"meas tran after_{tag} find v(top_p) at={end * 1e9:.3f}n",
                  f"let lag_{tag} = after_{tag} - v(top_p)",
                  f"meas tran area_{tag} integ lag_{tag} from={step_at * 1e9:.3f}n to={end * 1e9:.3f}n",
                  f"let hold_step_{tag} = held_{tag} - {PINS[index]:g}", f"let moved_{tag} = after_{tag} - before_{tag}",
                  f"echo \"sampler_hold_step_{tag} = $&hold_step_{tag}\"",
                  f"echo \"sampler_step_moved_{tag} = $&moved_{tag}\"",
                  f"echo \"sampler_step_area_{tag} = $&area_{tag}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_schedule():
    """Switch times of every bit alone in the network, then of the MSBs with the network cut off."""
    order = [(side, bit) for bit in reversed(range(BITS)) for side in "pn"]
    pulses = {(side, bit): [] for side in "pn" for bit in range(BITS)}
    network = []
    for index, key in enumerate(order):
        start = DAC_START + 2 * index * DAC_WIDTH
        pulses[key].append(start)
        network.append((key, start))
    isolate = DAC_START + 2 * len(order) * DAC_WIDTH
    alone = []
    for index, side in enumerate("pn"):
        start = isolate + 100e-9 + 2 * index * DAC_WIDTH
        pulses[side, BITS - 1].append(start)
        alone.append((side, start))
    return network, alone, pulses, isolate


def dac_deck(header, netlist):
    network, alone, pulses, isolate = dac_schedule()
    stop = alone[-1][1] + 2 * DAC_WIDTH
    lines = prelude("Model parameters, DAC weights with the whole top-plate network", header, netlist)
    lines += ["", "* Samplers track 0.9 V from the operating point and open at 20 ns",
              "Vsample sample_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)", "Rsample sample_src sample 50",
              "Vpin pin 0 0.9", "Rpin_p pin in_p 1k", "Rpin_n pin in_n 1k",
              "", "* Bits, each from vref to vss alone and back"]
    for side in "pn":
        for bit in reversed(range(BITS)):
            points = [(0, 0)]
            for start in pulses[side, bit]:
                points += [(start, 0), (start + 1e-9, "{vddd}"), (start + DAC_WIDTH, "{vddd}"),
                           (start + DAC_WIDTH + 1e-9, 0)]
            lines += [f"Vbit_{side}{bit} bit_src_{side}{bit} 0 " + "\n".join(pwl(points)),
                      f"Rbit_{side}{bit} bit_src_{side}{bit} bit_{side}{bit} 50"]
    bits = {side: " ".join(f"bit_{side}{bit}" for bit in reversed(range(BITS))) for side in "pn"}
    lines += ["", "* DACs, and the rest of each top-plate network behind a switch that opens to leave a DAC alone",
              f"xdac_p top_p {bits['p']} vref 0 dac", f"xdac_n top_n {bits['n']} vref 0 dac",
              f"Vlink link 0 pwl(0 {{vdd}} {isolate * 1e9:.1f}n {{vdd}} {isolate * 1e9 + 1:.1f}n 0)",
              "Slink_p top_p rest_p link 0 link", "Slink_n top_n rest_n link 0 link",
              ".model link sw vt={vdd / 2} vh=0.1 ron=1 roff=1e12",
              "xsample_p in_p rest_p sample vdda 0 sampler", "xsample_n in_n rest_n sample vdda 0 sampler",
              "cw_top_p rest_p 0 50f", "cw_top_n rest_n 0 50f",
              "xcomparator rest_p rest_n 0 vref comp_p comp_n vdda 0 comparator",
              "cw_comp_p comp_p 0 6f", "cw_comp_n comp_n 0 6f",
              "", ".options reltol=1e-5 vntol=1e-7 abstol=1e-13", ".save v(top_p) v(top_n) v(vref_src)",
              "", ".control", "set num_threads=1", f"tran 1n {stop * 1e9:.1f}n 0 20n",
              "meas tran vref_value find v(vref_src) at=1n", "echo \"dac_vref = $&vref_value\""]
    for prefix, entries in (("dac_step", network), ("dac_alone_step", [((side, BITS - 1), start) for side, start in alone])):
        for (side, bit), start in entries:
            name = f"{prefix}_{side}_{bit}"
            lines += [f"meas tran {name}_before find v(top_{side}) at={(start - 5e-9) * 1e9:.3f}n",
                      f"meas tran {name}_after find v(top_{side}) at={(start + DAC_WIDTH - 5e-9) * 1e9:.3f}n",
                      f"let {name} = {name}_before - {name}_after", f"echo \"{name} = $&{name}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slot_rise(slot):
    return FIRST_RISE + slot * PERIOD


def comparator_slots():
    """CM of every decision slot: a first slot that sets the latch, then four at each CM."""
    return [COMMON_MODES[0]] + [cm for cm in COMMON_MODES for _ in range(4)]


def search_inputs(trials):
    """Slot inputs of one bisection step: a lead decision of each sign, each followed by a trial."""
    inputs = [f"{LEAD:g}"]
    for index in range(len(COMMON_MODES)):
        inputs += [f"{LEAD:g}", trials[2 * index], f"{-LEAD:g}", trials[2 * index + 1]]
    return inputs


def timing_inputs(offsets):
    """Slot inputs of the decision-time run, each of the opposite sign to the one before."""
    inputs = [f"{LEAD:g}"]
    for offset in offsets:
        inputs += [f"{offset} - {LARGE:g}", f"{offset} + {SMALL:g}", f"{offset} - {SMALL:g}", f"{offset} + {LARGE:g}"]
    return inputs


def comparator_deck(header, netlist):
    slots = comparator_slots()
    count = len(slots)
    stop = slot_rise(count - 1) + HIGH + 2e-9
    clock = [(0, 0)]
    inp, inn = [(0, f"{{{slots[0]}+s0/2}}")], [(0, f"{{{slots[0]}-s0/2}}")]
    for slot in range(count):
        rise = slot_rise(slot)
        fall = rise + 1e-9 + HIGH
        clock += [(rise, 0), (rise + 1e-9, "{vdd}"), (fall, "{vdd}"), (fall + 1e-9, 0)]
        if slot + 1 < count:
            cm, following = slots[slot], slots[slot + 1]
            inp += [(fall + 1e-9, f"{{{cm}+s{slot}/2}}"), (fall + 6e-9, f"{{{following}+s{slot + 1}/2}}")]
            inn += [(fall + 1e-9, f"{{{cm}-s{slot}/2}}"), (fall + 6e-9, f"{{{following}-s{slot + 1}/2}}")]
    lines = prelude("Model parameters, comparator trip points and decision times", header, netlist)
    lines += ["Vcref cref_src 0 {vref}", "Rcref cref_src cref 100",
              "", "* Inputs through 1 kOhm per side, clocks through 50 Ohm",
              ".param " + " ".join(f"s{slot}=0" for slot in range(count)),
              "Vinp inp_src 0 " + "\n".join(pwl(inp)), "Vinn inn_src 0 " + "\n".join(pwl(inn)),
              "Vclk clk_src 0 " + "\n".join(pwl(clock)),
              "Rinp inp_src top_p 1k", "Rinn inn_src top_n 1k", "Rclk clk_src clk 50",
              "", "* Top plates as one MIM capacitor of the array's 4.7 pF each and the wire. With the samplers and",
              "* the 512 unit capacitors of each array, the deck took twice as long for the same trip points and",
              "* decision times within 0.02 ns at tt.",
              "xtop_p top_p 0 sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1 m=1",
              "xtop_n top_n 0 sky130_fd_pr__cap_mim_m3_1 W=48 L=48 MF=1 m=1",
              "cw_top_p top_p 0 50f", "cw_top_n top_n 0 50f",
              "", "* Comparator into the logic's input load",
              "xdut top_p top_n clk cref outp outn vdda 0 comparator", "cw_outp outp 0 6f", "cw_outn outn 0 6f",
              "", "* Tighten the tolerances for sub-mV trip points. reltol=1e-4 gave the same trip points and decision",
              "* times within 0.02 ns as the comparator rig's 1e-5 at tt, in half the time.",
              ".options reltol=1e-4 vntol=1e-7 abstol=1e-13", ".save v(outp) v(outn) v(clk) v(vdda)",
              "", ".control", "set num_threads=1"]
    tran = f"tran 1n {stop * 1e9:.1f}n 0 20n"
    reads = " ".join(f"{(slot_rise(slot) + HIGH - 5e-9) * 1e9:.3f}n" for slot in range(count))
    trips = len(COMMON_MODES) * 2
    lines += ["", "* Bisect every trip point inside the bracket",
              "setplot const", f"let bracket = {BRACKET:g}", f"let low = -bracket * unitvec({trips})",
              f"let high = bracket * unitvec({trips})", "let lead_wrong = 0", "let unresolved = 0", "let step = 1",
              f"while step le {HALVINGS}", "  setplot const", "  let trial = (low + high) / 2"]
    for slot, value in enumerate(search_inputs([f"trial[{index}]" for index in range(trips)])):
        lines += [f"  let value = {value}", f"  alterparam s{slot} = $&value"]
    lines += ["  reset", f"  echo \"model_params: comparator bisection step $&step of {HALVINGS}\"", f"  {tran}",
              "  let half = v(vdda)[0] / 2", "  let out_diff = v(outp) - v(outn)",
              f"  let decided = vector({trips})", "  let slot = 0"]
    lines += [f"  foreach at {reads}", "    meas tran out_at find out_diff at=$at",
              "    let unresolved = unresolved + (abs(out_at) lt half)",
              "    let pick = slot - 1", "    if slot gt 0", "      if pick % 2 eq 0",
              "        let expected = (pick % 4) eq 0", "        let lead_wrong = lead_wrong + ((out_at gt 0) ne expected)",
              "      else", "        let decided[floor(pick / 2)] = out_at gt 0", "      end", "    end",
              "    let slot = slot + 1", "  end", "  set run = $curplot", "  setplot const",
              "  let high = {$run}.decided * trial + (1 - {$run}.decided) * high",
              "  let low = {$run}.decided * low + (1 - {$run}.decided) * trial", "  destroy $run",
              "  let step = step + 1", "end"]
    names = [f"cm_{label(cm)}_after_{kind}" for cm in COMMON_MODES for kind in ("high", "low")]
    for index, name in enumerate(names):
        lines += [f"let edge = low[{index}]", f"echo \"trip_low_{name} = $&edge\"",
                  f"let edge = high[{index}]", f"echo \"trip_high_{name} = $&edge\""]
    lines += ["echo \"lead_wrong_decisions = $&lead_wrong\"", "echo \"unresolved_decisions = $&unresolved\""]

    # Decision times at 1 and 30 mV of either sign beyond the offset found at each CM
    offsets = [f"((low[{2 * index}] + high[{2 * index}] + low[{2 * index + 1}] + high[{2 * index + 1}]) / 4)"
               for index in range(len(COMMON_MODES))]
    lines += ["", "* Time the decisions beyond the offset found at each CM"]
    for slot, value in enumerate(timing_inputs(offsets)):
        lines += [f"let value = {value}", f"alterparam s{slot} = $&value"]
    lines += ["reset", "echo \"model_params: comparator decision times\"", tran,
              "let half = v(vdda)[0] / 2", "let out_diff = v(outp) - v(outn)"]
    cases = []
    for slot in range(1, count):
        cm = slots[slot]
        sign, size = [(-1, "30mv"), (1, "1mv"), (-1, "1mv"), (1, "30mv")][(slot - 1) % 4]
        name = f"decision_cm_{label(cm)}_{'pos' if sign > 0 else 'neg'}_{size}"
        cases.append(name)
        rise = slot_rise(slot)
        edge = "rise" if sign > 0 else "fall"
        lines += [f"meas tran clock_{slot} when v(clk)=$&half rise=1 from={(rise - 20e-9) * 1e9:.3f}n "
                  f"to={(rise + 20e-9) * 1e9:.3f}n",
                  f"meas tran output_{slot} when v(outp)=$&half {edge}=1 from=$&clock_{slot} "
                  f"to={(rise + HIGH) * 1e9:.3f}n",
                  f"meas tran sign_{slot} find out_diff at={(rise + HIGH - 5e-9) * 1e9:.3f}n",
                  f"let delay = output_{slot} - clock_{slot}", f"echo \"{name} = $&delay\"",
                  f"let level = sign_{slot} * {sign}", f"echo \"{name}_level = $&level\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, cases


# Figures

def sampler_names():
    return [f"sampler_{kind}_{label(pin)}" for pin in PINS for kind in ("hold_step", "step_moved", "step_area")]


def sampler_parameters(values):
    parameters = {}
    for index, pin in enumerate(PINS):
        tag = label(pin)
        moved = values[f"sampler_step_moved_{tag}"]
        if abs(moved / STEP - 1) > 0.1:
            raise ParameterError(f"the top plate moved {moved * 1e3:.3g} mV for a {STEP * 1e3:g} mV pin step at {pin} V")
        # The area counts the step's own ramp as half its length
        tau = values[f"sampler_step_area_{tag}"] / moved - STEP_RISE / 2
        if tau <= 0:
            raise ParameterError(f"the tracking time constant at {pin} V came out as {tau:g} s")
        parameters[f"sampler_pin_{index}"] = pin
        parameters[f"sampler_hold_step_{index}"] = values[f"sampler_hold_step_{tag}"]
        parameters[f"sampler_tau_{index}"] = tau
    return parameters


def dac_names():
    network = [f"dac_step_{side}_{bit}" for side in "pn" for bit in range(BITS)]
    return ["dac_vref", *network, *(f"dac_alone_step_{side}_{BITS - 1}" for side in "pn")]


def dac_parameters(values):
    """Each bit's share of its own array, and the top plate's other load over the array.

    The model steps a top plate by vref x share / (1 + ratio), which gives back the step measured with
    the whole top-plate network in place.
    """
    vref = values["dac_vref"]
    if vref <= 0:
        raise ParameterError(f"the reference read {vref:g} V")
    parameters = {}
    for side in "pn":
        ratio = values[f"dac_alone_step_{side}_{BITS - 1}"] / values[f"dac_step_{side}_{BITS - 1}"] - 1
        if ratio <= 0:
            raise ParameterError(f"the {side} top plate stepped no further without its load (ratio {ratio:g})")
        parameters[f"top_load_ratio_{side}"] = ratio
        for bit in range(BITS):
            weight = values[f"dac_step_{side}_{bit}"] / vref
            if not 0 < weight < 1:
                raise ParameterError(f"bit {bit} of the {side} side stepped its top plate by {weight:g} of vref")
            parameters[f"dac_fraction_{side}_{bit}"] = weight * (1 + ratio)
    return parameters


def comparator_names(trips, cases):
    edges = [f"trip_{edge}_{name}" for name in trips for edge in ("low", "high")]
    return [*edges, "lead_wrong_decisions", "unresolved_decisions", *cases, *(f"{case}_level" for case in cases)]


def comparator_parameters(values, trips, cases):
    if values["lead_wrong_decisions"] != 0:
        raise ParameterError(f"{values['lead_wrong_decisions']:g} lead decisions came out with the wrong sign")
    if values["unresolved_decisions"] != 0:
        raise ParameterError(f"{values['unresolved_decisions']:g} decisions had not resolved when they were read")
    points = {}
    for name in trips:
        low, high = values[f"trip_low_{name}"], values[f"trip_high_{name}"]
        if not 0 < high - low < 2 * BRACKET:
            raise ParameterError(f"the bracket of {name} is {low:g} to {high:g} V")
        if low <= -BRACKET or high >= BRACKET:
            raise ParameterError(f"the trip point {name} lies at the edge of the +-{BRACKET * 1e3:g} mV bracket")
        points[name] = (low + high) / 2
    for case in cases:
        if values[f"{case}_level"] <= 0:
            raise ParameterError(f"{case} decided the wrong way")
        if values[case] <= 0:
            raise ParameterError(f"{case} read a decision time of {values[case]:g} s")
    parameters = {}
    for index, cm in enumerate(COMMON_MODES):
        tag = label(cm)
        after_high, after_low = points[f"cm_{tag}_after_high"], points[f"cm_{tag}_after_low"]
        slow = max(values[f"decision_cm_{tag}_pos_1mv"], values[f"decision_cm_{tag}_neg_1mv"])
        fast = max(values[f"decision_cm_{tag}_pos_30mv"], values[f"decision_cm_{tag}_neg_30mv"])
        parameters[f"comparator_cm_{index}"] = cm
        parameters[f"comparator_offset_{index}"] = (after_high + after_low) / 2
        parameters[f"comparator_hysteresis_{index}"] = after_high - after_low
        parameters[f"comparator_decision_{index}"] = slow
        parameters[f"comparator_slope_{index}"] = (slow - fast) / math.log(LARGE / SMALL)
    return parameters


def noise_parameters(figures):
    parameters = {}
    for index, cm in enumerate(COMMON_MODES):
        name = f"noise_uv_cm_{label(cm)}"
        if name not in figures or not math.isfinite(figures[name]) or figures[name] <= 0:
            raise ParameterError(f"the noise estimate gave no usable {name}")
        parameters[f"comparator_noise_{index}"] = figures[name] * 1e-6
    return parameters


def parameter_names():
    names = []
    for index in range(len(PINS)):
        names += [f"sampler_pin_{index}", f"sampler_hold_step_{index}", f"sampler_tau_{index}"]
    names += [f"dac_fraction_{side}_{bit}" for side in "pn" for bit in range(BITS)]
    names += ["top_load_ratio_p", "top_load_ratio_n"]
    for kind in ("cm", "offset", "hysteresis", "noise", "decision", "slope"):
        names += [f"comparator_{kind}_{index}" for index in range(len(COMMON_MODES))]
    return names


# Parameter file

def write_parameters(path, parameters, corner, seed):
    names = parameter_names()
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(parameters[name])]
    if bad:
        raise ParameterError(f"{', '.join(bad)} is not a finite number")
    lines = [f"# Generated by scripts/model_params.py at corner {corner}, seed {seed}",
             "# Block simulations of the sampler, the DAC with its top-plate network and the comparator, SI units"]
    lines += [f"{name} {parameters[name]:.6e}" for name in names]
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def read_parameters(path):
    """The parameters of a written file, in its order."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ParameterError(f"line {number} of {path} is not 'name value': {line!r}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"line {number} of {path} has no number: {line!r}") from None
    return parameters


# Runs

def check_netlist(netlist):
    found = comparator_noise.read_subcircuits(netlist.read_text())
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise ParameterError(f"{netlist} defines no {', '.join(missing)}; the bench must list the cells "
                             f"{', '.join(CELLS)}")


def simulate(header, netlist, folder):
    print("model_params: sampler hold step and tracking", flush=True)
    log = run_ngspice(sampler_deck(header, netlist), folder, "sampler")
    parameters = sampler_parameters(read_figures(log, sampler_names()))

    print("model_params: DAC weights and top-plate load", flush=True)
    log = run_ngspice(dac_deck(header, netlist), folder, "dac")
    parameters |= dac_parameters(read_figures(log, dac_names()))

    print("model_params: comparator trip points and decision times", flush=True)
    deck, trips, cases = comparator_deck(header, netlist)
    log = run_ngspice(deck, folder, "comparator")
    parameters |= comparator_parameters(read_figures(log, comparator_names(trips, cases)), trips, cases)

    # Take the noise from the estimate's own decks, run here on the same header and netlist
    print("model_params: comparator noise estimate", flush=True)
    pairs = comparator_noise.find_pairs(comparator_noise.flatten(comparator_noise.read_subcircuits(netlist.read_text())))
    deck, watched = comparator_noise.transient_deck(header, netlist, pairs, COMMON_MODES)
    values = comparator_noise.read_values(run_ngspice(deck, folder, "noise_transient"))
    points = comparator_noise.operating_points(values, watched, COMMON_MODES)
    noise = comparator_noise.read_values(run_ngspice(comparator_noise.noise_deck(header, pairs, points, COMMON_MODES),
                                                     folder, "noise_frozen"))
    parameters |= noise_parameters(comparator_noise.estimate(values, noise, COMMON_MODES))
    return parameters


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_file", nargs="?", help="parameter file (default: $SIGNOFF_DIR/model_parameters.txt)")
    options = parser.parse_args(arguments)
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        # signoff sets no seed for a run without mismatch
        corner, seed = environment("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_SEED") or "none (no mismatch)"
        out_file = Path(options.out_file or folder / "model_parameters.txt").resolve()

        # Remove an old file first, so that a failed run leaves none behind for the model to read
        out_file.unlink(missing_ok=True)
        check_netlist(netlist)
        parameters = simulate(header, netlist, folder)
        write_parameters(out_file, parameters, corner, seed)
    except (OSError, ParameterError, comparator_noise.NetlistError, comparator_noise.SimulationError) as error:
        print(f"error: model_params: {error}", file=sys.stderr)
        return 1
    print(f"model_params: {len(parameters)} parameters at corner {corner}, seed {seed} in {out_file}")
    for name in parameter_names():
        print(f"{name} = {parameters[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
