"""Mismatch and corner run summaries"""

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sim_summary  # noqa: E402

CONFIG = ROOT / "signoff" / "amesar.toml"
POPULATION = ROOT / "tests" / "cases" / "population"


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


def copy_population(folder):
    # The benches' folders are kept under runs/, because .gitignore leaves out every folder named spec
    shutil.copytree(POPULATION / "runs", folder / "spec")
    shutil.copytree(POPULATION / "netlists", folder / "netlists")


def population(folder, document):
    return summarise(["population", str(folder), "--config", str(CONFIG), "--corners", "ss_cold,tt",
                      "--command", "make population", "--document", str(document)])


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


class Population(unittest.TestCase):
    def test_counts_and_failing_samples(self):
        # ss_cold sample 2 changes by 1.52 mV and sample 3 has no transitions, tt sample 2 steps by 2 codes at 512
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            copy_population(folder / "run")
            document = folder / "mc.rst"
            status, message = population(folder / "run", document)
            self.assertEqual(status, 0, message)
            text = document.read_text()
            print(text)
        ss_cold, tt = text.split("\ntt\n~~\n")
        self.assertRegex(ss_cold, r"(?m)^comparator_offset_change\s+offset_change_mv ≤ 1 mV\s+1\s+0$")
        self.assertRegex(ss_cold, r"(?m)^major_transitions_mismatch\s+code_step ≤ 1\s+0\s+1$")
        self.assertRegex(tt, r"(?m)^comparator_offset_change\s+offset_change_mv ≤ 1 mV\s+0\s+0$")
        self.assertRegex(tt, r"(?m)^major_transitions_mismatch\s+code_step ≤ 1\s+1\s+0$")
        self.assertIn("At ss_cold, sample 2 missed a limit, and sample 3 gave no value.", ss_cold)
        self.assertIn("At tt, sample 2 missed a limit.", tt)
        self.assertRegex(ss_cold, r"(?m)^3\s+0\.26\s+0\s+0\.35\s+0\.52\s+0\.61\s+no value\s+no value")
        self.assertRegex(tt, r"(?m)^2\s+0\.56\s+0\s+2\.15\s+2\.4\s+2\.71\s+2\s+1\s+1\s+2\s+1\s+1$")
        self.assertRegex(text, r"code_step\s+step_256\s+step_496\s+step_512\s+step_528\s+step_768")
        self.assertIn("checks major_transitions_mismatch only at ss_cold", text)
        self.assertIn("3 mismatch samples at each of ss_cold and tt on the extraction of comparator", text)

    def test_sections_are_kept_and_replaced(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            copy_population(folder / "population")
            make_run(folder / "mc", [[0, 0, 0], [1, 2.5, 1]], [0.4, 0.7])
            document = folder / "mc.rst"
            mc = ["mc", str(folder / "mc"), "--config", str(CONFIG), "--command", "make mc", "--document", str(document)]

            # Add the population after the mc section, then rerun both
            self.assertEqual(summarise(mc)[0], 0)
            self.assertEqual(population(folder / "population", document)[0], 0)
            first = document.read_text()
            self.assertEqual(population(folder / "population", document)[0], 0)
            self.assertEqual(document.read_text(), first)
            self.assertEqual(summarise(mc)[0], 0)
            text = document.read_text()
        self.assertEqual(text, first)
        self.assertEqual(text.count("Mismatch runs\n"), 1)
        self.assertEqual(text.count("This page is generated"), 1)
        self.assertEqual(text.count("\n.. population\n"), 1)
        self.assertEqual(text.count("Population of the offset and transitions"), 1)
        self.assertLess(text.index("The worst DC line error was 0.7 LSB"), text.index(".. population"))
        self.assertRegex(text, r"(?m)^2\s+comparator_offset\s+offset_change_mv 1\.5")

    def test_page_without_marker_is_kept(self):
        # A page written before the population section existed has the old head and no marker
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            copy_population(folder / "run")
            document = folder / "mc.rst"
            document.write_text("Mismatch run\n============\n\nThis page is generated by ``scripts/sim_summary.py`` "
                                "from the run's folder (``make mc``).\n\nThe comparator trip points were simulated.\n")
            self.assertEqual(population(folder / "run", document)[0], 0)
            text = document.read_text()
        self.assertTrue(text.startswith("Mismatch runs\n=============\n\nThis page is generated"))
        self.assertIn("``make population``", text)
        self.assertNotIn("(``make mc``).", text)
        self.assertLess(text.index("The comparator trip points were simulated."), text.index(".. population"))

    def test_unreadable_runs_fail(self):
        def no_bench(run):
            shutil.rmtree(run / "spec" / "adc_transitions")

        def no_sample(run):
            for folder in (run / "spec" / "comparator_offset").glob("tt_sample_*"):
                shutil.rmtree(folder)

        def unreadable_log(run):
            log = run / "spec" / "adc_transitions" / "tt_sample_1" / "post.log"
            log.unlink()
            log.mkdir()

        cases = [(shutil.rmtree, "values.csv"), (no_bench, "adc_transitions is missing"),
                 (no_sample, "no mismatch sample at tt"), (unreadable_log, "can't read")]
        for damage, reason in cases:
            with self.subTest(reason), tempfile.TemporaryDirectory() as name:
                folder = Path(name)
                copy_population(folder / "run")
                damage(folder / "run")
                document = folder / "mc.rst"
                document.write_text("Mismatch runs\n")
                status, message = population(folder / "run", document)
                self.assertEqual(status, 1)
                self.assertIn(reason, message)
                self.assertEqual(document.read_text(), "Mismatch runs\n")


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
