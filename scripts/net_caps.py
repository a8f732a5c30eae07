#!/usr/bin/env python3
"""Extracted wire capacitance by net"""

import argparse
import re
import sys
from collections import Counter

PREFIX = re.compile(r"^x(?:fia|latch)[._]")
CLOCKS = ("fia_clkb", "clkd", "share_gate", "latch_clk")
OTHERS = ("clk", "clkb", "tap", "delay", "delay_b", "share_b", "latch_clk_b", "nand_mid", "quench", "done_n")


def net_name(node):
    """The schematic name of an extracted node, without its subcircuit prefix."""
    return PREFIX.sub("", node)


def femtofarads(word):
    """A SPICE capacitance in fF."""
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3}
    if word[-1].lower() in scale:
        return float(word[:-1]) * scale[word[-1].lower()]
    return float(word) * 1e15


def capacitances(text):
    """Total capacitance in fF on each net, and between each pair of nets."""
    totals, pairs = Counter(), Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor without a value: {line!r}")
        first, second = net_name(words[1]), net_name(words[2])
        value = femtofarads(words[3])
        totals[first] += value
        totals[second] += value
        pairs[tuple(sorted((first, second)))] += value
    if not totals:
        raise ValueError("no capacitors in the netlist")
    return totals, pairs


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/comparator.spice")
    args = parser.parse_args(arguments)
    try:
        with open(args.netlist) as handle:
            totals, pairs = capacitances(handle.read())
    except (OSError, ValueError) as error:
        print(f"error: net_caps: {error}", file=sys.stderr)
        return 1

    # List the clock nets and their sum, then the other timing nets
    missing = [net for net in CLOCKS + OTHERS if net not in totals]
    if missing:
        print(f"error: net_caps: no capacitance on {', '.join(missing)}", file=sys.stderr)
        return 1
    print("net_caps: net, total fF, largest coupling to another signal net")
    for group in (CLOCKS, OTHERS):
        for net in group:
            couplings = [(value, pair) for pair, value in pairs.items() if net in pair
                         and not set(pair) & {"vss", "vdda", "vref"} and pair != (net, net)]
            value, pair = max(couplings, default=(0.0, (net, "")))
            other = pair[1] if pair[0] == net else pair[0]
            print(f"{net:12s} {totals[net]:6.2f}  {other} {value:.2f}")
        if group is CLOCKS:
            print(f"{'clock sum':12s} {sum(totals[net] for net in CLOCKS):6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
