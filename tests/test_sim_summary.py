"""Mismatch and corner run summaries"""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sim_summary  # noqa: E402

CONFIG = ROOT / "signoff" / "amesar.toml"


def write_run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def write_netlists(folder, extracted=("comparator",), schematic=("dac", "sampler")):
    for cell in extracted:
        write_run(folder / "netlists", f"{cell}.spice", "* extracted\n")
    for cell in schematic:
        write_run(folder / "netlists", f"{cell}.schematic.spice", "* schematic\n")


def offset_log(offsets, change=None, hysteresis=0.01):
    lines = [f"offset_mv_cm_{cm} = {value}" for cm, value in zip(sim_summary.CM_NAMES, offsets)]
    change = max(offsets) - min(offsets) if change is None else change
    return "\n".join(lines + [f"offset_change_mv = {change}", f"hysteresis_lsb = {hysteresis}"]) + "\n"


def make_run(folder, offsets, line_errors):
    for index, values in enumerate(offsets, 1):
        write_run(folder / "spec" / "comparator_offset" / f"tt_sample_{index}", "run.log", offset_log(values))
    for index, error in enumerate(line_errors, 1):
        run = folder / "spec" / "adc_dc" / f"tt_sample_{index}"
        write_run(run, "run.log", "valid_count = 8\n" + "".join(f"adc_code_{k} = {100 * k}\n" for k in range(1, 9)))
        if error is not None:
            write_run(run, "post.log", f"line_error_lsb = {error}\n")
    write_run(folder / "spec", "values.csv", "row,where,value,unit,netlist\n")
    write_netlists(folder)


def summarise(arguments):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = sim_summary.main(arguments)
    return status, err.getvalue()


class Mismatch(unittest.TestCase):
    def test_sigma_worst_and_failures(self):
        # Offsets at CM 0.3 of 1, 2 and 3 mV have a sigma of exactly 1 mV; sample 2 changes by 1.5 mV over CM
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            make_run(folder, [[1, 1.2, 1.1], [2, 0.9, 0.5], [3, 3.1, 2.9]], [0.4, 1.3, 0.6])
            document = folder / "mc.rst"
            status, message = summarise(["mc", str(folder), "--config", str(CONFIG), "--command", "make mc",
                                         "--document", str(document)])
            self.assertEqual(status, 0, message)
            text = document.read_text()
            print(text)
        self.assertRegex(text, r"offset at CM 0\.3 V\s+3\s+2\s+1\s+0\.427")
        self.assertIn("at tt on the extraction of comparator and the schematic of dac, sampler.", text)
        self.assertIn("The worst DC line error was 1.3 LSB in sample 2", text)
        self.assertRegex(text, r"(?m)^2\s+comparator_offset\s+offset_change_mv 1\.5")
        self.assertRegex(text, r"(?m)^2\s+adc_dc\s+line_error_lsb 1\.3")
        self.assertNotRegex(text, r"(?m)^[13]\s+(comparator_offset|adc_dc)")

    def test_worst_line_in_either_order(self):
        for errors, worst in (([0.9, 0.2], 1), ([0.2, 0.9], 2)):
            with tempfile.TemporaryDirectory() as name:
                folder = Path(name)
                make_run(folder, [[0, 0, 0], [0, 0, 0]], errors)
                document = folder / "mc.rst"
                summarise(["mc", str(folder), "--config", str(CONFIG), "--command", "make mc", "--document", str(document)])
                self.assertIn(f"The worst DC line error was 0.9 LSB in sample {worst}", document.read_text())

    def test_sample_without_figures_is_a_failure(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            make_run(folder, [[0, 0, 0]], [None])
            document = folder / "mc.rst"
            summarise(["mc", str(folder), "--config", str(CONFIG), "--command", "make mc", "--document", str(document)])
            self.assertRegex(document.read_text(), r"(?m)^1\s+adc_dc\s+line_error_lsb no value")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            status, message = summarise(["mc", name, "--config", str(CONFIG), "--command", "make mc",
                                         "--document", str(Path(name) / "mc.rst")])
            self.assertEqual(status, 1)
            self.assertIn("values.csv", message)
            write_run(Path(name) / "spec", "values.csv", "row,where,value,unit,netlist\n")
            status, message = summarise(["mc", name, "--config", str(CONFIG), "--command", "make mc",
                                         "--document", str(Path(name) / "mc.rst")])
            self.assertEqual(status, 1)
            self.assertIn("comparator_offset", message)


    def test_missing_netlists_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            make_run(folder, [[0, 0, 0]], [0.4])
            for path in (folder / "netlists").iterdir():
                path.unlink()
            status, message = summarise(["mc", name, "--config", str(CONFIG), "--command", "make mc",
                                         "--document", str(folder / "mc.rst")])
            self.assertEqual(status, 1)
            self.assertIn("holds no netlist", message)


class Corners(unittest.TestCase):
    def test_misses_and_missing_values(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_run(folder / "spec", "values.csv", "row,where,value,unit,netlist\n"
                      "dc_linearity,sf,0.4,LSB,schematic\ndc_linearity,fs,2.5,LSB,schematic\n"
                      "comparator_decision_time,sf,4.1,ns,schematic\ncomparator_decision_time,fs,3.9,ns,schematic\n")
            write_netlists(folder, extracted=(), schematic=("comparator", "dac", "sampler"))
            document = folder / "corners.rst"
            status, message = summarise(["corners", str(folder), "--config", str(CONFIG), "--corners", "sf,fs,ss_hot_low",
                                         "--command", "make corners", "--document", str(document)])
            self.assertEqual(status, 0, message)
            text = document.read_text()
            print(text)
        self.assertRegex(text, r"dc_linearity\s+≤ 2 LSB\s+0\.4\s+2\.5 \(miss\)\s+no value")
        self.assertRegex(text, r"(?m)^dc_linearity\s+fs\s+2\.5 LSB against ≤ 2")
        self.assertRegex(text, r"(?m)^comparator_decision_time\s+ss_hot_low\s+no value")
        self.assertIn("simulated on the schematic of comparator, dac, sampler, without mismatch", text)

    def test_worst_of_several_and_failed_runs(self):
        # Ten decision times at one corner: the largest counts, whichever order they come in
        for times in ([4.1, 21.5, 3.9], [21.5, 3.9, 4.1]):
            with tempfile.TemporaryDirectory() as name:
                folder = Path(name)
                write_run(folder / "spec", "values.csv", "row,where,value,unit,netlist\n" + "".join(
                    f"comparator_decision_time,sf,{value},ns,schematic\n" for value in times))
                write_netlists(folder)
                log = folder / "sim.log"
                log.write_text("comparator sf: decision_ns=4.1, energy_fj=300\n"
                               "sampler sf: the post of bench sampler exited with 1: error: no waveform\n"
                               "row comparator_decision_time, missed on the schematic: 21.5 ns (at most 20) at sf\n"
                               "row sampler_droop, not measured: 1 of 1 runs gave no value\n")
                document = folder / "corners.rst"
                status, message = summarise(["corners", str(folder), "--config", str(CONFIG), "--corners", "sf",
                                             "--log", str(log), "--command", "make corners", "--document", str(document)])
                self.assertEqual(status, 0, message)
                text = document.read_text()
            self.assertRegex(text, r"(?m)^comparator_decision_time\s+sf\s+21\.5 ns against ≤ 20")
            self.assertRegex(text, r"(?m)^sampler_droop\s+sf\s+no value")
            self.assertIn("``sampler sf: the post of bench sampler exited with 1", text)
            self.assertNotIn("``comparator sf:", text)

    def test_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as name:
            write_run(Path(name) / "spec", "values.csv", "row,where,value,unit,netlist\ndc_linearity,sf,0.4.1,LSB,schematic\n")
            status, message = summarise(["corners", name, "--config", str(CONFIG), "--corners", "sf", "--command", "x",
                                         "--document", str(Path(name) / "corners.rst")])
            self.assertEqual(status, 1)
            self.assertIn("garbled", message)


if __name__ == "__main__":
    unittest.main()
