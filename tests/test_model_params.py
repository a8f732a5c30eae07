"""Model parameters from block simulations"""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRIPS = [f"cm_{tag}_after_{kind}" for tag in ("0p3", "0p6", "0p9") for kind in ("high", "low")]
CASE_NAMES = [f"decision_cm_{tag}_{sign}_{size}" for tag in ("0p3", "0p6", "0p9")
              for sign, size in (("neg", "30mv"), ("pos", "1mv"), ("neg", "1mv"), ("pos", "30mv"))]


def case(name):
    return (CASES / f"model_params_{name}").read_text()


def figures(log, names):
    model_params.check_log(log, "case")
    return model_params.read_figures(log, names)


def comparator_values():
    """Figures of a comparator run whose every trip and time is given outright."""
    values = {"lead_wrong_decisions": 0, "unresolved_decisions": 0}
    for name in TRIPS:
        centre = {"high": 2.1e-3, "low": 1.9e-3}[name.rsplit("_", 1)[1]]
        values[f"trip_low_{name}"], values[f"trip_high_{name}"] = centre - 1e-4, centre + 1e-4
    for name in CASE_NAMES:
        values[name] = 7e-9
        values[f"{name}_level"] = 1.8
    return values


def full_parameters():
    return {name: 1e-3 * (index + 1) for index, name in enumerate(model_params.parameter_names())}


class Sampler(unittest.TestCase):
    def test_run_log_known_answers(self):
        parameters = model_params.sampler_parameters(figures(case("sampler.log"), model_params.sampler_names()))
        print("sampler:", {name: f"{value:.4g}" for name, value in parameters.items()})
        self.assertEqual([parameters[f"sampler_pin_{index}"] for index in range(5)], [0.3, 0.6, 0.9, 1.2, 1.5])
        # A 9.9999 mV fall whose area is 65.4676 pVs, less half of the 1 ns ramp
        self.assertAlmostEqual(parameters["sampler_hold_step_0"], -0.9939e-3, delta=1e-9)
        self.assertAlmostEqual(parameters["sampler_tau_0"], 6.54676e-11 / 9.9999e-3 - 0.5e-9, delta=1e-14)
        self.assertAlmostEqual(parameters["sampler_hold_step_4"], -0.966e-3, delta=1e-9)

    def test_pin_step_that_missed_fails(self):
        values = figures(case("sampler.log"), model_params.sampler_names())
        values["sampler_step_moved_0p9"] = -5e-3
        with self.assertRaisesRegex(model_params.ParameterError, "moved"):
            model_params.sampler_parameters(values)

    def test_error_line_fails(self):
        log = case("sampler.log") + "Error: no such vector top_p\n"
        with self.assertRaisesRegex(model_params.ParameterError, "no such vector"):
            figures(log, model_params.sampler_names())


class Dac(unittest.TestCase):
    def test_run_log_known_answers(self):
        parameters = model_params.dac_parameters(figures(case("dac.log"), model_params.dac_names()))
        print("dac:", {name: f"{value:.5g}" for name, value in parameters.items()})
        # The 248-unit MSB stepped 0.58125 V alone and 0.572341 V with the network
        self.assertAlmostEqual(parameters["top_load_ratio_p"], 0.58125 / 0.572341 - 1, places=7)
        self.assertAlmostEqual(parameters["top_load_ratio_n"], 0.581249 / 0.57226 - 1, places=7)
        # Steps of 0.572341 V and 0.0023068 V on a 1.2 V reference, as shares of the array alone
        self.assertAlmostEqual(parameters["dac_fraction_p_9"], 0.58125 / 1.2, places=7)
        self.assertAlmostEqual(parameters["dac_fraction_p_0"], 0.0023068 / 1.2 * 0.58125 / 0.572341, places=9)
        self.assertAlmostEqual(parameters["dac_fraction_n_9"], 0.581249 / 1.2, places=7)
        # The model's step with the load gives back the measured step of the 32-unit bit
        ratio = parameters["top_load_ratio_p"]
        self.assertAlmostEqual(1.2 * parameters["dac_fraction_p_6"] / (1 + ratio), 0.0738196, places=7)

    def test_missing_figure_fails(self):
        log = "\n".join(line for line in case("dac.log").splitlines() if not line.startswith("dac_step_n_3 "))
        with self.assertRaisesRegex(model_params.ParameterError, "dac_step_n_3"):
            figures(log, model_params.dac_names())

    def test_nan_fails(self):
        log = case("dac.log").replace("dac_step_p_6 = 0.0738196", "dac_step_p_6 = nan")
        with self.assertRaisesRegex(model_params.ParameterError, "dac_step_p_6 is nan"):
            figures(log, model_params.dac_names())

    def test_load_that_shrinks_the_step_fails(self):
        values = figures(case("dac.log"), model_params.dac_names())
        values["dac_alone_step_n_9"] = values["dac_step_n_9"] * 0.99
        with self.assertRaisesRegex(model_params.ParameterError, "ratio"):
            model_params.dac_parameters(values)


class Comparator(unittest.TestCase):
    def test_run_log_known_answers(self):
        names = model_params.comparator_names(TRIPS, CASE_NAMES)
        parameters = model_params.comparator_parameters(figures(case("comparator.log"), names), TRIPS, CASE_NAMES)
        print("comparator:", {name: f"{value:.4g}" for name, value in parameters.items()})
        self.assertEqual([parameters[f"comparator_cm_{index}"] for index in range(3)], [0.3, 0.6, 0.9])
        # Brackets of -5.25 to -5.0625 mV after a high and -5.4375 to -5.25 mV after a low decision at 0.3 V
        self.assertAlmostEqual(parameters["comparator_offset_0"], -5.25e-3, delta=1e-9)
        self.assertAlmostEqual(parameters["comparator_hysteresis_0"], 0.1875e-3, delta=1e-9)
        # Slower of 7.21 and 7.37 ns, less the slower of 7.126 and 6.97 ns, per ln 30
        self.assertAlmostEqual(parameters["comparator_decision_0"], 7.37e-9, delta=1e-13)
        self.assertAlmostEqual(parameters["comparator_slope_0"], (7.37e-9 - 7.126e-9) / math.log(30), delta=1e-14)

    def test_slower_decision_in_both_orders(self):
        for positive, negative in ((8e-9, 9e-9), (9e-9, 8e-9)):
            values = comparator_values()
            values["decision_cm_0p6_pos_1mv"], values["decision_cm_0p6_neg_1mv"] = positive, negative
            values["decision_cm_0p6_pos_30mv"], values["decision_cm_0p6_neg_30mv"] = negative - 1e-9, positive - 1e-9
            parameters = model_params.comparator_parameters(values, TRIPS, CASE_NAMES)
            self.assertAlmostEqual(parameters["comparator_decision_1"], 9e-9, delta=1e-15)
            self.assertAlmostEqual(parameters["comparator_slope_1"], 1e-9 / math.log(30), delta=1e-15)

    def test_hysteresis_keeps_its_sign(self):
        parameters = model_params.comparator_parameters(comparator_values(), TRIPS, CASE_NAMES)
        self.assertAlmostEqual(parameters["comparator_offset_2"], 2e-3, delta=1e-12)
        self.assertAlmostEqual(parameters["comparator_hysteresis_2"], 0.2e-3, delta=1e-12)

    def test_trip_at_the_bracket_edge_fails(self):
        values = comparator_values()
        values["trip_low_cm_0p9_after_low"] = -model_params.BRACKET
        values["trip_high_cm_0p9_after_low"] = -model_params.BRACKET + 1.875e-4
        with self.assertRaisesRegex(model_params.ParameterError, "edge"):
            model_params.comparator_parameters(values, TRIPS, CASE_NAMES)

    def test_wrong_lead_fails(self):
        values = comparator_values()
        values["lead_wrong_decisions"] = 1
        with self.assertRaisesRegex(model_params.ParameterError, "wrong sign"):
            model_params.comparator_parameters(values, TRIPS, CASE_NAMES)

    def test_garbled_line_fails(self):
        names = model_params.comparator_names(TRIPS, CASE_NAMES)
        with self.assertRaisesRegex(model_params.ParameterError, "garbled"):
            figures(case("comparator_garbled.log"), names)

    def test_failed_measure_fails(self):
        names = model_params.comparator_names(TRIPS, CASE_NAMES)
        with self.assertRaisesRegex(model_params.ParameterError, "failed"):
            figures(case("comparator_failed_measure.log"), names)


class Noise(unittest.TestCase):
    def test_microvolts_become_volts(self):
        parameters = model_params.noise_parameters({"noise_uv_cm_0p3": 211.68, "noise_uv_cm_0p6": 205.781,
                                                    "noise_uv_cm_0p9": 205.264})
        self.assertAlmostEqual(parameters["comparator_noise_0"], 211.68e-6, delta=1e-12)
        self.assertAlmostEqual(parameters["comparator_noise_2"], 205.264e-6, delta=1e-12)

    def test_missing_cm_fails(self):
        with self.assertRaisesRegex(model_params.ParameterError, "noise_uv_cm_0p6"):
            model_params.noise_parameters({"noise_uv_cm_0p3": 211.68, "noise_uv_cm_0p9": 205.264})


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        parameters = full_parameters()
        parameters["sampler_hold_step_0"] = -9.94e-4
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.txt"
            model_params.write_parameters(path, parameters, "ss_cold", 3)
            text = path.read_text()
            print(text.splitlines()[0])
            self.assertTrue(text.startswith("# Generated by scripts/model_params.py at corner ss_cold, seed 3"))
            read = model_params.read_parameters(path)
        self.assertEqual(list(read), model_params.parameter_names())
        for name, value in parameters.items():
            self.assertAlmostEqual(read[name], value, delta=abs(value) * 1e-6)

    def test_every_line_is_a_name_and_a_number(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.txt"
            model_params.write_parameters(path, full_parameters(), "tt", 1)
            for line in path.read_text().splitlines():
                if not line.startswith("#"):
                    name, value = line.split()
                    self.assertRegex(value, r"^-?\d\.\d{6}e[-+]\d\d$")

    def test_missing_or_nan_parameter_is_not_written(self):
        for broken in ("missing", "nan"):
            parameters = full_parameters()
            if broken == "missing":
                del parameters["top_load_ratio_n"]
            else:
                parameters["comparator_noise_1"] = math.nan
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "model_parameters.txt"
                with self.assertRaises(model_params.ParameterError):
                    model_params.write_parameters(path, parameters, "tt", 1)
                self.assertFalse(path.exists())


class Command(unittest.TestCase):
    def test_netlist_without_the_sampler_fails_and_leaves_no_file(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "cells.spice").write_text(".subckt dac top vref vss\n.ends\n"
                                                ".subckt comparator inp inn clk vref outp outn vdda vss\n.ends\n")
            (folder / "header.spice").write_text(".param vdd=1.8\n")
            stale = folder / "model_parameters.txt"
            stale.write_text("sampler_pin_0 0.3\n")
            environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "1"}
            errors = io.StringIO()
            with mock.patch.dict(os.environ, environment), redirect_stdout(io.StringIO()), redirect_stderr(errors):
                status = model_params.main([])
            print(errors.getvalue().strip())
            self.assertEqual(status, 1)
            self.assertIn("defines no sampler", errors.getvalue())
            self.assertFalse(stale.exists())


if __name__ == "__main__":
    unittest.main()
