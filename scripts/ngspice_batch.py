#!/usr/bin/env python3
"""ngspice batch runs"""

import re
import subprocess

# Lines that void a run
FAILED = re.compile(r"(?im)^\s*(?:error\b.*|fatal\b.*|.*timestep too small.*|.*singular matrix.*"
                    r"|\.?meas\w*\s+\w+\s+\S+.*failed!.*)$")


class SimulationError(RuntimeError):
    """An ngspice run failed or printed no figure."""


def failures(text):
    return FAILED.findall(text)


def run(deck, folder, name, who):
    """Write NAME.sp into folder, run it with its log in NAME.log, and return what ngspice printed."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"{who}: ngspice {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path.name}, see {name}.log")
    failed = failures(log)
    if failed:
        raise SimulationError(f"ngspice on {path.name}: {failed[0].strip()}")
    return done.stdout
