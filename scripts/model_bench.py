#!/usr/bin/env python3
"""Model benches: SNDR near Nyquist and agreement with the transistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_post  # noqa: E402
import ngspice_batch  # noqa: E402
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = ["model/tb_convert.sv", "model/amesar_model.sv", "rtl/sar_logic.sv"]

SINE_BIN = 509
SAMPLES = 1024
AMPLITUDE_DBFS = -0.5


class BenchError(RuntimeError):
    """A step of the bench failed, so no figure can be given."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(command, folder, log_name):
    """Run a step with its output in a log of its own, and fail with the log's tail."""
    print(f"model_bench: {' '.join(str(part) for part in command)}", flush=True)
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / log_name
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}:\n{tail}")
    return done.stdout


def make_parameters(folder):
    path = folder / "model_parameters.txt"
    run([sys.executable, ROOT / "scripts/model_params.py", path], folder, "model_params.log")
    print(f"model_bench: parameters in {path}", flush=True)
    return path


def compile_model(folder):
    """Compile the testbench, the model and the unchanged SAR logic with its clock-gating cells."""
    binary = folder / "tb_convert.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-s", "tb_convert", "-o", binary,
         *[ROOT / source for source in SOURCES],
         "-l", CELL_MODELS / "primitives.v", "-l", CELL_MODELS / "sky130_fd_sc_hd.v"], folder, "iverilog.log")
    return binary


def convert(binary, parameters, folder, name, *arguments):
    """Run the model and return the codes that it wrote."""
    codes = folder / f"{name}_codes.txt"
    codes.unlink(missing_ok=True)
    # Draw the comparator's noise from the mismatch sample's seed, or from seed 1 without mismatch
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    output = run(["vvp", "-n", binary, f"+model_parameters={parameters}", f"+model_seed={seed}",
                  f"+codes={codes}", *arguments],
                 folder, f"{name}.log")
    if "FATAL" in output or "ERROR" in output:
        raise BenchError(f"the model stopped, see {folder / (name + '.log')}")
    return codes


def sndr(folder):
    parameters = make_parameters(folder)
    binary = compile_model(folder)
    codes = convert(binary, parameters, folder, "sine", f"+sine_bin={SINE_BIN}", f"+samples={SAMPLES}",
                    f"+amplitude_dbfs={AMPLITUDE_DBFS}")
    return spectrum.figures(spectrum.read_codes(codes, SAMPLES), SINE_BIN)


def transistor_deck(header, netlist):
    """The adc_dc bench on the simulated cells, with the SPICE levels above them written in."""
    amesar = (ROOT / "analog/amesar.spice").read_text()
    rig = (ROOT / "benches/converter_rig.spice").read_text()
    bench = (ROOT / "benches/adc_dc.sp").read_text()
    drop = re.compile(r"^\.include\s.*$", re.M | re.I)
    parts = ["Amesar eight DC inputs on the transistors, for the model's agreement",
             f".include {header}", f".include {netlist}",
             drop.sub("", amesar), drop.sub("", rig).replace("$ROOT", str(ROOT)),
             drop.sub("", bench.split("\n", 1)[1])]
    return "\n".join(parts)


def transistor_codes(folder):
    deck = transistor_deck(Path(environment("SIGNOFF_HEADER")).resolve(), Path(environment("SIGNOFF_NETLIST")).resolve())
    text = ngspice_batch.run(deck, folder, "adc_dc", "model_bench")
    inputs, found = adc_post.series(text, "adc_vin"), adc_post.codes(text, "adc_code")
    adc_post.check_pulses(text, len(inputs))
    return inputs, found


def agreement(folder):
    parameters = make_parameters(folder)
    inputs, on_transistors = transistor_codes(folder)
    binary = compile_model(folder)
    listing = folder / "dc_inputs.txt"
    listing.write_text("".join(f"{volts:.6f}\n" for volts in inputs))
    codes = convert(binary, parameters, folder, "dc", f"+dc_inputs={listing}")
    on_model = spectrum.read_codes(codes, len(inputs))
    return compare(inputs, on_transistors, on_model)


def compare(inputs, on_transistors, on_model):
    """Per-input codes and the largest difference between the two."""
    if not len(inputs) == len(on_transistors) == len(on_model) or not on_model:
        raise BenchError(f"{len(inputs)} inputs, {len(on_transistors)} transistor codes and {len(on_model)} model codes")
    found = {}
    for index, (volts, transistor, model) in enumerate(zip(inputs, on_transistors, on_model), 1):
        found[f"input_v_{index}"] = volts
        found[f"transistor_code_{index}"] = transistor
        found[f"model_code_{index}"] = model
    found["code_error_lsb"] = max(abs(model - transistor) for transistor, model in zip(on_transistors, on_model))
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sndr", "agreement"])
    options = parser.parse_args(arguments)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        found = sndr(folder) if options.bench == "sndr" else agreement(folder)
    except (BenchError, ngspice_batch.SimulationError, spectrum.SpectrumError, adc_post.LogError) as error:
        print(f"model_bench: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
