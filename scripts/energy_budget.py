#!/usr/bin/env python3
"""Comparator energy by part"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_noise import NetlistError, environment, leaf_cards, read_subcircuits  # noqa: E402
from ngspice_batch import SimulationError  # noqa: E402
import ngspice_batch  # noqa: E402

SUPPLIES = ("vdda", "vref")
GROUNDS = {"0", "vss"}

# Parts of the comparator, by the nets that a supply charges through them
PARTS = {
    "reservoir": ["top", "bot", "sp", "sn"],
    "fia_outputs": ["fia_outp", "fia_outn", "sharep", "sharen", "midp", "midn"],
    "strongarm": ["xn", "xp", "latn", "latp", "tail"],
    "sr_latch": ["latn_inv", "latp_inv", "set_n", "reset_n", "outp", "outn", "q", "qb", "nq", "nqb", "nd", "done_n",
                 "done"],
    "clock": ["clk", "clkb", "clkd", "clkdb", "clkdd", "clkddb"],
    "latch_delay": ["delay1", "delay2", "delay", "delay_b", "tap", "share_b", "share_gate", "latch_en_mid", "latch_en",
                    "nand_mid", "latch_clk_b", "latch_clk"],
    "quench": ["quench", "fia_clk", "fia_clkb"],
    "inputs": ["inp", "inn"],
    "dummies": [],
}
PREFIX = re.compile(r"^x(?:fia|latch)[._]")

# Decisions: input CM in V and sign, alternating so that the output latch flips every time
COMMON_MODES = (0.3, 0.45, 0.6, 0.75, 0.9)
STEP = 1e-3
PERIOD = 625e-9
HIGH = 311e-9
FIRST_EDGE = 50e-9


def part_of(net):
    """The part that a net belongs to, by its name below the comparator."""
    name = PREFIX.sub("", net.lower())
    for part, nets in PARTS.items():
        if name in nets:
            return part
    raise NetlistError(f"net {net} belongs to no part of the budget")


def leaves(subcircuits, top="comparator"):
    """Every element below top as (name, nodes, rest of the card), with nets named from top."""
    found = []
    for prefix, words, params, net in leaf_cards(subcircuits, top):
        letter = words[0][0].lower()
        if letter == "x":
            nodes, tail = words[1:-1], [words[-1]]
        elif letter in "cr":
            nodes, tail = words[1:3], words[3:]
        else:
            raise NetlistError(f"element {words[0]} is neither a kit device, a subcircuit nor C or R")
        rest = " ".join(tail + [f"{key}={value}" for key, value in params.items()])
        found.append((prefix + words[0].lower(), [net(node) for node in nodes], rest))
    return found


def split_supplies(subcircuits, top="comparator"):
    """A flat copy of top whose supply terminals reach each supply through one meter a part.

    A transistor belongs to the part of its drain or source, whichever is not a rail; a capacitor to the
    part of its other plate. A device between two supplies is a dummy.
    """
    if top not in subcircuits:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    ports = subcircuits[top][0]
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{top} has no port {supply}")
    cards, meters = [], set()
    for name, nodes, rest in leaves(subcircuits, top):
        if not any(node in SUPPLIES for node in nodes):
            cards.append(f"{name.replace('.', '_')} {' '.join(nodes)} {rest}")
            continue
        channel = nodes[0::2][:2] if len(nodes) == 4 else nodes
        loads = [node for node in channel if node not in SUPPLIES and node not in GROUNDS]
        part = part_of(loads[0]) if loads else "dummies"
        split = []
        for node in nodes:
            if node in SUPPLIES:
                meters.add((node, part))
                node = f"{node}_{part}"
            split.append(node)
        cards.append(f"{name.replace('.', '_')} {' '.join(split)} {rest}")
    lines = [f".subckt {top} {' '.join(ports)}"]
    lines += [f"vmeter_{supply}_{part} {supply} {supply}_{part} 0" for supply, part in sorted(meters)]
    lines += cards + [".ends"]
    return "\n".join(lines) + "\n", sorted(meters)


def decisions():
    """Input CM and sign of a first decision that sets the latch, then of every measured one."""
    cases = [(COMMON_MODES[0], -1)]
    for cm in COMMON_MODES:
        cases += [(cm, 1), (cm, -1)]
    return cases


def budget_deck(header, split_netlist, meters):
    cases = decisions()
    points_p, points_n = [], []
    for index, (cm, sign) in enumerate(cases):
        start, end = index * PERIOD + 10e-9, (index + 1) * PERIOD
        level_p, level_n = cm + sign * STEP / 2, cm - sign * STEP / 2
        points_p += [f"{start:.6g} {level_p:.6g}", f"{end:.6g} {level_p:.6g}"]
        points_n += [f"{start:.6g} {level_n:.6g}", f"{end:.6g} {level_n:.6g}"]
    stop = len(cases) * PERIOD
    lines = ["Comparator energy by part", f".include {header}", split_netlist,
             "Vdda vdda 0 {vdd}", "Vref vref_src 0 {vref}", "Rref vref_src vref 100",
             f"Vinp inp_src 0 pwl(0 {points_p[0].split()[1]} {' '.join(points_p)})",
             f"Vinn inn_src 0 pwl(0 {points_n[0].split()[1]} {' '.join(points_n)})",
             "Rinp inp_src inp 1k", "Rinn inn_src inn 1k", "Ctop_p inp 0 4.7p", "Ctop_n inn 0 4.7p",
             f"Vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 1n 1n {HIGH:.6g} {PERIOD:.6g})",
             "Rclk clk_src clk 50",
             "xdut inp inn clk vref outp outn vdda 0 comparator", "Cout_p outp 0 6f", "Cout_n outn 0 6f",
             ".options reltol=1e-5 vntol=1e-7 abstol=1e-13",
             ".save v(outp) v(outn) v(vdda) v(vref_src) i(vdda) i(vref) "
             + " ".join(f"i(v.xdut.vmeter_{supply}_{part})" for supply, part in meters),
             ".control", "set num_threads=1", f"tran 0.1n {stop:.6g} 0 1n",
             f"let first = {PERIOD:.6g}", f"let last = {stop:.6g}", f"let count = {len(cases) - 1}"]

    # Check each measured decision's sign before its energy counts
    lines += ["let wrong = 0", "let out_diff = v(outp) - v(outn)"]
    for index, (cm, sign) in enumerate(cases[1:], start=1):
        late = index * PERIOD + FIRST_EDGE + HIGH - 5e-9
        lines += [f"meas tran diff_{index} find out_diff at={late:.6g}",
                  f"if diff_{index} * {sign} lt 0", "let wrong = wrong + 1", "end"]
    lines += ["echo \"wrong_decisions = $&wrong\""]

    # Integrate each meter, and both supply sources as the total
    for supply, part in meters:
        level = "v(vdda)[0]" if supply == "vdda" else "v(vref_src)[0]"
        lines += [f"meas tran charge_{supply}_{part} integ i(v.xdut.vmeter_{supply}_{part}) from=$&first to=$&last",
                  f"let energy = charge_{supply}_{part} * {level} / count * 1e15",
                  f"echo \"energy_{supply}_{part}_fj = $&energy\""]
    lines += ["meas tran charge_vdda integ i(vdda) from=$&first to=$&last",
              "meas tran charge_vref integ i(vref) from=$&first to=$&last",
              "let total = -(charge_vdda * v(vdda)[0] + charge_vref * v(vref_src)[0]) / count * 1e15",
              "echo \"energy_total_fj = $&total\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_energies(text):
    """{name: value} of the energy_* and wrong_decisions lines that ngspice printed."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(energy_\w+_fj|wrong_decisions)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"unreadable figure: {line.strip()!r}") from None
    return values


def summarise(values, meters):
    """Energy per part in fJ, summed over the supplies, and the share that no meter saw."""
    if "energy_total_fj" not in values or "wrong_decisions" not in values:
        raise SimulationError("ngspice printed no total energy or decision check")
    if values["wrong_decisions"] != 0:
        raise SimulationError(f"{values['wrong_decisions']:g} decisions came out with the wrong sign")
    parts = {}
    for supply, part in meters:
        name = f"energy_{supply}_{part}_fj"
        if name not in values:
            raise SimulationError(f"ngspice printed no {name}")
        parts[part] = parts.get(part, 0.0) + values[name]
    total = values["energy_total_fj"]
    return parts, total, total - sum(parts.values())


def main(arguments=None):
    argparse.ArgumentParser(description=__doc__).parse_args(arguments)
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist, folder = Path(environment("SIGNOFF_NETLIST")).resolve(), Path(environment("SIGNOFF_DIR")).resolve()

        # Split the supplies by part
        print(f"energy_budget: supply terminals of {netlist.name} by part", flush=True)
        split_netlist, meters = split_supplies(read_subcircuits(netlist.read_text()))

        # Run ten decisions and integrate every meter
        text = ngspice_batch.run(budget_deck(header, split_netlist, meters), folder, "energy_budget", "energy_budget")
        parts, total, unassigned = summarise(read_energies(text), meters)
    except (OSError, NetlistError, SimulationError) as error:
        print(f"error: energy_budget: {error}", file=sys.stderr)
        return 1
    for part, value in parts.items():
        print(f"energy_{part}_fj = {value:.6g}")
    print(f"energy_fj = {total:.6g}")
    print(f"unassigned_fj = {unassigned:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
