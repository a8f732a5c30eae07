#!/usr/bin/env python3
"""Write the datasheet and its plots from the last signoff run of the converter"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/amesar.toml"
TEMPLATE = ROOT / "doc/datasheet.in.md"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMON_MODES = ["0p3", "0p6", "0p9"]

# Kit and design constants of the FIA equations
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
RESERVOIR_F = 150e-15
OUTPUT_LOAD_F = 30e-15
SLOPE_FACTOR = 1.3

SOURCES = {"sndr": "model", "model_agreement": "model and converter", "logic_bench": "RTL and model",
           "logic_reset": "RTL", "flow": "routed layout", "sampler": "schematic", "dac_settle": "schematic"}


class DatasheetError(RuntimeError):
    """The run lacks a report, a log or a figure that the datasheet needs."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def figure(text, name, where):
    """The last value printed as NAME = value."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise DatasheetError(f"{where} has no figure {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise DatasheetError(f"{name} in {where} is {found[-1]!r}, not a number") from None
    if math.isnan(value):
        raise DatasheetError(f"{name} in {where} is nan")
    return value


def run_log(run, bench, corner):
    folder = run / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (folder / name).exists():
            return folder / name, read(folder / name)
    raise DatasheetError(f"{folder} holds no log")


# Configuration and run

def spec_rows():
    """Every row of the configuration and its included limits, in order."""
    config = tomllib.loads(read(CONFIG))
    rows = []
    for include in [config.get("include")] if config.get("include") else []:
        rows += tomllib.loads(read(ROOT / include)).get("spec", [])
    return rows + config.get("spec", [])


def corner_settings():
    config = tomllib.loads(read(CONFIG))
    limits = tomllib.loads(read(ROOT / config["include"]))
    return {corner["name"]: corner for corner in limits["corner"]}


def values_by_row(run):
    rows = {}
    with open(run / "spec/values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    return rows


def statuses(run):
    report = json.loads(read(run / "report.json"))
    items = report["checks"].get("spec", {}).get("items", [])
    return report, {item["name"]: item for item in items}


def run_name(run):
    report = run / "report.json"
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(report.stat().st_mtime))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    revision = commit.stdout.strip() if commit.returncode == 0 else "an unknown revision"
    return f"`signoff run signoff/amesar.toml` of {stamp}, checked out at {revision}"


def source(run, bench):
    """Whether a bench simulated the drawn comparator's extraction, the schematics or the model."""
    if bench in SOURCES:
        return SOURCES[bench]
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return "schematic"
    extracted = "extracted by Magic" in read(cells[0])
    if bench.startswith("adc_"):
        return "converter, extracted comparator" if extracted else "converter, schematic"
    return "extracted" if extracted else "schematic"


# Tables

def number(value):
    value = float(value)
    if value == int(value) and abs(value) < 1e4:
        return str(int(value)).replace("-", "−")
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}".replace("-", "−")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"≤ {row['max']}{unit}"
    if "min" in row:
        return f"≥ {row['min']}{unit}"
    return "reported"


def corner_cell(row, records):
    """The worst value of one corner, with the sample count or the crossing that it covers."""
    if not records:
        return ""
    values = [float(record["value"]) for record in records]
    if "max" in row:
        worst = max(values)
    elif "min" in row:
        worst = min(values)
    else:
        low, high = min(values), max(values)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    notes = []
    samples = sum("sample" in record["where"] for record in records)
    if samples:
        notes.append(f"worst of {samples} samples")
    crossings = {tuple(record["where"].split()[1:]) for record in records if "=" in record["where"]}
    notes += sorted(crossing_text(crossing) for crossing in crossings)
    return number(worst) + (f" ({'; '.join(notes)})" if notes else "")


def crossing_text(settings):
    """temp=85 vdd=1.62 as 85 C, 1.62 V."""
    words = []
    for setting in settings:
        key, _, value = setting.partition("=")
        words.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(key, f"{key} {value}"))
    return ", ".join(words)


def status_text(row, item, records):
    if row.get("stretch"):
        if not records:
            return "stretch, not run"
        values = [float(record["value"]) for record in records]
        if "max" in row:
            return "stretch, " + ("met" if max(values) <= row["max"] else "missed")
        if "min" in row:
            return "stretch, " + ("met" if min(values) >= row["min"] else "missed")
        return "reported"
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return "open, listed in signoff/pending"
    return "failed"


def characteristics(run):
    values = values_by_row(run)
    _, items = statuses(run)
    lines = ["| Characteristic | Limit | Source | tt | ss_cold | ff_hot | Status |",
             "|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        records = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        cells = [corner_cell(row, [record for record in records if record["where"].split()[0] == corner])
                 for corner in CORNERS]
        lines.append(f"| {row['about']} | {limit_text(row)} | {source(run, bench)} | "
                     + " | ".join(cells) + f" | {status_text(row, items.get(row['name']), records)} |")
    return "\n".join(lines)


# Figures of the benches

def decision_times(run, corner):
    """Slower of the +1 and -1 mV decision times at each CM."""
    path, text = run_log(run, "comparator", corner)
    times = {}
    case = None
    for line in text.splitlines():
        named = re.match(r"\s*energy_fj_(pos|neg)_(0p\d+)\s*=", line)
        if named:
            case = named[2]
            continue
        timed = re.match(r"\s*decision_ns\s*=\s*(\S+)", line)
        if timed and case:
            times[case] = max(times.get(case, 0.0), float(timed[1]))
            case = None
    if len(times) < 3:
        raise DatasheetError(f"{path} holds decision times for {len(times)} common modes")
    return {float(key.replace("p", ".")): value for key, value in sorted(times.items())}


def fia_figures(run, corner):
    """Reservoir droop over the integration, gain and noise at each CM, from the comparator benches."""
    path, bench = run_log(run, "comparator", corner)
    noise_path, noise = run_log(run, "comparator_noise", corner)
    found = {}
    for mode in COMMON_MODES:
        droops = [figure(bench, f"reservoir_after_share_{sign}_{mode}", path)
                  - figure(bench, f"reservoir_at_latch_{sign}_{mode}", path) for sign in ("pos", "neg")]
        found[mode] = {"droop": sum(droops) / 2,
                       "gain": figure(noise, f"fia_gain_cm_{mode}", noise_path),
                       "noise_uv": figure(noise, f"fia_noise_uv_cm_{mode}", noise_path),
                       "total_uv": figure(noise, f"noise_uv_cm_{mode}", noise_path)}
    return found


def fia_prediction(charge, gain, celsius):
    """Equations (7) and (8) in weak inversion, and the G_m/I_D that makes (7) give the simulated gain."""
    kelvin = celsius + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    weak = 1 / (SLOPE_FACTOR * thermal)
    effective = gain * OUTPUT_LOAD_F / (2 * charge)

    def noise_uv(transconductance_ratio):
        return math.sqrt(2 * SLOPE_FACTOR * BOLTZMANN * kelvin / charge / transconductance_ratio) * 1e6

    return {"gain_weak": 2 * charge * weak / OUTPUT_LOAD_F, "gm_id": effective,
            "noise_weak_uv": noise_uv(weak), "noise_effective_uv": noise_uv(effective)}


def fia_table(run):
    settings = corner_settings()
    lines = ["| Corner | CM | C_RES·ΔV_S | Gain (7), weak inversion | Gain, simulated | G_m/I_D that gives it "
             "| FIA noise (8), weak inversion | FIA noise (8) at that G_m/I_D | FIA noise, estimate |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for mode, found in fia_figures(run, corner).items():
            charge = RESERVOIR_F * found["droop"]
            predicted = fia_prediction(charge, found["gain"], settings[corner]["temp"])
            lines.append(f"| {corner} | {mode.replace('p', '.')} V | {charge * 1e15:.1f} fC "
                         f"| {predicted['gain_weak']:.0f} | {found['gain']:.1f} | {predicted['gm_id']:.1f} /V "
                         f"| {predicted['noise_weak_uv']:.0f} µV | {predicted['noise_effective_uv']:.0f} µV "
                         f"| {found['noise_uv']:.0f} µV |")
    return "\n".join(lines)


def agreement(run, corner):
    path, text = run_log(run, "model_agreement", corner)
    points = []
    for index in range(1, 9):
        points.append((figure(text, f"input_v_{index}", path), figure(text, f"transistor_code_{index}", path),
                       figure(text, f"model_code_{index}", path)))
    return points


def agreement_table(run):
    lines = ["| Input | " + " | ".join(f"{corner} transistors / model" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    columns = [agreement(run, corner) for corner in CORNERS]
    for index in range(8):
        cells = [f"{int(column[index][1])} / {int(column[index][2])}" for column in columns]
        lines.append(f"| {number(columns[0][index][0])} V | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sine_codes(run):
    folder = run / "spec/sndr/tt_sample_1"
    return spectrum.read_codes(folder / "sine_codes.txt", 1024)


# Plots

def plots(run, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []

    def save(figure_handle, name):
        path = folder / name
        figure_handle.tight_layout()
        figure_handle.savefig(path, dpi=80, metadata={"Software": "scripts/datasheet.py"})
        pyplot.close(figure_handle)
        written.append(path)

    def corner_plot(curves, xlabel, ylabel, name, limits=()):
        """One curve a corner, from {corner: (xs, ys)}."""
        handle, axes = pyplot.subplots(figsize=(5, 3.2))
        for corner, (xs, ys) in curves.items():
            axes.plot(xs, ys, marker="o", label=corner)
        for level in limits:
            axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.legend()
        axes.grid(alpha=0.3)
        save(handle, name)

    # Decision time against CM
    times = {corner: decision_times(run, corner) for corner in CORNERS}
    corner_plot({corner: (list(found), list(found.values())) for corner, found in times.items()},
                "Input common mode (V)", "Decision time at 1 mV (ns)", "datasheet_decision_time.png")

    # Code error of the eight DC inputs
    points = {corner: agreement(run, corner) for corner in CORNERS}
    corner_plot({corner: ([point[0] for point in found], [point[2] - point[1] for point in found])
                 for corner, found in points.items()},
                "Differential input (V)", "Model minus transistor code (LSB)", "datasheet_code_error.png", (-1, 1))

    # Noise against CM
    noise = {corner: fia_figures(run, corner) for corner in CORNERS}
    corner_plot({corner: ([float(mode.replace("p", ".")) for mode in found], [value["total_uv"] for value in found.values()])
                 for corner, found in noise.items()},
                "Input common mode (V)", "Input-referred noise, estimate (µV rms)", "datasheet_noise.png")

    # Model spectrum
    codes = sine_codes(run)
    power = spectrum.power_spectrum(codes)
    full_scale = (2 ** (spectrum.BITS - 1) * len(codes) / 2) ** 2
    handle, axes = pyplot.subplots(figsize=(5, 3.2))
    bins = range(1, len(power))
    axes.plot([100 * index / len(codes) for index in bins],
              [10 * math.log10(max(power[index], 1e-3) / full_scale) for index in bins], linewidth=0.7)
    found = spectrum.figures(codes, 509)
    axes.set_title(f"Model at tt, sample 1: SNDR {found['sndr_db']:.1f} dB, SFDR {found['sfdr_db']:.1f} dB",
                   fontsize=9)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    save(handle, "datasheet_spectrum.png")
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the folder of the signoff run, build/signoff/amesar")
    parser.add_argument("--document", type=Path, required=True)
    parser.add_argument("--plots", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        run = options.run.resolve()
        report, _ = statuses(run)
        print(f"datasheet: reading {run} (verdict {report.get('verdict')})", flush=True)
        fields = {"run": run_name(run), "characteristics": characteristics(run), "fia": fia_table(run),
                  "agreement": agreement_table(run)}
        text = read(TEMPLATE)
        for key, value in fields.items():
            marker = "{{" + key + "}}"
            if marker not in text:
                raise DatasheetError(f"the template has no {marker}")
            text = text.replace(marker, value)
        left = re.findall(r"\{\{\w+\}\}", text)
        if left:
            raise DatasheetError(f"the template asks for {', '.join(left)}, which the generator does not write")
        written = plots(run, options.plots)
    except (DatasheetError, spectrum.SpectrumError, KeyError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}")
        return 1
    header = "<!-- Generated by scripts/datasheet.py from doc/datasheet.in.md and the last signoff run. -->\n\n"
    options.document.write_text(header + text)
    print(f"datasheet: wrote {options.document}")
    for path in written:
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
