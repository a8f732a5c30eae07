#!/usr/bin/env python3
"""Converter bench figures"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import supply  # noqa: E402

LINE = re.compile(r"^\s*([a-z_]+)_(\d+)\s*=\s*(\S+)\s*$", re.I)
SCALAR = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)(?:\s+(?:from|to|at)=\s*\S+)*\s*$", re.I)

# Codes at the major transitions, and at the two beside 512 that the first step after the redundant
# one decides
TRANSITIONS = (256, 496, 512, 528, 768)
PAIR_LSB = 0.5
# Inputs are printed to six digits, so allow 0.01 LSB over the pair's spacing
PAIR_V = (PAIR_LSB + 0.01) * linearity.LSB_V


class LogError(ValueError):
    """The bench's log lacks a figure or holds one that is not a number."""


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise LogError(f"{what} is {text!r}, not a number") from None


def series(text, name):
    """Values printed as NAME_K = value, in order of K (1, 2, ...)."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() == name:
            found[int(match[2])] = number(match[3], f"{name}_{match[2]}")
    if not found:
        raise LogError(f"the log has no line {name}_K = value")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise LogError(f"{name} is printed for {sorted(found)}, not for 1 to {len(found)}")
    return [found[key] for key in sorted(found)]


def scalar(text, name):
    """The last value printed as NAME = value."""
    values = [match[2] for match in map(SCALAR.match, text.splitlines()) if match and match[1].lower() == name]
    if not values:
        raise LogError(f"the log has no line {name} = value")
    return number(values[-1], name)


def codes(text, name):
    values = series(text, name)
    for value in values:
        if value != int(value):
            raise LogError(f"{name} holds {value}, which is not a whole code")
    return [int(value) for value in values]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise LogError(f"{name} is not set")
    return number(value, name)


def supplies(text):
    """{supply: (volts, source current)} of the analog and reference supplies."""
    return {"vdda": (environment("SIGNOFF_VDD"), scalar(text, "i_vdda_avg")),
            "vref": (environment("SIGNOFF_VREF"), scalar(text, "i_vref_avg"))}


def check_pulses(text, expected):
    """A missed valid pulse would repeat the previous code, so the count must equal the inputs'."""
    pulses = scalar(text, "valid_count")
    if abs(pulses - expected) > 0.01:
        raise LogError(f"{pulses:g} valid pulses for {expected} conversions, so codes and inputs may not pair up")


def dc_figures(text):
    inputs, found = series(text, "adc_vin"), codes(text, "adc_code")
    check_pulses(text, len(inputs))
    figures = linearity.summary(inputs, found)
    figures["power_uw"] = supply.power(supplies(text)) * 1e6
    return figures


def wake_figures(text):
    """Wake codes against their own line and against the line of the same inputs in continuous running.

    A first conversion that is stuck, shifted or scaled still fits a line of its own, so the continuous
    line is the reference as well.
    """
    inputs, woken, running = series(text, "adc_vin"), codes(text, "wake_code"), codes(text, "run_code")
    check_pulses(text, 2 * len(inputs))
    reference = linearity.summary(inputs, running)
    linearity.check_points(inputs, woken)
    slope, intercept = linearity.fit_line(inputs, running)
    own_line = linearity.fit_line(inputs, woken)
    linearity.check_slope(own_line[0])
    own = linearity.line_error(inputs, woken, own_line)
    return {
        "line_error_lsb": max(own, linearity.line_error(inputs, woken, (slope, intercept))),
        "wake_own_line_error_lsb": own,
        "wake_shift_lsb": max(abs(a - b) for a, b in zip(woken, running)),
        "run_line_error_lsb": reference["line_error_lsb"],
        "floor_lsb": reference["floor_lsb"],
    }


def transition_figures(text):
    """Code step across each searched transition, from the neighbouring inputs at most half an LSB apart.

    Inputs are taken in order of voltage, so a pair that the search converted far apart in time still
    counts. A target without such a pair around it means the search lost the transition.
    """
    targets, inputs, found = codes(text, "transition_target"), series(text, "transition_vin"), codes(text, "transition_code")
    if not len(targets) == len(inputs) == len(found):
        raise LogError(f"{len(targets)} targets, {len(inputs)} inputs and {len(found)} codes")
    check_pulses(text, len(inputs))
    if sorted(set(targets)) != list(TRANSITIONS):
        raise LogError(f"the targets are {sorted(set(targets))}, not {list(TRANSITIONS)}")
    figures, steps, reversals = {}, [], 0
    for target in TRANSITIONS:
        points = sorted((volts, code) for goal, volts, code in zip(targets, inputs, found) if goal == target)
        pairs = [(low, high) for low, high in zip(points, points[1:])
                 if low[1] < target <= high[1] and high[0] - low[0] <= PAIR_V]
        if not pairs:
            raise LogError(f"no two inputs at most {PAIR_LSB} LSB apart have codes either side of {target}")
        low, high = max(pairs, key=lambda pair: pair[1][1] - pair[0][1])
        reversals += sum(1 for before, after in zip(points, points[1:]) if after[1] < before[1])
        steps.append(high[1] - low[1])
        figures[f"code_below_{target}"] = low[1]
        figures[f"code_above_{target}"] = high[1]
        figures[f"transition_{target}_mv"] = (low[0] + high[0]) / 2 * 1e3
        figures[f"step_{target}"] = high[1] - low[1]
    return {"code_step": max(steps), "code_reversals": reversals, **figures}


def pd_figures(text):
    currents = {name: current for name, (_, current) in supplies(text).items()}
    return {"current_na": supply.total_drawn(currents) * 1e9,
            **{f"{name}_drawn_na": supply.drawn(current) * 1e9 for name, current in currents.items()}}


FIGURES = {"dc": dc_figures, "wake": wake_figures, "pd": pd_figures, "transitions": transition_figures}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("log", nargs="?", help="the deck's log (default: $SIGNOFF_DIR/run.log)")
    options = parser.parse_args(arguments)
    try:
        path = Path(options.log or Path(os.environ["SIGNOFF_DIR"]) / "run.log")
        text = path.read_text()
        figures = FIGURES[options.bench](text)
    except (OSError, KeyError, LogError, linearity.LinearityError, supply.SupplyError) as error:
        print(f"error: {options.bench} figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
