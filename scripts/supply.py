"""Supply current and power from source currents"""

import math


class SupplyError(ValueError):
    """A source current that cannot be read."""


def drawn(source_current):
    """Current drawn from a supply, given ngspice's current through its source (negative when it delivers).

    Current pushed back into a supply is counted as zero, never subtracted from another supply's draw.
    """
    if not isinstance(source_current, (int, float)) or not math.isfinite(source_current):
        raise SupplyError(f"not a finite current: {source_current!r}")
    return max(0.0, -source_current)


def total_drawn(source_currents):
    """Sum of the currents drawn from each supply, in amperes."""
    if not source_currents:
        raise SupplyError("no supply current was given")
    return sum(drawn(current) for current in source_currents.values())


def power(supplies):
    """Power drawn from supplies given as {name: (volts, source current)}, in watts."""
    if not supplies:
        raise SupplyError("no supply was given")
    total = 0.0
    for name, (volts, current) in supplies.items():
        if not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts <= 0:
            raise SupplyError(f"supply {name} has no valid voltage: {volts!r}")
        total += volts * drawn(current)
    return total
