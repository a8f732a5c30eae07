#!/usr/bin/env python3
"""Tests of the datasheet generator's readings"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

COMPARATOR_LOG = """energy_fj_pos_0p3 = 1216.79
decision_ns = 7.264
energy_fj_neg_0p3 = 1208.22
decision_ns = 7.361
energy_fj_pos_0p6 = 1200.0
decision_ns = 7.5
energy_fj_neg_0p6 = 1200.0
decision_ns = 7.4
energy_fj_pos_0p9 = 1200.0
decision_ns = 7.9
energy_fj_neg_0p9 = 1200.0
decision_ns = 7.8
energy_fj_pos_fs = 1300.0
decision_fs_ns_pos_fs = 3.0
"""


def run_folder(bench, corner, text, name="run.log"):
    folder = Path(tempfile.mkdtemp())
    (folder / "spec" / bench / corner).mkdir(parents=True)
    (folder / "spec" / bench / corner / name).write_text(text)
    return folder


class Readings(unittest.TestCase):

    def test_slower_sign_at_each_common_mode(self):
        found = datasheet.decision_times(run_folder("comparator", "tt", COMPARATOR_LOG), "tt")
        self.assertEqual(found, {0.3: 7.361, 0.6: 7.5, 0.9: 7.9})

    def test_sign_order_does_not_matter(self):
        swapped = COMPARATOR_LOG.replace("decision_ns = 7.5", "decision_ns = X").replace(
            "decision_ns = 7.4", "decision_ns = 7.5").replace("decision_ns = X", "decision_ns = 7.4")
        found = datasheet.decision_times(run_folder("comparator", "tt", swapped), "tt")
        self.assertEqual(found[0.6], 7.5)

    def test_missing_log_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.decision_times(Path(tempfile.mkdtemp()), "tt")

    def test_too_few_common_modes_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.decision_times(run_folder("comparator", "tt", COMPARATOR_LOG[:90]), "tt")

    def test_garbled_and_nan_figures_fail(self):
        for text in ["noise_uv = abc\n", "noise_uv = nan\n", "other = 1\n"]:
            with self.subTest(text=text), self.assertRaises(datasheet.DatasheetError):
                datasheet.figure(text, "noise_uv", "a log")

    def test_last_printed_value_counts(self):
        self.assertEqual(datasheet.figure("noise_uv = 1\nnoise_uv = 2.5\n", "noise_uv", "a log"), 2.5)


class Equations(unittest.TestCase):

    def test_weak_inversion_gain_and_noise(self):
        # 20 fC at 27 C: U_T = 25.87 mV, so (7) gives 2 * 20f / (1.3 * 30f * 25.87m) = 39.6
        found = datasheet.fia_prediction(20e-15, 10.0, 27.0)
        self.assertAlmostEqual(found["gain_weak"], 39.6, delta=0.2)
        thermal = datasheet.BOLTZMANN * 300.15 / datasheet.CHARGE
        expected = math.sqrt(2 * 1.3 * datasheet.BOLTZMANN * 300.15 / 20e-15 * 1.3 * thermal) * 1e6
        self.assertAlmostEqual(found["noise_weak_uv"], expected, places=6)
        self.assertAlmostEqual(found["noise_weak_uv"], 134.5, delta=1.0)

    def test_effective_gm_id_meets_the_simulated_gain(self):
        found = datasheet.fia_prediction(20e-15, 10.0, 27.0)
        self.assertAlmostEqual(found["gm_id"], 10.0 * 30e-15 / 40e-15)
        self.assertGreater(found["noise_effective_uv"], found["noise_weak_uv"])

    def test_more_charge_means_more_gain_and_less_noise(self):
        small, large = datasheet.fia_prediction(10e-15, 10.0, 85.0), datasheet.fia_prediction(20e-15, 10.0, 85.0)
        self.assertAlmostEqual(large["gain_weak"] / small["gain_weak"], 2.0)
        self.assertAlmostEqual(small["noise_weak_uv"] / large["noise_weak_uv"], math.sqrt(2))


if __name__ == "__main__":
    unittest.main()
