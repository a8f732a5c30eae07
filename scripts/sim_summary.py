#!/usr/bin/env python3
"""Mismatch and corner run summaries"""

import argparse
import csv
import datetime
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
CM_NAMES = ("0p3", "0p6", "0p9")
LSB_MV = 2.4 / 1024 * 1e3


class SummaryError(ValueError):
    """A run folder or configuration that the summary can't read."""


def netlists(out):
    """Words for the netlists that signoff simulated: an extracted cell's netlist has no .schematic in its name."""
    folder = out / "netlists"
    if not folder.is_dir():
        raise SummaryError(f"{folder} is missing, so the run's netlists are unknown")
    extracted = sorted(path.stem for path in folder.glob("*.spice") if not path.stem.endswith(".schematic"))
    drawn = sorted(path.stem.removesuffix(".schematic") for path in folder.glob("*.schematic.spice"))
    if not extracted and not drawn:
        raise SummaryError(f"{folder} holds no netlist")
    parts = []
    if extracted:
        parts.append("the extraction of " + ", ".join(extracted))
    if drawn:
        parts.append("the schematic of " + ", ".join(drawn))
    return "on " + " and ".join(parts)


def figures(folder):
    """{name: value} printed by a run's deck and post script, the last value of each name."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                try:
                    value = float(match[2])
                except ValueError:
                    continue
                if math.isfinite(value):
                    found[match[1].lower()] = value
    return found


def rows(config):
    """{row name: row} of a configuration and every file that it includes."""
    found, seen, pending = {}, set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SummaryError(f"can't read {path}: {error}") from None
        for row in data.get("spec", []):
            found[row["name"]] = row
        if "include" in data:
            pending += [Path(name) for name in ([data["include"]] if isinstance(data["include"], str) else data["include"])]
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def misses(row, value):
    if value is None or not math.isfinite(value):
        return True
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def table(header, body):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def number(value, digits=3):
    return "no value" if value is None else f"{value:.{digits}g}"


def samples(out, bench):
    """{sample index: figures} of every mismatch run of a bench."""
    folder = out / "spec" / bench
    if not folder.is_dir():
        raise SummaryError(f"{folder} is missing, so the bench {bench} did not run")
    found = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if match:
            found[int(match["index"])] = figures(run)
    if not found:
        raise SummaryError(f"{folder} holds no mismatch sample")
    return found


def sigma(values):
    return statistics.stdev(values) if len(values) > 1 else math.nan


def mc_document(out, config, command, when):
    limits = rows(config)
    offset_rows = [limits[name] for name in ("comparator_offset_change", "comparator_hysteresis")]
    line_row = limits["dc_linearity_mismatch"]
    offsets, lines = samples(out, "comparator_offset"), samples(out, "adc_dc")
    print(f"mc_summary: {len(offsets)} comparator_offset samples, {len(lines)} adc_dc samples", flush=True)

    failing = []
    for index, found in sorted(offsets.items()):
        checked = [(row, found.get(row["figure"].split(".")[1])) for row in offset_rows]
        if any(misses(row, value) for row, value in checked):
            failing.append([index, "comparator_offset",
                            ", ".join(f"{row['figure'].split('.')[1]} {number(value)}" for row, value in checked)
                            + "".join(f", offset_mv_cm_{cm} {number(found.get(f'offset_mv_cm_{cm}'))}" for cm in CM_NAMES)])
    for index, found in sorted(lines.items()):
        value = found.get("line_error_lsb")
        if misses(line_row, value):
            codes = " ".join(str(int(found[f"adc_code_{k}"])) for k in range(1, 9) if f"adc_code_{k}" in found)
            failing.append([index, "adc_dc", f"line_error_lsb {number(value)}, valid_count {number(found.get('valid_count'))}, codes {codes or 'none'}"])

    def statistics_row(title, name, in_lsb):
        values = [found[name] for found in offsets.values() if name in found]
        if not values:
            return [title, 0, "no value", "no value", "no value" if in_lsb else ""]
        return [title, len(values), number(statistics.fmean(values)), number(sigma(values)),
                number(sigma(values) / LSB_MV) if in_lsb else ""]

    statistics_rows = [statistics_row(f"offset at CM {cm.replace('p', '.')} V", f"offset_mv_cm_{cm}", True)
                       for cm in CM_NAMES]
    statistics_rows += [statistics_row(name, name, False) for name in ("offset_change_mv", "hysteresis_lsb")]
    line_values = {index: found["line_error_lsb"] for index, found in lines.items() if "line_error_lsb" in found}
    worst_index = max(line_values, key=line_values.get) if line_values else None

    text = ["Mismatch run", "============", "",
            "This page is generated by ``scripts/sim_summary.py`` from the run's folder (``make mc``).", "",
            f"The comparator trip points and the converter's DC line were simulated with {len(offsets)} and {len(lines)} "
            f"mismatch samples at tt {netlists(out)}. Each sample is one fixed seed, so a rerun of the same command "
            "gives the same draws.", "",
            "The run was made with this command on " + when + ":", "", ".. code-block:: sh", "", f"   {command}", "",
            "Results", "-------", "",
            "The offset is the mean of the trip points after a high and after a low decision at each common mode (CM). "
            f"The LSB is {LSB_MV:.3f} mV.", ""]
    text += table(["Figure", "Samples", "Mean", "Sigma", "Sigma (LSB)"], statistics_rows)
    if worst_index is None:
        text += ["", "No adc_dc sample gave a line error.", ""]
    else:
        text += ["", f"The worst DC line error was {number(line_values[worst_index])} LSB in sample {worst_index}, "
                 f"against {limit_text(line_row)} LSB.", ""]
    text += ["Failing samples", "---------------", ""]
    rules = ", ".join(f"{row['name']} {limit_text(row)} {row.get('unit', '')}".rstrip() for row in (*offset_rows, line_row))
    if failing:
        text += [f"These samples missed a row ({rules}) or gave no value.", ""]
        text += table(["Sample", "Bench", "Figures"], failing)
    else:
        text += [f"Every sample met its rows ({rules}).", ""]
    return "\n".join(line for line in text) + "\n", len(failing)


def corner_values(out):
    """{(row, corner): [values]} from the run's values.csv."""
    path = out / "spec" / "values.csv"
    if not path.exists():
        raise SummaryError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                corner = record["where"].split()[0]
                found.setdefault((record["row"], corner), []).append(float(record["value"]))
            except (KeyError, ValueError, IndexError, AttributeError):
                raise SummaryError(f"{path} holds a garbled line: {record}") from None
    return found


def worst(row, values):
    """The value that decides the row: the largest against a max, the smallest against a min."""
    if not values:
        return None
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values, key=abs)


def corners_document(out, config, command, when, corners, log):
    limits = rows(config)
    values = corner_values(out)
    reported = set(re.findall(r"(?m)^row (\w+),", log)) | {row for row, _ in values}
    unknown = sorted(reported - set(limits))
    if unknown:
        raise SummaryError(f"rows {unknown} are not in {config}")
    names = sorted(reported, key=list(limits).index)
    print(f"corners_summary: {len(names)} rows at {len(corners)} corners", flush=True)
    body, failing = [], []
    for name in names:
        row = limits[name]
        bounded = "min" in row or "max" in row
        kind = " (stretch)" if row.get("stretch") else ""
        cells = []
        for corner in corners:
            value = worst(row, values.get((name, corner), []))
            missed = bounded and misses(row, value)
            cells.append(number(value) + (" (miss)" if missed and value is not None else ""))
            if value is None:
                failing.append([name, corner, "no value"])
            elif missed:
                failing.append([name + kind, corner, f"{number(value)} {row.get('unit', '')} against {limit_text(row)}".strip()])
        body.append([name, f"{limit_text(row)} {row.get('unit', '')}".strip() + kind, *cells])
    broken = sorted({line.strip() for line in log.splitlines() if re.match(r"^\w+ [\w.,=]+(?: mismatch)?: (?![a-z_]\w*=)", line)})

    text = ["Corner run", "==========", "",
            "This page is generated by ``scripts/sim_summary.py`` from the run's folder (``make corners``).", "",
            "The shortest bench of each block (comparator, sampler, dac_settle), the comparator's stress bench "
            "(comparator_stress) and the whole converter on eight DC "
            f"inputs (adc_dc) were simulated {netlists(out)}, without mismatch, at the skewed process corners and at "
            "the crossings of the supply and temperature ranges, which are not sign-off corners. The corners are "
            "defined in ``signoff/corners/amesar_corners.toml``.", "",
            "The run was made with this command on " + when + ":", "", ".. code-block:: sh", "", f"   {command}", "",
            "Results", "-------", "",
            "Each row keeps the limit it has at the sign-off corners. A row that prints several figures at a corner "
            "shows the one nearest its limit, and a figure that misses the limit is marked. A stretch row gates "
            "nothing.", ""]
    text += table(["Row", "Limit", *corners], body)
    text += ["", "Failures", "--------", ""]
    if failing or broken:
        text += ["These figures missed their limit or were not measured.", ""]
        if failing:
            text += table(["Row", "Corner", "Figure"], failing)
        if broken:
            text += ["", "These runs failed:", ""] + [f"* ``{line}``" for line in broken]
    else:
        text += ["Every figure met its limit at every corner."]
    return "\n".join(text) + "\n", len(failing) + len(broken)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["mc", "corners"])
    parser.add_argument("out", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("--config", default="signoff/amesar.toml")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--corners", default="", help="corners in order, with commas between them")
    parser.add_argument("--log", type=Path, help="what signoff sim printed")
    parser.add_argument("--document", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        stamp = options.out / "spec" / "values.csv"
        if not stamp.exists():
            raise SummaryError(f"{stamp} is missing, so the run did not finish")
        when = datetime.datetime.fromtimestamp(stamp.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        if options.kind == "mc":
            text, count = mc_document(options.out, options.config, options.command, when)
        else:
            corners = [corner for corner in options.corners.split(",") if corner]
            if not corners:
                raise SummaryError("no corners given")
            log = options.log.read_text() if options.log else ""
            text, count = corners_document(options.out, options.config, options.command, when, corners, log)
    except (OSError, KeyError, SummaryError) as error:
        print(f"error: {options.kind} summary: {error}", file=sys.stderr)
        return 1
    options.document.write_text(text)
    print(f"{options.kind} summary: {count} failures written to {options.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
