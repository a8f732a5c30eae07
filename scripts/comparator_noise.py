#!/usr/bin/env python3
"""Comparator noise estimate"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice_batch import SimulationError  # noqa: E402
import ngspice_batch  # noqa: E402

COMMON_MODES = (0.3, 0.6, 0.9)
STEP = 1e-3
DENSITY_HZ = 1e8
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*(\S+)", re.I)


class NetlistError(ValueError):
    """The netlist lacks the pair devices or holds them in a form the estimate can't use."""


def number(text):
    match = NUMBER.match(text.strip().strip("'{}"))
    if not match or match.end() != len(text.strip().strip("'{}")):
        raise NetlistError(f"{text!r} is not a plain number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1)


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_card(line):
    """Words and key=value parameters of one card, with quoted expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = re.findall(r"[^\s=]+=(?:'[^']*'|\{[^}]*\}|\S+)|'[^']*'|\{[^}]*\}|\S+", line)
    nodes, params = [], {}
    for word in words:
        if "=" in word and not word.startswith(("'", "{")):
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    return nodes, params


def read_subcircuits(text):
    """{name: (ports, cards)} of every .subckt in the netlist."""
    subcircuits, current = {}, None
    for line in join_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = lower.split()
            if len(words) < 2:
                raise NetlistError(f"a .subckt line has no name: {line!r}")
            current = words[1]
            subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif lower.startswith(".ends"):
            current = None
        elif current and not lower.startswith("."):
            subcircuits[current][1].append(line)
    return subcircuits


def transistor_kind(model):
    model = model.lower()
    if re.search(r"(^|__)nfet", model) or model.startswith("nmos"):
        return "n"
    if re.search(r"(^|__)pfet", model) or model.startswith("pmos"):
        return "p"
    return None


def leaf_cards(subcircuits, top="comparator"):
    """Every card below top that places no subcircuit, as (prefix, words, parameters, net), where net names
    a node of the card as ngspice names it below an instance of top."""
    if top not in subcircuits:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(name, prefix, nets, depth):
        if depth > 20:
            raise NetlistError("the subcircuits nest more than 20 deep")

        def net(node):
            node = node.lower()
            if node in nets:
                return nets[node]
            return node if node == "0" else prefix + node

        for card in subcircuits[name][1]:
            words, params = split_card(card)
            model = words[-1].lower()
            if words[0][0].lower() == "x" and len(words) >= 2 and model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(words) - 2 != len(inner_ports):
                    raise NetlistError(f"{words[0]} has {len(words) - 2} nodes for the {len(inner_ports)} ports of {model}")
                inner = {port: net(node) for port, node in zip(inner_ports, words[1:-1])}
                walk(model, f"{prefix}{words[0].lower()}.", inner, depth + 1)
                continue
            found.append((prefix, words, params, net))

    walk(top, "", {port: port for port in subcircuits[top][0]}, 0)
    return found


def flatten(subcircuits, top="comparator"):
    """Every transistor below top, with its nets named as ngspice names them below an instance of top."""
    devices = []
    for prefix, nodes, params, net in leaf_cards(subcircuits, top):
        letter = nodes[0][0].lower()
        if letter == "m" and len(nodes) >= 6:
            terminals, model = nodes[1:5], nodes[5]
        elif letter == "x" and len(nodes) == 6:
            terminals, model = nodes[1:5], nodes[5]
        else:
            continue
        kind = transistor_kind(model)
        if kind is None:
            continue
        try:
            width, length = number(params["w"]), number(params["l"])
        except KeyError:
            raise NetlistError(f"{nodes[0]} gives no w or l") from None
        copies = number(params.get("m", "1")) * number(params.get("mult", "1"))
        fingers = number(params.get("nf", "1"))
        # Convert widths that an extraction wrote in metres
        if width < 1e-3:
            width, length = width * 1e6, length * 1e6
        devices.append({"name": prefix + nodes[0].lower(), "kind": kind, "model": model.lower(),
                        "drain": net(terminals[0]), "gate": net(terminals[1]), "source": net(terminals[2]),
                        "bulk": net(terminals[3]), "width": width * copies, "length": length,
                        "fingers": fingers * copies})
    return devices


def merge(devices, what):
    """One device of the summed width, from the fingers of one half."""
    if not devices:
        raise NetlistError(f"the netlist has no {what}")
    models = {device["model"] for device in devices}
    lengths = {round(device["length"], 6) for device in devices}
    bulks = {device["bulk"] for device in devices}
    if len(models) > 1 or len(lengths) > 1 or len(bulks) > 1:
        raise NetlistError(f"the {what} mixes models, lengths or bulks: {sorted(models)} {sorted(lengths)} {sorted(bulks)}")
    return {"model": models.pop(), "length": lengths.pop(), "bulk": bulks.pop(),
            "width": sum(device["width"] for device in devices),
            "fingers": sum(device["fingers"] for device in devices), "count": len(devices)}


def diffusions(device):
    return {device["drain"], device["source"]}


def find_pairs(devices):
    """The FIA input pair by its gates on inp and inn, and the latch input pair by its gates on the FIA outputs."""
    fia = [device for device in devices if device["gate"] in ("inp", "inn")]
    shared = None
    for kind in "np":
        nets = set().union(*(diffusions(device) for device in fia if device["kind"] == kind)) if fia else set()
        shared = nets if shared is None else shared & nets
    outputs = sorted(shared or [])
    if len(outputs) != 2:
        raise NetlistError(f"the FIA input pair (gates on inp and inn, NMOS and PMOS sharing a drain) is not found: "
                           f"{len(fia)} devices with those gates, outputs {outputs}")
    halves, tails = {}, {}
    for gate in ("inp", "inn"):
        half = [device for device in fia if device["gate"] == gate]
        drains = {net for device in half for net in diffusions(device) if net in outputs}
        if len(drains) != 1:
            raise NetlistError(f"the devices gated by {gate} drive {sorted(drains)}, not one FIA output")
        output = drains.pop()
        for kind in "np":
            part = [device for device in half if device["kind"] == kind]
            halves[gate, kind] = merge(part, f"{'NMOS' if kind == 'n' else 'PMOS'} half of the FIA pair on {gate}")
            halves[gate, kind]["output"] = output
            others = {net for device in part for net in diffusions(device) if net != output}
            if len(others) != 1:
                raise NetlistError(f"the FIA pair on {gate} has tails {sorted(others)}")
            tails.setdefault(kind, set()).update(others)
    for kind, nets in tails.items():
        if len(nets) != 1:
            raise NetlistError(f"the two halves of the FIA pair have different tails {sorted(nets)}")
        tails[kind] = nets.pop()

    latch = [device for device in devices if device["gate"] in outputs and device not in fia]
    latch_halves, latch_tail = {}, None
    for output in outputs:
        part = [device for device in latch if device["gate"] == output]
        latch_halves[output] = merge(part, f"latch input device gated by {output}")
    common = set.intersection(*(set().union(*(diffusions(device) for device in latch if device["gate"] == output))
                                for output in outputs))
    if len(common) != 1:
        raise NetlistError(f"the latch input pair shares {sorted(common)}, not one tail")
    latch_tail = common.pop()
    for output, part in latch_halves.items():
        drains = {net for device in latch if device["gate"] == output for net in diffusions(device)} - {latch_tail}
        if len(drains) != 1:
            raise NetlistError(f"the latch input device gated by {output} has drains {sorted(drains)}")
        part["drain"] = drains.pop()

    def switch_gate(tail, exclude, what):
        candidates = [device for device in devices if tail in diffusions(device) and device not in exclude]
        if not candidates:
            raise NetlistError(f"no {what} on {tail}")
        gates = {}
        for device in candidates:
            gates[device["gate"]] = gates.get(device["gate"], 0) + device["width"]
        return max(gates, key=gates.get)

    return {"fia": halves, "fia_tails": tails, "outputs": outputs, "latch": latch_halves, "latch_tail": latch_tail,
            "fia_clock": switch_gate(tails["n"], fia, "FIA tail switch"),
            "latch_clock": switch_gate(latch_tail, latch, "latch tail switch")}


def label(cm):
    return f"cm_{cm:.1f}".replace(".", "p")


def node(net, tag):
    """The net's vector in the transient, where the comparator of that CM is xdut_TAG."""
    outside = {"inp": f"inp_{tag}", "inn": f"inn_{tag}", "clk": f"clk_{tag}", "vref": "vref", "outp": f"outp_{tag}",
               "outn": f"outn_{tag}", "vdda": "vdda", "vss": "0", "0": "0"}
    return outside.get(net, f"xdut_{tag}.{net}")


def watched_nets(pairs):
    nets = {pairs["fia_clock"], pairs["latch_clock"], *pairs["outputs"], *pairs["fia_tails"].values(), pairs["latch_tail"],
            *(half["drain"] for half in pairs["latch"].values()),
            *(half["bulk"] for half in pairs["fia"].values()), *(half["bulk"] for half in pairs["latch"].values())}
    return sorted(nets)


def transient_deck(header, netlist, pairs, common_modes):
    """Every CM's comparator decides -1 mV, then +1 mV, and the second decision is measured."""
    out_inp, out_inn = pairs["fia"]["inp", "n"]["output"], pairs["fia"]["inn", "n"]["output"]
    latch_drains = [pairs["latch"][output]["drain"] for output in pairs["outputs"]]
    watched = watched_nets(pairs)
    lines = ["Comparator noise, transient for the windows and the FIA gain", f".include {header}", f".include {netlist}",
             "Vdda vdda 0 {vdd}", "Vref vref 0 {vref}"]
    saves = ["v(vdda)"]
    for cm in common_modes:
        tag = label(cm)
        low, high = f"{cm - STEP / 2:.6g}", f"{cm + STEP / 2:.6g}"
        lines += [f"Vinp_{tag} inp_src_{tag} 0 pwl(0 {low} 400n {low} 405n {high})",
                  f"Vinn_{tag} inn_src_{tag} 0 pwl(0 {high} 400n {high} 405n {low})",
                  f"Rinp_{tag} inp_src_{tag} inp_{tag} 1k", f"Rinn_{tag} inn_src_{tag} inn_{tag} 1k",
                  f"Ctop_p_{tag} inp_{tag} 0 4.75p", f"Ctop_n_{tag} inn_{tag} 0 4.75p",
                  f"Vclk_{tag} clk_src_{tag} 0 pulse(0 {{vdd}} 50n 0.2n 0.2n 312n 625n)",
                  f"Rclk_{tag} clk_src_{tag} clk_{tag} 50",
                  f"xdut_{tag} inp_{tag} inn_{tag} clk_{tag} vref outp_{tag} outn_{tag} vdda 0 comparator",
                  f"Cout_p_{tag} outp_{tag} 0 6f", f"Cout_n_{tag} outn_{tag} 0 6f"]
        saves += [f"v({node(net, tag)})" for net in ["inp", "outp", "done_n", *watched] if node(net, tag) != "0"]
    # Tighten the tolerances as the comparator rig does. With the defaults the latch resolved against a 10 mV
    # FIA output at tt. A 0.25 ns step limit gives the FIA gains of a 0.1 ns one within 0.2 % and the noise
    # within 0.05 %, in 60 % of the time.
    lines += [".options reltol=1e-5 vntol=1e-7 abstol=1e-13", ".save " + " ".join(dict.fromkeys(saves)), ".control", "set num_threads=1", "tran 0.02n 720n 0 0.25n",
              "let half = v(vdda)[0] / 2"]
    for cm in common_modes:
        tag = label(cm)

        def v(net):
            return "0" if node(net, tag) == "0" else f"v({node(net, tag)})"

        # Read the gain as the slope between the -1 and +1 mV decisions, and the end of the second
        # decision from the latch's done_n flag, so that an offset from mismatch moves neither.
        lines += [f"meas tran t_fia_{tag} when {v(pairs['fia_clock'])}=$&half rise=1 from=670n",
                  f"meas tran t_latch_{tag} when {v(pairs['latch_clock'])}=$&half rise=1 from=670n",
                  f"meas tran t_latch_first_{tag} when {v(pairs['latch_clock'])}=$&half rise=1 from=50n to=400n",
                  f"meas tran t_end_{tag} when v({node('done_n', tag)})=$&half fall=1 from=$&t_latch_{tag}",
                  f"let fia_diff_{tag} = {v(out_inn)} - {v(out_inp)}",
                  f"meas tran fia_diff_first_{tag} find fia_diff_{tag} at=$&t_latch_first_{tag}",
                  f"meas tran fia_diff_at_{tag} find fia_diff_{tag} at=$&t_latch_{tag}",
                  f"let t_mid_{tag} = (t_fia_{tag} + t_latch_{tag}) / 2",
                  f"let latch_mean_{tag} = ({v(latch_drains[0])} + {v(latch_drains[1])}) / 2",
                  f"meas tran t_half_{tag} when latch_mean_{tag}=$&half fall=1 from=$&t_latch_{tag}",
                  f"meas tran input_cm_{tag} find v(inp_{tag}) at=$&t_mid_{tag}"]
        for index, net in enumerate(watched):
            if node(net, tag) != "0":
                lines += [f"meas tran fia_op_{tag}_{index} find {v(net)} at=$&t_mid_{tag}",
                          f"meas tran latch_op_{tag}_{index} find {v(net)} at=$&t_half_{tag}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", watched


def device_card(name, drain, gate, source, bulk, part):
    width = part["width"]
    return (f"x{name} {drain} {gate} {source} {bulk} {part['model']} W={width:.6g} L={part['length']:.6g} nf=1 "
            f"ad={0.29 * width:.6g} as={0.29 * width:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g}")


def probe_sources(prefix, tag, gate_level, drain_level):
    """A pair's gate at its CM with the AC input on one side, both drains held at one level, and their
    current difference as a voltage."""
    return [f"V{prefix}_cm_{tag} {prefix}_gate_{tag} 0 {gate_level}",
            f"V{prefix}_in_{tag} {prefix}_in_{tag} {prefix}_gate_{tag} dc 0 ac 1",
            f"V{prefix}_a_{tag} {prefix}_a_{tag} 0 {drain_level}", f"V{prefix}_b_{tag} {prefix}_b_{tag} 0 {drain_level}",
            f"H{prefix}_{tag} {prefix}_diff_{tag} 0 poly(2) V{prefix}_a_{tag} V{prefix}_b_{tag} 0 1 -1"]


def noise_deck(header, pairs, operating_points, common_modes):
    """The FIA pair frozen at mid-integration and the latch pair with its drains at half supply, at each CM."""
    lines = ["Comparator noise, pairs frozen at their operating points", f".include {header}", "Vdda vdda 0 {vdd}"]
    controls = []
    for cm in common_modes:
        tag = label(cm)
        fia_op, latch_op, input_cm = operating_points[tag]["fia"], operating_points[tag]["latch"], operating_points[tag]["input_cm"]

        def hold(prefix, net):
            return "0" if node(net, tag) == "0" else f"{prefix}_{tag}_{net.replace('.', '_')}"

        # Hold the FIA pair's terminals at their transient values and its outputs at their mean
        out_inp, out_inn = pairs["fia"]["inp", "n"]["output"], pairs["fia"]["inn", "n"]["output"]
        output_level = (fia_op[out_inp] + fia_op[out_inn]) / 2
        lines += probe_sources("fia", tag, f"{input_cm:.6g}", f"{output_level:.6g}")
        held = set()
        for gate, output_node, gate_node in (("inp", f"fia_a_{tag}", f"fia_in_{tag}"), ("inn", f"fia_b_{tag}", f"fia_gate_{tag}")):
            for kind in "np":
                part = pairs["fia"][gate, kind]
                tail, bulk = pairs["fia_tails"][kind], part["bulk"]
                lines.append(device_card(f"fia_{kind}_{gate}_{tag}", output_node, gate_node, hold("fia", tail),
                                         hold("fia", bulk), part))
                held |= {tail, bulk}
        lines += [f"Vhold_{hold('fia', net)} {hold('fia', net)} 0 {fia_op[net]:.6g}" for net in sorted(held) if hold("fia", net) != "0"]

        # Hold the latch pair's gates at the FIA outputs' mean and its drains at half supply
        first, second = pairs["outputs"]
        latch_gate = (latch_op[first] + latch_op[second]) / 2
        lines += probe_sources("latch", tag, f"{latch_gate:.6g}", "{vdd / 2}")
        held = set()
        for output, drain_node, gate_node in ((first, f"latch_a_{tag}", f"latch_in_{tag}"), (second, f"latch_b_{tag}", f"latch_gate_{tag}")):
            part = pairs["latch"][output]
            lines.append(device_card(f"latch_{output.replace('.', '_')}_{tag}", drain_node, gate_node,
                                     hold("latch", pairs["latch_tail"]), hold("latch", part["bulk"]), part))
            held |= {pairs["latch_tail"], part["bulk"]}
        lines += [f"Vhold_{hold('latch', net)} {hold('latch', net)} 0 {latch_op[net]:.6g}" for net in sorted(held) if hold("latch", net) != "0"]

        # Read each spectrum from its own plot (noise1, noise3 and so on), since the integral follows it
        for part in ("fia", "latch"):
            controls += [f"noise v({part}_diff_{tag}) V{part}_in_{tag} dec 10 1e6 1e10",
                         f"setplot noise{2 * (len(controls) // 6) + 1}", "let density = inoise_spectrum[20]",
                         "let density_hz = frequency[20]", f"echo \"{part}_density_{tag} = $&density\"",
                         f"echo \"{part}_density_hz_{tag} = $&density_hz\""]
    # Use the sparse solver, since KLU breaks .noise
    lines += [".options sparse", ".control", "set num_threads=1", "set sqrnoise", *controls, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    return ngspice_batch.run(deck, folder, name, "comparator_noise")


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def pick(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise SimulationError(f"ngspice printed no number for {name}")
    return values[name]


def operating_points(values, watched, common_modes):
    points = {}
    for cm in common_modes:
        tag = label(cm)
        points[tag] = {"fia": {"0": 0.0}, "latch": {"0": 0.0}, "input_cm": pick(values, f"input_cm_{tag}")}
        for index, net in enumerate(watched):
            grounded = node(net, tag) == "0"
            points[tag]["fia"][net] = 0.0 if grounded else pick(values, f"fia_op_{tag}_{index}")
            points[tag]["latch"][net] = 0.0 if grounded else pick(values, f"latch_op_{tag}_{index}")
    return points


def estimate(values, noise, common_modes):
    """Per CM the FIA and latch parts, each density integrated over 1/(2 T) of its own window."""
    figures = {}
    for cm in common_modes:
        tag = label(cm)
        t_fia, t_latch, t_end = (pick(values, f"{name}_{tag}") for name in ("t_fia", "t_latch", "t_end"))
        fia_window, latch_window = t_latch - t_fia, t_end - t_latch
        if fia_window <= 0 or latch_window <= 0:
            raise SimulationError(f"the windows at {tag} are {fia_window:g} s and {latch_window:g} s")
        gain = (pick(values, f"fia_diff_at_{tag}") - pick(values, f"fia_diff_first_{tag}")) / (2 * STEP)
        if gain <= 0:
            raise SimulationError(f"the FIA gain at {tag} is {gain:g}, so going from -1 to +1 mV did not move the "
                                  f"outputs the right way")
        fia_density, latch_density = pick(noise, f"fia_density_{tag}"), pick(noise, f"latch_density_{tag}")
        for part in ("fia", "latch"):
            if abs(pick(noise, f"{part}_density_hz_{tag}") / DENSITY_HZ - 1) > 1e-3:
                raise SimulationError(f"the {part} density at {tag} was read at {noise[f'{part}_density_hz_{tag}']:g} Hz")
        if fia_density <= 0 or latch_density <= 0:
            raise SimulationError(f"the noise densities at {tag} are {fia_density:g} and {latch_density:g} V^2/Hz")
        fia_uv = math.sqrt(fia_density / (2 * fia_window)) * 1e6
        latch_uv = math.sqrt(latch_density / (2 * latch_window)) * 1e6 / gain
        figures |= {f"fia_gain_{tag}": gain, f"fia_window_ns_{tag}": fia_window * 1e9,
                    f"latch_window_ns_{tag}": latch_window * 1e9, f"fia_noise_uv_{tag}": fia_uv,
                    f"latch_noise_uv_{tag}": latch_uv, f"noise_uv_{tag}": math.hypot(fia_uv, latch_uv)}
    figures["noise_uv"] = worst(figures[f"noise_uv_{label(cm)}"] for cm in common_modes)
    return figures


def worst(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SimulationError(f"no worst of {values}")
    return max(values)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cm", type=float, action="append", help="input common mode in V (default: 0.3, 0.6 and 0.9)")
    options = parser.parse_args(arguments)
    common_modes = tuple(options.cm or COMMON_MODES)
    try:
        header, netlist = Path(environment("SIGNOFF_HEADER")).resolve(), Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        # Find the pairs by their connections
        print(f"comparator_noise: pair devices from {netlist.name}", flush=True)
        pairs = find_pairs(flatten(read_subcircuits(netlist.read_text())))
        for (gate, kind), part in sorted(pairs["fia"].items()):
            print(f"comparator_noise: FIA {kind}MOS on {gate}: W {part['width']:g} L {part['length']:g} in {part['count']} devices")
        for output, part in sorted(pairs["latch"].items()):
            print(f"comparator_noise: latch input on {output}: W {part['width']:g} L {part['length']:g} in {part['count']} devices")

        # Take windows, gain and operating points from the transient, then the densities from .noise
        deck, watched = transient_deck(header, netlist, pairs, common_modes)
        values = read_values(run_ngspice(deck, folder, "noise_transient"))
        points = operating_points(values, watched, common_modes)
        noise = read_values(run_ngspice(noise_deck(header, pairs, points, common_modes), folder, "noise_frozen"))
        figures = estimate(values, noise, common_modes)
    except (OSError, NetlistError, SimulationError) as error:
        print(f"error: comparator_noise: {error}", file=sys.stderr)
        return 1
    print("comparator_noise: the figures are an estimate from .noise at frozen operating points, "
          "because ngspice has no periodic noise analysis; flicker noise is left out")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
