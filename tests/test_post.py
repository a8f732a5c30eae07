"""Converter bench measurements"""

import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import adc_post  # noqa: E402
import linearity  # noqa: E402
import supply  # noqa: E402

CASES = ROOT / "tests" / "cases"
EIGHT_INPUTS = [-1.1 + 2.2 * k / 7 for k in range(8)]


def on_line(codes, slope):
    """Inputs that put the given codes exactly on a line of this slope through the ideal midpoint."""
    return [(code - linearity.MID_CODE) / slope for code in codes]


class LineError(unittest.TestCase):
    def test_quantization_floor_known_answers(self):
        self.assertAlmostEqual(linearity.quantization_floor(EIGHT_INPUTS), 0.405, places=3)
        self.assertAlmostEqual(linearity.quantization_floor(EIGHT_INPUTS, 0.7), 0.583, places=3)

    def test_one_code_off_the_line(self):
        # A lone code 4 LSB off, fourth of eight, leaves 4 * (1 - 1/8 - 0.25/42) after the fit
        base = [42 + 134 * k for k in range(8)]
        for sign in (1, -1):
            codes = list(base)
            codes[3] += 4 * sign
            self.assertAlmostEqual(linearity.line_error(EIGHT_INPUTS, codes), 3.476190, places=5)

    def test_worst_of_two_in_both_orders(self):
        # Residuals 5.071 and -2.071, mirrored between the two cases
        base = [42 + 134 * k for k in range(8)]
        first, second = list(base), list(base)
        first[2] += 6
        first[5] -= 2
        second[2] -= 2
        second[5] += 6
        self.assertAlmostEqual(linearity.line_error(EIGHT_INPUTS, first), 5.071429, places=5)
        self.assertAlmostEqual(linearity.line_error(EIGHT_INPUTS, second), 5.071429, places=5)

    def test_offset_and_gain_signs(self):
        codes = [100, 250, 400, 512, 600, 750, 900, 1000]
        inputs = on_line(codes, linearity.IDEAL_SLOPE)
        shifted = linearity.summary(inputs, [code + 5 for code in codes])
        self.assertAlmostEqual(shifted["offset_lsb"], 5.0, places=6)
        self.assertAlmostEqual(shifted["gain_error_pct"], 0.0, places=6)
        self.assertAlmostEqual(shifted["line_error_lsb"], 0.0, places=6)
        lowered = linearity.summary(inputs, [code - 5 for code in codes])
        self.assertAlmostEqual(lowered["offset_lsb"], -5.0, places=6)
        steep = linearity.summary(on_line(codes, linearity.IDEAL_SLOPE * 1.02), codes)
        self.assertAlmostEqual(steep["gain_error_pct"], 2.0, places=6)
        flat = linearity.summary(on_line(codes, linearity.IDEAL_SLOPE * 0.98), codes)
        self.assertAlmostEqual(flat["gain_error_pct"], -2.0, places=6)

    def test_stuck_or_reversed_codes_fail(self):
        with self.assertRaisesRegex(linearity.LinearityError, "slope"):
            linearity.summary(EIGHT_INPUTS, [1023] * 8)
        with self.assertRaisesRegex(linearity.LinearityError, "slope"):
            linearity.summary(EIGHT_INPUTS, [linearity.ideal_code(-x) for x in EIGHT_INPUTS])
        with self.assertRaisesRegex(linearity.LinearityError, "slope"):
            linearity.summary(EIGHT_INPUTS, [linearity.ideal_code(x / 2) for x in EIGHT_INPUTS])

    def test_bad_points_fail(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.summary(EIGHT_INPUTS, [1, 2, 3])
        with self.assertRaises(linearity.LinearityError):
            linearity.summary(EIGHT_INPUTS, [float("nan")] * 8)
        with self.assertRaises(linearity.LinearityError):
            linearity.summary(EIGHT_INPUTS, [42, 176, 310, 444, 579, 713, 847, 1024])
        with self.assertRaises(linearity.LinearityError):
            linearity.summary([0.1] * 8, list(range(8)))


class SupplyCurrent(unittest.TestCase):
    def test_drawn_current_sign(self):
        self.assertEqual(supply.drawn(-2e-6), 2e-6)
        self.assertEqual(supply.drawn(3e-7), 0.0)

    def test_returned_current_is_not_subtracted(self):
        # vdda delivers 210 nA, of which 150 nA flows back into vref
        total = supply.total_drawn({"vdda": -210e-9, "vref": 150e-9})
        self.assertAlmostEqual(total, 210e-9, delta=1e-15)
        self.assertAlmostEqual(supply.total_drawn({"vref": 150e-9, "vdda": -210e-9}), 210e-9, delta=1e-15)

    def test_power(self):
        watts = supply.power({"vdda": (1.8, -1e-6), "vref": (1.2, -0.5e-6)})
        self.assertAlmostEqual(watts, 2.4e-6, delta=1e-15)
        self.assertAlmostEqual(supply.power({"vdda": (1.8, -1e-6), "vref": (1.2, 0.5e-6)}), 1.8e-6, delta=1e-15)

    def test_bad_supplies_fail(self):
        with self.assertRaises(supply.SupplyError):
            supply.total_drawn({})
        with self.assertRaises(supply.SupplyError):
            supply.drawn(float("nan"))
        with self.assertRaises(supply.SupplyError):
            supply.power({"vdda": (0, -1e-6)})


class BenchLogs(unittest.TestCase):
    def run_post(self, bench, case):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = adc_post.main([bench, str(CASES / case)])
        figures = {}
        for line in out.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures, err.getvalue()

    def setUp(self):
        self.saved = {name: os.environ.get(name) for name in ("SIGNOFF_VDD", "SIGNOFF_VREF")}
        os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VREF"] = "1.8", "1.2"

    def tearDown(self):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    def test_dc_log(self):
        status, figures, _ = self.run_post("dc", "adc_dc_run.log")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["line_error_lsb"], 3.4762, delta=2e-4)
        self.assertAlmostEqual(figures["power_uw"], 1.8 * 0.8 + 1.2 * 0.25, places=4)

    def test_wake_log(self):
        status, figures, _ = self.run_post("wake", "adc_wake_run.log")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["wake_shift_lsb"], 20)
        self.assertGreater(figures["line_error_lsb"], 19)
        self.assertLess(figures["wake_own_line_error_lsb"], 1)

    def test_pd_log(self):
        status, figures, _ = self.run_post("pd", "adc_pd_run.log")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["current_na"], 210, places=6)
        self.assertAlmostEqual(figures["vref_drawn_na"], 0, places=6)

    def test_garbled_and_missing_logs_fail(self):
        for bench, case in (("dc", "adc_dc_garbled.log"), ("dc", "adc_dc_missing_code.log"), ("pd", "adc_pd_garbled.log"), ("pd", "adc_pd_nan.log"),
                            ("dc", "no_such_file.log"), ("wake", "adc_wake_extra_valid.log")):
            status, figures, message = self.run_post(bench, case)
            self.assertEqual(status, 1, case)
            self.assertEqual(figures, {})
            self.assertIn("error:", message)

    def test_dc_pulse_count(self):
        # A missed eighth pulse repeats the seventh code
        status, figures, message = self.run_post("dc", "adc_dc_seven_valid.log")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("7 valid pulses for 8 conversions", message)
        status, _, message = self.run_post("dc", "adc_dc_no_count.log")
        self.assertEqual(status, 1)
        self.assertIn("valid_count", message)

    def test_missing_corner_voltage_fails(self):
        del os.environ["SIGNOFF_VREF"]
        status, _, message = self.run_post("dc", "adc_dc_run.log")
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_VREF", message)


def transition_log(conversions, valid=None):
    """Log text of the transition search for (target, input, code) conversions."""
    lines = []
    for index, (target, volts, code) in enumerate(conversions, 1):
        lines += [f"transition_target_{index} = {target}", f"transition_vin_{index} = {volts:.6g}",
                  f"transition_code_{index} = {code}"]
    lines.append(f"valid_count = {len(conversions) if valid is None else valid}")
    return "\n".join(lines) + "\n"


def clean_search(target, volts, lsb_steps=(0, 1, 0.5), codes=None):
    """Conversions of one target at volts plus the given LSB steps, with codes one below and at the target."""
    codes = codes or [target - 1, target, target]
    return [(target, volts + step * linearity.LSB_V, code) for step, code in zip(lsb_steps, codes)]


class TransitionLogs(unittest.TestCase):
    def run_post(self, case):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = adc_post.main(["transitions", str(CASES / case)])
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        return status, {name: float(value) for name, value in figures.items()}, err.getvalue()

    def test_clean_run(self):
        status, figures, _ = self.run_post("adc_transitions_run.log")
        self.assertEqual(status, 0)
        self.assertEqual(figures["code_step"], 1)
        self.assertEqual(figures["code_reversals"], 0)
        for target in (256, 496, 512, 528, 768):
            self.assertEqual(figures[f"step_{target}"], 1)
            self.assertEqual(figures[f"code_below_{target}"], target - 1)
            self.assertEqual(figures[f"code_above_{target}"], target)
        self.assertAlmostEqual(figures["transition_512_mv"], 0.585935, places=5)
        self.assertAlmostEqual(figures["transition_256_mv"], -589.914, places=3)

    def test_missing_codes(self):
        # The pair straddling the first comparison's trip point was converted last
        status, figures, _ = self.run_post("adc_transitions_missing_codes.log")
        self.assertEqual(status, 0)
        self.assertEqual(figures["code_step"], 3)
        self.assertEqual(figures["code_below_512"], 511)
        self.assertEqual(figures["code_above_512"], 514)
        self.assertAlmostEqual(figures["transition_512_mv"], 0.878909, places=5)
        self.assertEqual(figures["step_256"], 1)

    def test_worst_step_in_both_orders(self):
        middle = clean_search(496, -0.03691) + clean_search(512, 0.0) + clean_search(528, 0.03691)
        for low_codes, high_codes, steps in (([254, 256, 256], [765, 768, 768], (2, 3)),
                                             ([253, 256, 256], [766, 768, 768], (3, 2))):
            text = transition_log(clean_search(256, -0.5905, codes=low_codes) + middle
                                  + clean_search(768, 0.5905, codes=high_codes))
            figures = adc_post.transition_figures(text)
            self.assertEqual((figures["step_256"], figures["step_768"]), steps)
            self.assertEqual(figures["code_step"], 3)

    def test_pair_spacing(self):
        # Half an LSB passes as printed to six digits, six tenths does not
        for spacing, passes in ((0.5, True), (0.6, False), (1.0, False)):
            middle = (clean_search(496, -0.03691) + clean_search(512, 0.0, lsb_steps=(0, 2 * spacing, spacing), codes=[511, 512, 512])
                      + clean_search(528, 0.03691))
            text = transition_log(clean_search(256, -0.5905) + middle + clean_search(768, 0.5905))
            if passes:
                self.assertEqual(adc_post.transition_figures(text)["code_step"], 1)
            else:
                with self.assertRaisesRegex(adc_post.LogError, "either side of 512"):
                    adc_post.transition_figures(text)

    def test_reversal_counted(self):
        middle = clean_search(496, -0.03691) + clean_search(512, 0.0) + [(512, 0.003, 511)] + clean_search(528, 0.03691)
        text = transition_log(clean_search(256, -0.5905) + middle + clean_search(768, 0.5905))
        figures = adc_post.transition_figures(text)
        self.assertEqual(figures["code_reversals"], 1)
        self.assertEqual(figures["code_step"], 1)

    def test_missing_target_fails(self):
        text = transition_log(clean_search(256, -0.5905) + clean_search(496, -0.03691) + clean_search(512, 0.0)
                              + clean_search(768, 0.5905))
        with self.assertRaisesRegex(adc_post.LogError, "targets"):
            adc_post.transition_figures(text)

    def test_bad_logs_fail(self):
        for case, words in (("adc_transitions_no_pair.log", "either side of 512"),
                            ("adc_transitions_valid_short.log", "14 valid pulses for 15 conversions"),
                            ("adc_transitions_garbled.log", "not a number"),
                            ("no_such_file.log", "No such file")):
            status, figures, message = self.run_post(case)
            self.assertEqual(status, 1, case)
            self.assertEqual(figures, {})
            self.assertIn(words, message)


if __name__ == "__main__":
    unittest.main()
