#!/usr/bin/env python3
"""Tests of the model benches and of the model's top-plate load"""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

TYPICAL = ROOT / "tests/cases/model_typical_parameters.txt"
INPUTS = [-1.1, -0.785714, -0.471429, -0.157143, 0.157143, 0.471429, 0.785714, 1.1]

# Codes of the eight DC inputs on the transistors at tt, from the adc_dc bench of signoff run signoff/amesar.toml
TRANSISTOR_CODES_TT = [34, 171, 307, 443, 579, 716, 852, 988]


class Compare(unittest.TestCase):

    def test_largest_difference_either_sign(self):
        found = model_bench.compare([0.1, 0.2, 0.3], [10, 20, 30], [11, 17, 30])
        self.assertEqual(found["code_error_lsb"], 3)
        found = model_bench.compare([0.1, 0.2, 0.3], [11, 17, 30], [10, 20, 30])
        self.assertEqual(found["code_error_lsb"], 3)
        self.assertEqual(found["model_code_2"], 20)
        self.assertEqual(found["transistor_code_2"], 17)
        self.assertEqual(found["input_v_3"], 0.3)

    def test_equal_codes(self):
        self.assertEqual(model_bench.compare([0.1], [5], [5])["code_error_lsb"], 0)

    def test_unequal_lengths_fail(self):
        for inputs, transistors, model in [([0.1, 0.2], [1, 2], [1]), ([0.1], [1, 2], [1, 2]), ([], [], [])]:
            with self.subTest(inputs=inputs), self.assertRaises(model_bench.BenchError):
                model_bench.compare(inputs, transistors, model)


class TransistorDeck(unittest.TestCase):

    def test_deck_uses_the_simulated_cells(self):
        deck = model_bench.transistor_deck(Path("/run/header.spice"), Path("/run/cells.spice"))
        includes = re.findall(r"^\.include\s+(\S+)", deck, re.M | re.I)
        self.assertEqual(includes, ["/run/header.spice", "/run/cells.spice"])
        self.assertNotIn("$ROOT", deck)
        self.assertIn(str(ROOT / "build/rtl/sar_logic.vvp"), deck)
        self.assertEqual(len(re.findall(r"^\.subckt amesar\b", deck, re.M)), 1)
        self.assertEqual(len(re.findall(r"^\.subckt comparator\b", deck, re.M)), 0)
        self.assertTrue(deck.rstrip().endswith(".end"))
        self.assertIn("tran 1n 82u", deck)

    def test_unset_environment_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            self.assertEqual(model_bench.main(["sndr"]), 1)
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


class TopPlateLoad(unittest.TestCase):
    """The DAC weights must carry the top plate's other loads, or the codes at the ends move by several LSB."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.binary = model_bench.compile_model(cls.folder)

    def codes(self, parameters, name):
        listing = self.folder / "inputs.txt"
        listing.write_text("".join(f"{volts}\n" for volts in INPUTS))
        os.environ["SIGNOFF_SEED"] = "1"
        path = model_bench.convert(self.binary, parameters, self.folder, name, f"+dc_inputs={listing}")
        return [int(line) for line in path.read_text().split()]

    def test_typical_model_meets_the_transistors(self):
        codes = self.codes(TYPICAL, "typical")
        print(f"model codes at tt {codes}, transistors {TRANSISTOR_CODES_TT}")
        self.assertLessEqual(max(abs(a - b) for a, b in zip(codes, TRANSISTOR_CODES_TT)), 1)

    def test_model_without_top_plate_load_misses(self):
        text = TYPICAL.read_text()
        unloaded = re.sub(r"^(top_load_ratio_[pn])\s+\S+", r"\1 0", text, flags=re.M)
        self.assertNotEqual(text, unloaded)
        parameters = self.folder / "unloaded.txt"
        parameters.write_text(unloaded)
        codes = self.codes(parameters, "unloaded")
        error = max(abs(a - b) for a, b in zip(codes, TRANSISTOR_CODES_TT))
        print(f"model codes without the top-plate load {codes}, {error} LSB from the transistors")
        self.assertGreaterEqual(error, 4)


if __name__ == "__main__":
    unittest.main()
