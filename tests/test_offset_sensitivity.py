"""Comparator offset sensitivity"""

import io
import math
import os
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import offset_sensitivity  # noqa: E402
from comparator_noise import NetlistError, read_values  # noqa: E402
from ngspice_batch import SimulationError  # noqa: E402
from test_comparator_noise import signoff_environment  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.param vdd=1.8\n"
KIT_GLOBALS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"


def devices_of(case, header=HEADER):
    return offset_sensitivity.analyse((CASES / case).read_text(), header)


class Netlist(unittest.TestCase):
    def test_flat_fingers_join(self):
        _, devices, left_out = devices_of("noise_flat_fingers.spice")
        pair = devices["nfet_01v8_lvt_inp_xfia_outn_xfia_sn"]
        print("flat pair device:", [finger["name"] for finger in pair["fingers"]])
        self.assertEqual([finger["name"] for finger in pair["fingers"]], ["x0", "x1"])
        self.assertAlmostEqual(pair["width"], 3.5)
        self.assertEqual(pair["fingers"][0]["path"], "x0.msky130_fd_pr__nfet_01v8_lvt")
        self.assertEqual(len(devices["nfet_01v8_xfia_outn_xlatch_tail_xlatch_xn"]["fingers"]), 2)
        self.assertEqual(left_out, [])

    def test_hierarchical_names_match_the_extraction(self):
        _, flat, _ = devices_of("noise_flat_fingers.spice")
        _, hierarchical, _ = devices_of("noise_hierarchical.spice")
        name = "nfet_01v8_lvt_inn_fia_outp_xfia_sn"
        self.assertIn(name, flat)
        self.assertIn(name, hierarchical)
        self.assertEqual(hierarchical[name]["fingers"][0]["path"], "xfia.xmnn.msky130_fd_pr__nfet_01v8_lvt")
        self.assertEqual(hierarchical["nfet_01v8_clk_latch_clk_vss"]["fingers"][0]["path"],
                         "xdelay.msky130_fd_pr__nfet_01v8")

    def test_device_without_channel_left_out(self):
        _, devices, left_out = devices_of("sensitivity_followers.spice")
        self.assertEqual(left_out, ["x5"])
        self.assertEqual(sorted(devices), ["nfet_01v8_clk_idle_vss", "nfet_01v8_inn_sn_vdda", "nfet_01v8_inp_sp_vdda"])

    def test_sigma_of_the_kit(self):
        # sw_mm_vth0 / sqrt(W L), and nfet_01v8 scaled by its width and length factors
        _, devices, _ = devices_of("noise_hierarchical.spice")
        self.assertAlmostEqual(devices["nfet_01v8_lvt_inp_fia_outn_xfia_sn"]["sigma_mv"], 5.456 / math.sqrt(1.75), places=4)
        self.assertAlmostEqual(devices["pfet_01v8_inp_fia_outn_xfia_sp"]["sigma_mv"], 5.856 / math.sqrt(1.5), places=4)
        _, flat, _ = devices_of("noise_flat_fingers.spice")
        self.assertAlmostEqual(flat["nfet_01v8_lvt_inp_xfia_outn_xfia_sn"]["sigma_mv"], 5.456 / math.sqrt(1.75), places=4)
        scale = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / 0.063 + 0.999)
        self.assertAlmostEqual(offset_sensitivity.card_sigma("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1) * 1e3,
                               3.356 * scale / math.sqrt(0.063), places=4)
        doubled = offset_sensitivity.card_sigma("sky130_fd_pr__pfet_01v8", 3, 0.5, 1, mismatch_factor=2)
        self.assertAlmostEqual(doubled * 1e3, 2 * 5.856 / math.sqrt(1.5), places=4)

    def test_coefficients_agree_with_the_kit(self):
        if not KIT_GLOBALS.exists():
            self.fail(f"{KIT_GLOBALS} is missing")
        text = KIT_GLOBALS.read_text()
        for model, (coefficient, _) in offset_sensitivity.MISMATCH.items():
            match = re.search(rf"sw_mm_vth0_{model}\s*=\s*([-+\d.e]+)", text)
            self.assertIsNotNone(match, model)
            self.assertAlmostEqual(float(match[1]), coefficient, places=9, msg=model)

    def test_unknown_model_fails(self):
        text = (CASES / "sensitivity_followers.spice").read_text().replace("X4 idle clk vss vss sky130_fd_pr__nfet_01v8",
                                                                           "X4 idle clk vss vss sky130_fd_pr__nfet_05v0_nvt")
        with self.assertRaisesRegex(NetlistError, "nfet_05v0_nvt"):
            offset_sensitivity.analyse(text, HEADER)

    def test_missing_top_ports_or_factor_fail(self):
        with self.assertRaisesRegex(NetlistError, "no subcircuit comparator"):
            offset_sensitivity.analyse(".subckt other a b\n.ends\n", HEADER)
        with self.assertRaisesRegex(NetlistError, "ports"):
            offset_sensitivity.analyse(".subckt comparator inp inn clk outp outn vdda vss\n.ends\n", HEADER)
        with self.assertRaisesRegex(SimulationError, "mismatch_factor"):
            devices_of("noise_hierarchical.spice", header=".param vdd=1.8\n")

    def test_unknown_device_fails_before_simulating(self):
        def refuse(text, name):
            raise AssertionError("no simulation should run")

        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            out, err = io.StringIO(), io.StringIO()
            with signoff_environment(folder, CASES / "sensitivity_followers.spice"), redirect_stdout(out), redirect_stderr(err):
                status = offset_sensitivity.main(["--device", "nfet_01v8_nowhere"], runner=refuse)
        self.assertEqual(status, 1)
        self.assertIn("no device nfet_01v8_nowhere", err.getvalue())


class Deck(unittest.TestCase):
    def test_shift_reaches_every_finger_in_every_comparator(self):
        _, devices, _ = devices_of("noise_flat_fingers.spice")
        device = devices["nfet_01v8_lvt_inp_xfia_outn_xfia_sn"]
        text = offset_sensitivity.deck("header.spice", "cells.spice", offset_sensitivity.PORTS, (0.3, 0.9),
                                       [(1, device, [0.1, 0.2], 0.5)], 5.0, 11)
        altered = re.findall(r"(?m)^alter (@m\.\S+\[delvto\]) = \$&value$", text)
        self.assertEqual(len(altered), 8)
        self.assertIn("@m.xdut_cm_0p3.x1.msky130_fd_pr__nfet_01v8_lvt[delvto]", altered)
        self.assertIn("@m.xdut_cm_0p9.x0.msky130_fd_pr__nfet_01v8_lvt[delvto]", altered)
        self.assertIn("let low_1 = -0.0003", text)
        self.assertIn("xdut_cm_0p9 inp_cm_0p9 inn_cm_0p9 clk vref_cm_0p9 outp_cm_0p9 outn_cm_0p9 vdda 0 comparator", text)


def bisected(deck_text, true_trips):
    """What ngspice prints for a deck, when each case's trip points in mV come from true_trips(paths, shift)."""
    printed = []
    for case in re.split(r"(?m)^echo \"offset_sensitivity: case ", deck_text)[1:]:
        index = int(case.split('"')[0])
        paths = sorted(set(re.findall(r"let base = @m\.xdut_cm_\w+?\.(\S+)\[delvto\]", case)))
        shift = re.search(r"let value = base \+ (\S+)", case)
        trips = true_trips(paths, float(shift[1]) * 1e3 if shift else 0.0)
        steps = int(re.search(r"while step le (\d+)", case)[1])
        for position, trip in enumerate(trips):
            low = float(re.search(rf"let low_{position} = (\S+)", case)[1]) * 1e3
            high = float(re.search(rf"let high_{position} = (\S+)", case)[1]) * 1e3
            for _ in range(steps):
                trial = (low + high) / 2
                low, high = (low, trial) if trial > trip else (trial, high)
            printed += [f"low_uv_{index}_{position} = {low * 1e3:.6f}", f"high_uv_{index}_{position} = {high * 1e3:.6f}"]
        printed.append(f"unresolved_{index} = 0")
    return "\n".join(printed) + "\n"


class Orchestration(unittest.TestCase):
    """The bisections emulated in Python, so that the brackets, widening and figures are checked without ngspice"""

    BASE = [0.30, -0.10]
    SLOPES = {"x1.msky130_fd_pr__nfet_01v8": [0.05, -0.02], "x2.msky130_fd_pr__nfet_01v8": [0.6, 0.4],
              "x3.msky130_fd_pr__nfet_01v8": [0.6, 0.4], "x4.msky130_fd_pr__nfet_01v8": [0.0, 0.0]}

    def run_emulated(self, slopes, extra=()):
        def true_trips(paths, shift):
            trips = list(self.BASE)
            for path in paths:
                trips = [trip + slope * shift for trip, slope in zip(trips, slopes[path])]
            return trips

        decks = []

        def runner(text, name):
            decks.append(name)
            return bisected(text, true_trips)

        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            out, err = io.StringIO(), io.StringIO()
            with signoff_environment(folder, CASES / "sensitivity_followers.spice"), redirect_stdout(out), redirect_stderr(err):
                status = offset_sensitivity.main(["--cm", "0.3", "--cm", "0.9", *extra], runner=runner)
        return status, read_values(out.getvalue()), err.getvalue(), decks

    def test_known_slopes_come_back(self):
        status, figures, message, decks = self.run_emulated(self.SLOPES)
        print("decks:", decks)
        self.assertEqual(status, 0, message)
        self.assertAlmostEqual(figures["trip_mv_cm_0p3"], 0.30, delta=1e-3)
        self.assertAlmostEqual(figures["sensitivity_nfet_01v8_clk_idle_vss_cm_0p9"], 0.0, delta=2e-4)
        self.assertAlmostEqual(figures["sensitivity_nfet_01v8_inp_sp_vdda_cm_0p3"], 0.05, delta=2e-4)
        self.assertAlmostEqual(figures["sensitivity_nfet_01v8_inp_sp_vdda_cm_0p9"], -0.02, delta=2e-4)
        # The split device needs the wide bracket, and both its fingers carry the shift
        self.assertAlmostEqual(figures["sensitivity_nfet_01v8_inn_sn_vdda_cm_0p3"], 0.6 + 0.6, delta=3e-3)
        self.assertIn("sensitivity_2_1", decks)
        sigma = figures["sigma_mv_nfet_01v8_inp_sp_vdda"]
        self.assertAlmostEqual(figures["change_mv_nfet_01v8_inp_sp_vdda"], 0.07 * sigma, delta=5e-4 * sigma)

    def test_trip_beyond_the_widest_bracket_fails(self):
        slopes = dict(self.SLOPES, **{"x4.msky130_fd_pr__nfet_01v8": [2.0, 0.0]})
        status, figures, message, _ = self.run_emulated(slopes)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("nfet_01v8_clk_idle_vss", message)

    def test_garbled_or_missing_output_fails(self):
        for broken in ("garble", "drop"):
            def runner(text, name, broken=broken):
                printed = bisected(text, lambda paths, shift: self.BASE)
                if broken == "garble":
                    return re.sub(r"(?m)^(high_uv_0_1 = )\S+", r"\g<1>1.2.3e", printed)
                return re.sub(r"(?m)^unresolved_0 = .*\n", "", printed)

            with tempfile.TemporaryDirectory() as name:
                out, err = io.StringIO(), io.StringIO()
                with signoff_environment(Path(name), CASES / "sensitivity_followers.spice"), redirect_stdout(out), \
                        redirect_stderr(err):
                    status = offset_sensitivity.main(["--cm", "0.3", "--cm", "0.9"], runner=runner)
            print(broken, err.getvalue().strip())
            self.assertEqual(status, 1)
            self.assertNotIn("trip_mv_cm_0p3", out.getvalue())

    def test_bracket_left_wide_fails(self):
        values = {"low_uv_1_0": 100.0, "high_uv_1_0": 200.0, "unresolved_1": 0}
        with self.assertRaisesRegex(SimulationError, "bracket"):
            offset_sensitivity.trip_points(values, 1, 1, [0.0], 0.5, 11)


class Simulated(unittest.TestCase):
    """Known answer with ngspice and the kit: a source follower with its bulk on its source moves the trip point by
    its own threshold shift"""

    def test_followers(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            out, err = io.StringIO(), io.StringIO()
            with signoff_environment(folder, CASES / "sensitivity_followers.spice"), redirect_stdout(out), \
                    redirect_stderr(err):
                status = offset_sensitivity.main(["--cm", "0.9", "--cm", "1.2", "--jobs", "1"])
        print(out.getvalue())
        self.assertEqual(status, 0, err.getvalue())
        figures = read_values(out.getvalue())
        for tag in ("cm_0p9", "cm_1p2"):
            self.assertAlmostEqual(figures[f"trip_mv_{tag}"], 0.0, delta=0.01)
            self.assertAlmostEqual(figures[f"sensitivity_nfet_01v8_inp_sp_vdda_{tag}"], 1.0, delta=0.03)
            self.assertAlmostEqual(figures[f"sensitivity_nfet_01v8_inn_sn_vdda_{tag}"], -1.0, delta=0.03)
            # The solver's tolerances leave a few microvolts of trip point between runs
            self.assertAlmostEqual(figures[f"sensitivity_nfet_01v8_clk_idle_vss_{tag}"], 0.0, delta=0.005)


if __name__ == "__main__":
    unittest.main()
