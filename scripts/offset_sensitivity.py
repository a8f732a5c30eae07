#!/usr/bin/env python3
"""Comparator offset sensitivity to threshold"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_noise import (NetlistError, environment, label, leaf_cards, number, read_subcircuits,  # noqa: E402
                              read_values, transistor_kind)
from ngspice_batch import SimulationError  # noqa: E402
import ngspice_batch  # noqa: E402

COMMON_MODES = (0.3, 0.6, 0.9)
SHIFT_MV = 5.0
STEPS = 11
BASELINE_BRACKET_MV = 20.0
BASELINE_STEPS = 12
# Brackets for the shifted trip points, as the largest trip shift per mV of threshold shift they hold
BOUNDS = (0.1, 1.6)
JOBS = 2
DEVICES_PER_DECK = 6
PORTS = ("inp", "inn", "clk", "vref", "outp", "outn", "vdda", "vss")

# Decision timing in ns, with the inputs held before the clock edge and the decision read well after the slowest one
SWITCH_OPEN_NS = 5.0
CLOCK_EDGE_NS = 10.0
READ_NS = 110.0

# Threshold mismatch coefficients (sw_mm_vth0, V um) of the kit's combined models. Only nfet_01v8 draws its
# mismatch inside swx_vth, so the subcircuit's width and length factors scale it too.
MISMATCH = {
    "sky130_fd_pr__nfet_01v8": (3.356e-3, True),
    "sky130_fd_pr__nfet_01v8_lvt": (5.456e-3, False),
    "sky130_fd_pr__pfet_01v8": (5.856e-3, False),
    "sky130_fd_pr__pfet_01v8_hvt": (5.500e-3, False),
    "sky130_fd_pr__pfet_01v8_lvt": (1.089e-2, False),
    "sky130_fd_pr__nfet_g5v0d10v5": (8.200e-3, False),
    "sky130_fd_pr__pfet_g5v0d10v5": (1.200e-2, False),
}


def nfet_01v8_scale(width, length):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def card_sigma(model, width, length, mult, mismatch_factor=1.0):
    """Standard deviation in V of the kit's delvto draw for one device card."""
    if model not in MISMATCH:
        raise NetlistError(f"no threshold mismatch coefficient is known for {model}")
    coefficient, scaled = MISMATCH[model]
    sigma = coefficient * mismatch_factor / math.sqrt(length * width * mult)
    return sigma * nfet_01v8_scale(width, length) if scaled else sigma


def clean(net):
    return re.sub(r"[^a-z0-9]+", "_", net.lower()).strip("_")


def transistor_cards(subcircuits, top="comparator"):
    """Every transistor card below top with its nets, size and the ngspice path of its model instance."""
    cards = []
    for prefix, words, params, net in leaf_cards(subcircuits, top):
        letter = words[0][0].lower()
        if letter not in "mx" or len(words) != 6:
            continue
        model = words[5].lower()
        if transistor_kind(model) is None:
            continue
        try:
            width, length = number(params["w"]), number(params["l"])
        except KeyError:
            raise NetlistError(f"{prefix}{words[0]} gives no w or l") from None
        mult, copies = number(params.get("mult", "1")), number(params.get("m", "1"))
        if width < 1e-3:
            width, length = width * 1e6, length * 1e6
        name = prefix + words[0].lower()
        # The kit wraps each device in a subcircuit whose model instance is M followed by the model name
        path = name if letter == "m" else f"{name}.m{model}"
        drain, gate, source, bulk = (net(node) for node in words[1:5])
        cards.append({"name": name, "path": path, "model": model, "drain": drain, "gate": gate,
                      "source": source, "bulk": bulk, "width": width, "length": length, "mult": mult,
                      "copies": copies})
    return cards


def group_devices(cards, mismatch_factor=1.0):
    """Fingers joined into devices by model, length and nets; devices without a channel are left out."""
    devices, left_out = {}, []
    for card in cards:
        if card["drain"] == card["source"]:
            left_out.append(card["name"])
            continue
        key = (card["model"], round(card["length"], 4), card["gate"],
               tuple(sorted((card["drain"], card["source"]))), card["bulk"])
        devices.setdefault(key, []).append(card)
    named = {}
    for key, fingers in sorted(devices.items(), key=lambda item: item[1][0]["name"]):
        model, length, gate, (first, second), bulk = key
        short = model.replace("sky130_fd_pr__", "")
        base = clean(f"{short}_{gate}_{first}_{second}")
        name, index = base, 2
        while name in named:
            name, index = f"{base}_{index}", index + 1
        weights = [finger["width"] * finger["mult"] * finger["copies"] for finger in fingers]
        total = sum(weights)
        sigma = math.sqrt(sum((weight / total * card_sigma(model, finger["width"], finger["length"], finger["mult"],
                                                           mismatch_factor)) ** 2
                              for weight, finger in zip(weights, fingers)))
        named[name] = {"model": model, "gate": gate, "nets": (first, second), "bulk": bulk, "length": length,
                       "width": total, "fingers": fingers, "sigma_mv": sigma * 1e3}
    return named, left_out


def mismatch_factor_of(header_text):
    match = re.search(r"(?im)^\s*\.param\s+mismatch_factor\s*=\s*([^\s]+)", header_text)
    if not match:
        raise SimulationError("the corner header sets no mismatch_factor")
    return number(match[1])


def instance_line(tag, ports):
    nets = {"inp": f"inp_{tag}", "inn": f"inn_{tag}", "clk": "clk", "vref": f"vref_{tag}", "outp": f"outp_{tag}",
            "outn": f"outn_{tag}", "vdda": "vdda", "vss": "0"}
    return f"xdut_{tag} {' '.join(nets[port] for port in ports)} comparator"


def testbench(header, netlist, ports, common_modes):
    lines = ["Comparator trip point with one threshold shifted", f".include {header}", f".include {netlist}",
             "Vdda vdda 0 {vdd}", "Vref vref_src 0 {vref}",
             f"Vopen open 0 pwl(0 1 {SWITCH_OPEN_NS}n 1 {SWITCH_OPEN_NS + 1}n 0)",
             ".model input_switch sw vt=0.5 vh=0 ron=1k roff=1e12",
             f"Vclk clk_src 0 pwl(0 0 {CLOCK_EDGE_NS}n 0 {CLOCK_EDGE_NS + 1}n {{vdd}})", "Rclk clk_src clk 50"]
    saves = ["v(vdda)"]
    for cm in common_modes:
        tag = label(cm)
        # Hold the inputs on the top-plate capacitance once the switch opens, as the sampler does
        lines += [f"Vinp_{tag} inp_src_{tag} 0 {cm:.6g}", f"Vinn_{tag} inn_src_{tag} 0 {cm:.6g}",
                  f"Sinp_{tag} inp_src_{tag} inp_{tag} open 0 input_switch",
                  f"Sinn_{tag} inn_src_{tag} inn_{tag} open 0 input_switch",
                  f"Ctop_p_{tag} inp_{tag} 0 4.75p", f"Ctop_n_{tag} inn_{tag} 0 4.75p",
                  f"Rref_{tag} vref_src vref_{tag} 100", instance_line(tag, ports),
                  f"Cout_p_{tag} outp_{tag} 0 6f", f"Cout_n_{tag} outn_{tag} 0 6f",
                  # Start the output latch low, as after a low decision
                  f".ic v(outp_{tag})=0 v(outn_{tag})={{vdd}}"]
        saves += [f"v(outp_{tag})", f"v(outn_{tag})"]
    lines += [".options reltol=1e-5 vntol=1e-7 abstol=1e-13", ".save " + " ".join(saves)]
    return lines


def bisection(index, common_modes, centres_mv, half_mv, steps):
    """Control lines that halve each CM's bracket steps times and echo its ends in uV."""
    lines = ["setplot const"]
    for position, centre in enumerate(centres_mv):
        lines += [f"let low_{position} = {(centre - half_mv) * 1e-3:.9g}",
                  f"let high_{position} = {(centre + half_mv) * 1e-3:.9g}"]
    lines += ["let unresolved = 0", "let step = 1", f"while step le {steps}", "setplot const"]
    for position, cm in enumerate(common_modes):
        tag = label(cm)
        lines += [f"let trial_{position} = (low_{position} + high_{position}) / 2",
                  f"let level = {cm:.6g} + trial_{position} / 2", f"alter vinp_{tag} dc = $&level",
                  f"let level = {cm:.6g} - trial_{position} / 2", f"alter vinn_{tag} dc = $&level"]
    lines += [f"tran 0.1n {READ_NS + 2:g}n 0 1n", "let half = v(vdda)[0] / 2"]
    for position, cm in enumerate(common_modes):
        tag = label(cm)
        lines += [f"let out_diff_{position} = v(outp_{tag}) - v(outn_{tag})", f"let decision_{position} = 99",
                  f"meas tran decision_{position} find out_diff_{position} at={READ_NS:g}n",
                  f"if abs(decision_{position}) gt 90",
                  f"echo \"error: offset_sensitivity: no decision read at {tag}\"", "quit 1", "end"]
    lines += ["set run = $curplot", "setplot const"]
    for position in range(len(common_modes)):
        lines += [f"let high_side = {{$run}}.decision_{position} gt 0",
                  f"let unresolved = unresolved + (abs({{$run}}.decision_{position}) lt {{$run}}.half)",
                  f"let high_{position} = high_side * trial_{position} + (1 - high_side) * high_{position}",
                  f"let low_{position} = high_side * low_{position} + (1 - high_side) * trial_{position}"]
    lines += ["destroy $run", "let step = step + 1", "end"]
    for position in range(len(common_modes)):
        lines += [f"let value = low_{position} * 1e6", f"echo \"low_uv_{index}_{position} = $&value\"",
                  f"let value = high_{position} * 1e6", f"echo \"high_uv_{index}_{position} = $&value\""]
    lines += [f"echo \"unresolved_{index} = $&unresolved\""]
    return lines


def shift_lines(device, common_modes, shift_mv):
    """Control lines that add shift_mv to delvto of every finger in every CM's comparator; a negative shift
    takes it back."""
    lines = ["setplot const"]
    for finger in device["fingers"]:
        for cm in common_modes:
            path = f"@m.xdut_{label(cm)}.{finger['path']}[delvto]"
            lines += [f"let base = {path}", f"let value = base + {shift_mv * 1e-3:.9g}",
                      f"alter {path} = $&value"]
    return lines


def restore_lines(device, common_modes, shift_mv):
    return shift_lines(device, common_modes, -shift_mv)


def deck(header, netlist, ports, common_modes, cases, shift_mv, steps):
    """One deck for a list of (index, device or None, centres_mv, half_mv); None runs without a shift."""
    lines = testbench(header, netlist, ports, common_modes) + [".control", "set num_threads=1"]
    for index, device, centres, half in cases:
        lines.append(f"echo \"offset_sensitivity: case {index}\"")
        if device is not None:
            lines += shift_lines(device, common_modes, shift_mv)
        lines += bisection(index, common_modes, centres, half, steps)
        if device is not None:
            lines += restore_lines(device, common_modes, shift_mv)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_points(values, index, count, centres_mv, half_mv, steps):
    """Trip points in mV of one case, and whether each one ran into its bracket's edge."""
    trips, at_edge = [], []
    resolution = 2 * half_mv / 2 ** steps
    for position in range(count):
        try:
            low, high = values[f"low_uv_{index}_{position}"] / 1e3, values[f"high_uv_{index}_{position}"] / 1e3
        except KeyError as missing:
            raise SimulationError(f"ngspice printed no bracket {missing.args[0]}") from None
        if not (math.isfinite(low) and math.isfinite(high)) or high < low or high - low > 1.01 * resolution:
            raise SimulationError(f"case {index} ended with the bracket {low:g} to {high:g} mV")
        trips.append((low + high) / 2)
        edge_low, edge_high = centres_mv[position] - half_mv, centres_mv[position] + half_mv
        at_edge.append(low <= edge_low + 0.5 * resolution or high >= edge_high - 0.5 * resolution)
    if f"unresolved_{index}" not in values:
        raise SimulationError(f"ngspice printed no count of unresolved decisions for case {index}")
    return trips, at_edge, int(values[f"unresolved_{index}"])


def sensitivities(baseline_mv, shifted_mv, shift_mv):
    return [(shifted - base) / shift_mv for base, shifted in zip(baseline_mv, shifted_mv)]


def change_mv(slopes, sigma_mv):
    """Offset change between the lowest and highest CM from a one-sigma shift of one device."""
    return (slopes[0] - slopes[-1]) * sigma_mv


def run_cases(runner, header, netlist, ports, common_modes, cases, shift_mv, steps, jobs, name):
    """Run cases in decks of a few devices on a small pool; returns {index: (trips, at_edge, unresolved)}."""
    chunks = [cases[start:start + DEVICES_PER_DECK] for start in range(0, len(cases), DEVICES_PER_DECK)]

    def one(chunk_index):
        chunk = chunks[chunk_index]
        text = runner(deck(header, netlist, ports, common_modes, chunk, shift_mv, steps),
                      f"{name}_{chunk_index + 1}")
        values = read_values(text)
        return {index: trip_points(values, index, len(common_modes), centres, half, steps)
                for index, _, centres, half in chunk}

    results = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for part in pool.map(one, range(len(chunks))):
            results |= part
    return results


def analyse(netlist_text, header_text, selected=None):
    subcircuits = read_subcircuits(netlist_text)
    if "comparator" not in subcircuits:
        raise NetlistError("the netlist has no subcircuit comparator")
    ports = subcircuits["comparator"][0]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"the comparator's ports are {ports}, not {list(PORTS)}")
    devices, left_out = group_devices(transistor_cards(subcircuits), mismatch_factor_of(header_text))
    if not devices:
        raise NetlistError("the comparator holds no transistor")
    if selected:
        unknown = [name for name in selected if name not in devices]
        if unknown:
            raise NetlistError(f"no device {', '.join(unknown)} in the netlist")
        devices = {name: devices[name] for name in selected}
    return ports, devices, left_out


def main(arguments=None, runner=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cm", type=float, action="append", help="input common mode in V (default: 0.3, 0.6, 0.9)")
    parser.add_argument("--shift-mv", type=float, default=SHIFT_MV, help="threshold shift added to delvto")
    parser.add_argument("--steps", type=int, default=STEPS, help="bisection steps for each shifted device")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at once")
    parser.add_argument("--device", action="append", help="run only this device (name as printed)")
    options = parser.parse_args(arguments)
    common_modes = tuple(sorted(options.cm or COMMON_MODES))
    if options.shift_mv <= 0 or options.steps < 4 or len(common_modes) < 2:
        parser.error("the shift must be positive, with at least 4 steps and two common modes")
    try:
        header, netlist = Path(environment("SIGNOFF_HEADER")).resolve(), Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        if runner is None:
            def runner(text, name):
                return ngspice_batch.run(text, folder, name, "offset_sensitivity")

        # Join fingers into devices
        ports, devices, left_out = analyse(netlist.read_text(), header.read_text(), options.device)
        names = list(devices)
        print(f"offset_sensitivity: {len(names)} devices from {netlist.name}, left out without a channel: "
              f"{', '.join(left_out) or 'none'}", flush=True)

        # Find the unshifted trip points coarsely, then again with the devices on the fine bracket's grid
        coarse = run_cases(runner, header, netlist, ports, common_modes,
                           [(0, None, [0.0] * len(common_modes), BASELINE_BRACKET_MV)], options.shift_mv,
                           BASELINE_STEPS, 1, "sensitivity_coarse")
        centres, edges, _ = coarse[0]
        if any(edges):
            raise SimulationError(f"an unshifted trip point lies outside +-{BASELINE_BRACKET_MV:g} mV: {centres}")

        # Shift each device in turn, widening the bracket where a trip point ran into its edge
        pending = list(range(1, len(names) + 1))
        results = {}
        for attempt, bound in enumerate(BOUNDS, start=1):
            half = bound * options.shift_mv
            print(f"offset_sensitivity: {len(pending)} devices, bracket +-{half:g} mV, {options.steps} steps, "
                  f"{options.jobs} at once", flush=True)
            cases = [(index, devices[names[index - 1]], centres, half) for index in pending]
            if attempt == 1:
                cases.insert(0, (0, None, centres, half))
            found = run_cases(runner, header, netlist, ports, common_modes, cases, options.shift_mv, options.steps,
                              options.jobs, f"sensitivity_{attempt}")
            results |= found
            pending = [index for index, (_, at_edge, _) in found.items() if any(at_edge)]
            if 0 in pending:
                raise SimulationError("an unshifted trip point moved off its coarse value")
            if not pending:
                break
        if pending:
            raise SimulationError(f"trip points of {', '.join(names[index - 1] for index in pending)} lie outside "
                                  f"+-{half:g} mV of the unshifted ones")
        trips0, _, unresolved = results[0]
        for cm, trip in zip(common_modes, trips0):
            print(f"offset_sensitivity: unshifted trip point at CM {cm:g} V: {trip * 1e3:.2f} uV", flush=True)
    except (OSError, NetlistError, SimulationError) as error:
        print(f"error: offset_sensitivity: {error}", file=sys.stderr)
        return 1

    # Report per device and CM, then the ranking by change over CM
    tags = [label(cm) for cm in common_modes]
    rows = []
    for index, name in enumerate(names, start=1):
        trips, _, count = results[index]
        slopes = sensitivities(trips0, trips, options.shift_mv)
        device = devices[name]
        rows.append((name, device, slopes, change_mv(slopes, device["sigma_mv"]), count))
        unresolved += count
    for tag, trip in zip(tags, trips0):
        print(f"trip_mv_{tag} = {trip:.6g}")
    for name, device, slopes, change, _ in rows:
        for tag, slope in zip(tags, slopes):
            print(f"sensitivity_{name}_{tag} = {slope:.6g}")
        print(f"sigma_mv_{name} = {device['sigma_mv']:.6g}")
        print(f"change_mv_{name} = {change:.6g}")
    print(f"change_rss_mv = {math.sqrt(sum(row[3] ** 2 for row in rows)):.6g}")
    print(f"unresolved_decisions = {unresolved}")
    print(f"offset_sensitivity: S is the trip shift per mV of delvto (a positive delvto lowers a PMOS |Vth|), from "
          f"{options.shift_mv:g} mV; the change is (S at {common_modes[0]:g} V - S at {common_modes[-1]:g} V) x sigma")
    print("offset_sensitivity: " + "  ".join(["device".ljust(44), "cards".ljust(12), "W/L".ljust(10), "sigma_mV"]
                                            + [f"S_{tag}" for tag in tags] + ["change_mV"]))
    for name, device, slopes, change, _ in sorted(rows, key=lambda row: -abs(row[3])):
        cards = ",".join(finger["name"] for finger in device["fingers"])
        size = f"{device['width']:g}/{device['length']:g}"
        print("offset_sensitivity: " + "  ".join([name.ljust(44), cards[:12].ljust(12), size.ljust(10),
                                                  f"{device['sigma_mv']:8.3f}"]
                                                 + [f"{slope:+.4f}" for slope in slopes] + [f"{change:+.4f}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
