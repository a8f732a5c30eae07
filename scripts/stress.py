#!/usr/bin/env python3
"""Device voltage stress"""

import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_(.*)$")
KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
JUNCTION_LIMIT = 0.3
GATE_ALLOWANCE = 0.1
RAILS = ("vdda", "vss")

# Nets of the elements other than subcircuit instances
TERMINALS = {"c": 2, "d": 2, "i": 2, "l": 2, "r": 2, "v": 2, "e": 4, "g": 4, "m": 4}

# Ratings of the thick-oxide devices as (gate, drain to source) in volts
# The device list of the kit's xschem symbol library gives 5 V gate and 10.5 V drain to source for both.
THICK_OXIDE = {"g5v0d10v5": (5.0, 10.5)}
THIN_OXIDE = re.compile(r"^01v8(?:_lvt|_hvt)?$")


class StressError(ValueError):
    """A netlist or waveform that cannot be read, or an instance with nothing to judge."""


def tokens(line):
    """Split a SPICE line on blanks, keeping quoted and braced expressions whole."""
    found, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
        if char.isspace() and not quoted and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if current:
        found.append(current)
    return found


def logical_lines(text, title):
    """Lowercased lines with continuations joined and comments and control blocks dropped."""
    lines, control = [], False
    raw = text.splitlines()
    if title and raw:
        raw = raw[1:]
    for line in raw:
        line = re.split(r"\s[$;]|^[$;]", line)[0].rstrip().lower()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:]
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control:
            lines.append(re.sub(r"\s*=\s*", "=", line.strip()))
    return lines


def read_netlist(texts):
    """Subcircuits {name: (ports, lines)} and the top-level lines of several files.

    Each entry of texts is (text, has_title). The first line of a deck is its title.
    """
    subcircuits, top = {}, []
    for text, title in texts:
        current = None
        for line in logical_lines(text, title):
            words = tokens(line)
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise StressError(f"unexpected subcircuit line: {line!r}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise StressError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(words)
            else:
                top.append(words)
        if current is not None:
            raise StressError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def instance(words):
    """(name, nets, model) of an X line."""
    positional = []
    for word in words:
        if "=" in word or word == "params:":
            break
        positional.append(word)
    if len(positional) < 2:
        raise StressError(f"instance without a model: {' '.join(words)!r}")
    return positional[0], positional[1:-1], positional[-1]


def resolve(net, prefix, ports):
    if net in ports:
        return ports[net]
    if net in GROUND:
        return "0"
    return f"{prefix}.{net}" if prefix else net


def enter(subcircuits, shown, nets, model, prefix, ports):
    """Port map and body of a subcircuit instance, its nets resolved in the instance's own scope."""
    formal, body = subcircuits[model]
    if len(formal) != len(nets):
        raise StressError(f"{shown} has {len(nets)} nets, {model} has {len(formal)} ports")
    return {port: resolve(net, prefix, ports) for port, net in zip(formal, nets)}, body


def descend(subcircuits, lines, path):
    """Prefix, port map and body of the subcircuit at an instance path such as xhold_0p3.xsampler."""
    prefix, ports = "", {}
    for part in path.lower().split("."):
        matches = [words for words in lines if words[0] == part]
        if not matches:
            where = prefix or "the top level"
            raise StressError(f"no instance {part} in {where}")
        name, nets, model = instance(matches[0])
        if model not in subcircuits:
            raise StressError(f"{name} is an instance of {model}, which no netlist defines")
        ports, lines = enter(subcircuits, name, nets, model, prefix, ports)
        prefix = f"{prefix}.{name}" if prefix else name
    return prefix, ports, lines


def devices(subcircuits, path, top):
    """Every MOS device under an instance path, as (name, polarity, (d, g, s, b) waveform names, family)."""
    found = []

    def walk(prefix, ports, lines):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            name, nets, model = instance(words)
            full = f"{prefix}.{name}"
            mos = MOS.match(model)
            if mos:
                if len(nets) != 4:
                    raise StressError(f"{full} has {len(nets)} nets, not d g s b")
                if mos[2] not in THICK_OXIDE and not THIN_OXIDE.match(mos[2]):
                    raise StressError(f"{full} is a {model}, which has no voltage rating here")
                found.append((full, mos[1], tuple(resolve(net, prefix, ports) for net in nets), mos[2]))
            elif model in subcircuits:
                walk(full, *enter(subcircuits, full, nets, model, prefix, ports))
            elif not model.startswith(KIT):
                raise StressError(f"{full} is an instance of {model}, which no netlist defines")

    walk(*descend(subcircuits, top, path))
    if not found:
        raise StressError(f"no MOS device under {path}")
    return found


def nets(subcircuits, path, top):
    """Every net under an instance path, as {waveform name: the names that it has there}."""
    found = {}

    def walk(prefix, ports, lines):
        for words in lines:
            kind = words[0][0]
            if kind == ".":
                continue
            if kind == "x":
                name, local, model = instance(words)
                if model in subcircuits:
                    walk(f"{prefix}.{name}", *enter(subcircuits, f"{prefix}.{name}", local, model, prefix, ports))
                elif not model.startswith(KIT):
                    raise StressError(f"{prefix}.{name} is an instance of {model}, which no netlist defines")
            elif kind in TERMINALS:
                local = words[1:1 + TERMINALS[kind]]
            else:
                raise StressError(f"cannot tell the nets of {prefix}.{words[0]}")
            for net in local:
                found.setdefault(resolve(net, prefix, ports), set()).add(net)

    prefix, ports, lines = descend(subcircuits, top, path)
    for port, net in ports.items():
        found.setdefault(net, set()).add(port)
    walk(prefix, ports, lines)
    return found


def clock_nets(subcircuits, top, path, exempt, waves):
    """The vdda and vss nets of an instance and the nets under it to judge against them.

    A net is left out when any of its names under the instance is vdda, vss or one of exempt.
    """
    found = nets(subcircuits, path, top)
    wanted = RAILS + tuple(exempt)
    named = {}
    for net, names in found.items():
        for name in names & set(wanted):
            named.setdefault(name, set()).add(net)

    # Take xfia_top for top where no net has the name itself
    # The extraction flattens the comparator and names each inner net by its schematic path joined with
    # underscores, so the pre-amplifier's top plate reads xfia_top.
    for name in wanted:
        if name in named:
            continue
        for net, names in found.items():
            flat = sorted(local for local in names if local.startswith("x") and local.endswith(f"_{name}"))
            if flat:
                named.setdefault(name, set()).add(net)
                print(f"stress: {net} left out as {name}, from its flattened name {flat[0]}", flush=True)

    # Refuse a list that the netlist or the waveforms do not bear out
    absent = [name for name in wanted if name not in named]
    if absent:
        raise StressError(f"no net named {', '.join(absent)} under {path}")
    for rail in RAILS:
        if len(named[rail]) != 1:
            raise StressError(f"{rail} of {path} is {len(named[rail])} nets, {', '.join(sorted(named[rail]))}")
    left_out = set().union(*named.values())
    unwritten = sorted(net for net in left_out if net != "0" and net not in waves)
    if unwritten:
        raise StressError(f"no waveform of the left-out nets {', '.join(unwritten)} under {path}")
    judged = sorted(set(found) - left_out)
    if not judged:
        raise StressError(f"no net left to judge under {path}")
    unwritten = [net for net in judged if net != "0" and net not in waves]
    if unwritten:
        raise StressError(f"no waveform of {', '.join(unwritten)} under {path}")
    vdda, vss = (next(iter(named[rail])) for rail in RAILS)
    return vdda, vss, judged, left_out


def beyond_rails(groups, time, waves, span):
    """The largest excursion of any judged net above its vdda or below its vss over a range of time points,
    as (volts, net, time)."""
    zero = [0.0] * len(time)
    best = None
    for vdda, vss, judged, _ in groups:
        high, low = (zero if net == "0" else waves[net] for net in (vdda, vss))
        for net in judged:
            values = zero if net == "0" else waves[net]
            index = max(span, key=lambda at: max(values[at] - high[at], low[at] - values[at]))
            value = max(values[index] - high[index], low[index] - values[index])
            if best is None or value > best[0]:
                best = (value, net, time[index])
    return best


def cases(time, length):
    """Time point ranges of cases of the given length in seconds, the first starting at time zero."""
    count = round(time[-1] / length)
    if count < 1 or abs(count * length - time[-1]) > 1e-3 * length:
        raise StressError(f"a run of {time[-1] * 1e6:.4g} us is no whole number of {length * 1e6:.4g} us cases")
    spans, start = [], 0
    for number in range(1, count + 1):
        stop = bisect.bisect_left(time, number * length) if number < count else len(time)
        if stop <= start:
            raise StressError(f"case {number} holds no time point")
        spans.append(range(start, stop))
        start = stop
    return spans


def case_note(number, start, span, device_list, time, waves, vdda, groups):
    """One line with the least rating and junction margins and the clock excursion of a case."""
    part = {name: values[span.start:span.stop] for name, values in waves.items()}
    found = worst(device_list, time[span.start:span.stop], part, vdda)
    rating = max((found["gate_excess"], found["drain_source_excess"]), key=lambda entry: entry[0])
    junction = found["forward"]
    note = (f"case {number} from {start * 1e6:.4g} us, "
            f"rating margin {-rating[0] * 1000:.4g} mV at {rating[1]}, {rating[3]} ({' to '.join(rating[4])}), "
            f"junction margin {(JUNCTION_LIMIT - junction[0]) * 1000:.4g} mV at {junction[1]}, {junction[3]} "
            f"({junction[4][0]})")
    if groups:
        value, net, _ = beyond_rails(groups, time, waves, span)
        note += f", clock excursion {value * 1000:.4g} mV at {net}"
    return note


def read_waves(path):
    """Time and {node: values} from a wrdata table with one scale column and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressError(f"cannot read waveforms: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise StressError(f"{path} holds fewer than two time points")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if names[0] != "time" or len(names) < 2:
        raise StressError(f"{path} does not start with a time column and vector names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise StressError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise StressError(f"{path} line {number} holds {field!r}, not a number") from None
            if not math.isfinite(value):
                raise StressError(f"{path} line {number} holds {field}")
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise StressError(f"time runs backwards in {path}")
    return time, dict(zip(names[1:], columns[1:]))


def ratings(family, vdda):
    """Gate and drain-source limits of a device family at the given supply."""
    if family in THICK_OXIDE:
        return THICK_OXIDE[family]
    return vdda + GATE_ALLOWANCE, vdda + GATE_ALLOWANCE


def worst(device_list, time, waves, vdda):
    """The largest forward bias, gate voltage and drain-source voltage, and the largest excess of each over a
    device's own rating, each with (value, device, time, what)."""
    zero = [0.0] * len(time)
    result = {key: None for key in ("forward", "gate", "drain_source", "gate_excess", "drain_source_excess")}

    def keep(key, value, index, name, what, nodes):
        if result[key] is None or value > result[key][0]:
            result[key] = (value, name, time[index], what, nodes)

    for name, polarity, nets, family in device_list:
        gate_limit, drain_limit = ratings(family, vdda)
        missing = [net for net in nets if net != "0" and net not in waves]
        if missing:
            raise StressError(f"{name} needs waveforms of {', '.join(missing)}")
        drain, gate, source, bulk = (zero if net == "0" else waves[net] for net in nets)
        sign = 1.0 if polarity == "n" else -1.0

        # Find the worst forward bias of each diffusion
        for label, diffusion, node in (("drain", drain, nets[0]), ("source", source, nets[2])):
            bias = [sign * (b - d) for b, d in zip(bulk, diffusion)]
            index = max(range(len(bias)), key=bias.__getitem__)
            keep("forward", bias[index], index, name, f"{label} junction", (node,))

        # Take the voltage across the gate as gate to source and gate to drain, both as magnitudes.
        # Gate to bulk is left out, because an inverted channel shields the oxide from the bulk.
        for label, end, node in (("source", source, nets[2]), ("drain", drain, nets[0])):
            across = [abs(g - e) for g, e in zip(gate, end)]
            index = max(range(len(across)), key=across.__getitem__)
            keep("gate", across[index], index, name, f"gate to {label}", (nets[1], node))
            keep("gate_excess", across[index] - gate_limit, index, name,
                 f"gate to {label} {across[index]:.4g} V against {gate_limit:.4g} V", (nets[1], node))

        # Find the worst drain to source
        spread = [abs(d - s) for d, s in zip(drain, source)]
        index = max(range(len(spread)), key=spread.__getitem__)
        keep("drain_source", spread[index], index, name, "drain to source", (nets[0], nets[2]))
        keep("drain_source_excess", spread[index] - drain_limit, index, name,
             f"drain to source {spread[index]:.4g} V against {drain_limit:.4g} V", (nets[0], nets[2]))
    return result


def supply(waves, node):
    """vdda from the given node's largest value, or from $SIGNOFF_VDD."""
    if node:
        node = node.lower()
        if node not in waves:
            raise StressError(f"no waveform of supply node {node}")
        return max(waves[node]), f"largest value of {node}"
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise StressError("SIGNOFF_VDD is not set and no supply node was named")
    try:
        value = float(text)
    except ValueError:
        raise StressError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise StressError(f"SIGNOFF_VDD is {text}")
    return value, "SIGNOFF_VDD"


def load_netlist(deck, cells):
    """Subcircuits and top-level lines of a deck, whose first line is its title, and its cell netlists."""
    return read_netlist([(Path(deck).read_text(), True)] + [(Path(cell).read_text(), False) for cell in cells])


def figures(paths, deck, cells, waves_path, supply_node=None, exempt=None, case_length=None):
    """Stress figures over every instance path, and the notes that say where each worst was.

    With exempt, also the clock excursion of every other net, and with case_length, a note for each case.
    """
    subcircuits, top = load_netlist(deck, cells)
    device_list = []
    for path in paths:
        found = devices(subcircuits, path, top)
        print(f"stress: {len(found)} MOS devices under {path}", flush=True)
        device_list += found
    time, waves = read_waves(waves_path)
    print(f"stress: {len(time)} time points of {len(waves)} nodes", flush=True)
    spans = [] if case_length is None else cases(time, case_length)

    # Sort the nets under each instance into rails, judged and left out
    groups = []
    for path in paths if exempt is not None else []:
        groups.append(clock_nets(subcircuits, top, path, exempt, waves))
        vdda_net, vss_net, judged, left_out = groups[-1]
        print(f"stress: {len(judged)} nets under {path} judged against {vdda_net} and {vss_net}, "
              f"{len(left_out)} left out", flush=True)

    vdda, origin = supply(waves, supply_node)
    thick = sum(1 for *_, family in device_list if family in THICK_OXIDE)
    print(f"stress: {thick} of them thick-oxide devices held to their own rating", flush=True)
    found = worst(device_list, time, waves, vdda)
    notes = [f"vdda {vdda:.4g} V from {origin}"]
    for key, unit, scale in (("forward", "mV", 1000), ("gate", "V", 1), ("drain_source", "V", 1)):
        value, name, moment, what, _ = found[key]
        notes.append(f"{what} {value * scale:.4g} {unit} at {name}, {moment * 1e6:.4f} us")
    for key in ("gate_excess", "drain_source_excess"):
        excess, name, moment, what, _ = found[key]
        notes.append(f"least margin {-excess * 1000:.4g} mV at {name}, {what}, {moment * 1e6:.4f} us")
    forward, gate, drain_source = (found[key][0] for key in ("forward", "gate", "drain_source"))
    gate_margin = -found["gate_excess"][0] * 1000
    drain_source_margin = -found["drain_source_excess"][0] * 1000
    values = {
        "forward_bias_mv": forward * 1000,
        "gate_v": gate,
        "drain_source_v": drain_source,
        "junction_margin_mv": (JUNCTION_LIMIT - forward) * 1000,
        "gate_margin_mv": gate_margin,
        "drain_source_margin_mv": drain_source_margin,
        "rating_margin_mv": min(gate_margin, drain_source_margin),
    }

    # Judge the clock and logic nets against the rails
    if groups:
        value, net, moment = beyond_rails(groups, time, waves, range(len(time)))
        notes.append(f"clock excursion {value * 1000:.4g} mV at {net}, {moment * 1e6:.4f} us")

        # Report nets inside the rails as no excursion, since a figure held to a lone max must not be negative
        values["clock_excursion_mv"] = max(value * 1000, 0.0)

    # Note each case alone
    for number, span in enumerate(spans, start=1):
        start = (number - 1) * case_length
        notes.append(case_note(number, start, span, device_list, time, waves, vdda, groups))
    return values, notes


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", nargs="+", metavar="INSTANCE", help="instance path, such as xhold_0p3.xsampler")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--waves", default="stress.txt", help="wrdata table in the run folder")
    parser.add_argument("--deck", default="run.sp", help="deck in the run folder")
    parser.add_argument("--cells", nargs="+", default=["cells.spice"], help="cell netlists in the run folder")
    parser.add_argument("--supply", help="node whose largest value is vdda (default: $SIGNOFF_VDD)")
    parser.add_argument("--prefix", default="", help="prefix of every figure name")
    parser.add_argument("--nodes", action="store_true", help="list the nodes that the deck must write, and stop")
    parser.add_argument("--excursion", nargs="+", metavar="NET",
                        help="also judge how far each net under the instances but vdda, vss and these leaves the rails")
    parser.add_argument("--case-length", type=float, metavar="SECONDS",
                        help="also note the worst of each case of this length, the first starting at time zero")
    options = parser.parse_args(arguments)
    try:
        folder = Path(options.dir or os.environ["SIGNOFF_DIR"])
        deck, cells = folder / options.deck, [folder / cell for cell in options.cells]
        if options.nodes:
            subcircuits, top = load_netlist(deck, cells)
            nets = {net for path in options.paths for _, _, nets, _ in devices(subcircuits, path, top) for net in nets}
            print(" ".join(sorted(nets - {"0"})))
            return 0
        values, notes = figures(options.paths, deck, cells, folder / options.waves, options.supply,
                                [net.lower() for net in options.excursion] if options.excursion else None,
                                options.case_length)
    except KeyError:
        print("error: stress: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    except (OSError, StressError) as error:
        print(f"error: stress: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"stress: {note}")
    prefix = f"{options.prefix}_" if options.prefix else ""
    for name, value in values.items():
        print(f"{prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
