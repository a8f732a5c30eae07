#!/usr/bin/env python3
"""Code transitions against a comparator offset on one decision"""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analog"))

from dac_sch import WEIGHTS  # noqa: E402

VREF = 1.2
UNITS = 512
LSB = 2 * VREF / 1024
START_CM = 0.9
OFFSETS_MV = (0.5, 1, 2, 5, 10, 15, 18, 20, 25, 40)


def steps():
    return [WEIGHTS[bit] for bit in sorted(WEIGHTS, reverse=True)]


def common_modes():
    """Top-plate CM at each decision: every switched step lowers one side by its share of vref."""
    levels = [START_CM]
    for weight in steps():
        levels.append(levels[-1] - weight * VREF / UNITS / 2)
    return levels


def convert(inputs, offsets):
    """Codes of the monotonic search for differential inputs, with an offset in volts per decision."""
    residue = numpy.array(inputs, dtype=float)
    code = numpy.zeros(len(residue), dtype=int)
    for index, weight in enumerate(steps()):
        high = residue > offsets[index]
        residue = numpy.where(high, residue - weight * VREF / UNITS, residue + weight * VREF / UNITS)
        code += numpy.where(high, 2 * weight, 0)
    return code + (residue > offsets[-1])


def moved_codes(offsets, resolution=16):
    """Codes whose width differs from one LSB by more than a fifth, from a sweep of resolution points a code."""
    inputs = numpy.arange(-VREF, VREF, LSB / resolution) + LSB / (2 * resolution)
    widths = numpy.bincount(convert(inputs, offsets), minlength=1024) / resolution
    return [int(code) for code in numpy.nonzero(numpy.abs(widths[1:-1] - 1) > 0.2)[0] + 1]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    decisions = len(steps()) + 1
    print(f"redundancy: steps {steps()} and the last decision, CM from {START_CM} V")
    print("decision  step  CM (V)  smallest offset that moves a code (mV)  codes moved from 480 to 544")
    for index, level in enumerate(common_modes()):
        step = steps()[index] if index < len(steps()) else "last"
        for offset in OFFSETS_MV:
            offsets = [0.0] * decisions
            offsets[index] = offset * 1e-3
            moved = moved_codes(offsets)
            if moved:
                near = [code for code in moved if 480 <= code <= 544]
                listed = " ".join(map(str, near[:9])) + (" ..." if len(near) > 9 else "")
                print(f"{index + 1:8}  {step:>4}  {level:.3f}  {offset:>38g}  {listed or '-'}")
                break
        else:
            print(f"{index + 1:8}  {step:>4}  {level:.3f}  {'none up to ' + str(OFFSETS_MV[-1]):>38}  -")
    return 0


if __name__ == "__main__":
    sys.exit(main())
