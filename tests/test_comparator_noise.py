"""Comparator noise estimate"""

import contextlib
import copy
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

import comparator_noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
          "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
          "continuous/models_diodes.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
          "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]


@contextlib.contextmanager
def signoff_environment(folder, netlist):
    """The variables that the sign-off command sets for a command bench, for a tt run in folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR")
    saved = {name: os.environ.get(name) for name in names}
    os.environ |= {"SIGNOFF_HEADER": str(typical_corner(folder)), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder), "SPICE_USERINIT_DIR": str(folder)}
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def pairs_of(case):
    return comparator_noise.find_pairs(comparator_noise.flatten(comparator_noise.read_subcircuits((CASES / case).read_text())))


def typical_corner(folder):
    """A tt header and ngspice start-up file, as the sign-off command writes them, in folder."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not (kit / MODELS[0]).exists():
        raise RuntimeError(f"the kit's models are not under {kit}")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1", *(f".include {kit / name}" for name in MODELS), ".option seed=1", ".temp 27",
             ".param vdd=1.8", ".param vref=1.2"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return folder / "header.spice"


def doubled(text):
    """The netlist with the widths of the four devices gated by inp or inn doubled."""
    lines = []
    for line in comparator_noise.join_lines(text):
        words = line.split()
        if words[0][0] in "xXmM" and len(words) > 2 and words[2].lower() in ("inp", "inn") and "fet" in line.lower():
            line = re.sub(r"(?i)\bw\s*=\s*([\d.]+)", lambda match: f"W={2 * float(match[1]):g}", line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


class Netlist(unittest.TestCase):
    def test_hierarchical_pairs(self):
        pairs = pairs_of("noise_hierarchical.spice")
        print("hierarchical netlist: FIA outputs", pairs["outputs"])
        self.assertEqual(pairs["outputs"], ["fia_outn", "fia_outp"])
        self.assertEqual(pairs["fia"]["inp", "n"]["output"], "fia_outn")
        self.assertEqual(pairs["fia"]["inn", "p"]["output"], "fia_outp")
        self.assertAlmostEqual(pairs["fia"]["inp", "n"]["width"], 3.5)
        self.assertAlmostEqual(pairs["fia"]["inn", "p"]["width"], 3.0)
        self.assertEqual(pairs["fia_tails"], {"n": "xfia.sn", "p": "xfia.sp"})
        self.assertEqual(pairs["latch"]["fia_outp"]["drain"], "xlatch.xn")
        self.assertEqual(pairs["latch_tail"], "xlatch.tail")
        # The tail switch is the widest device on the tail, not the clamp beside it
        self.assertEqual(pairs["fia_clock"], "xfia.clkd")
        self.assertEqual(pairs["latch_clock"], "latch_clk")

    def test_flat_fingers_are_summed(self):
        pairs = pairs_of("noise_flat_fingers.spice")
        print("flat netlist: FIA outputs", pairs["outputs"])
        self.assertEqual(pairs["outputs"], ["fia_outp", "xfia_outn"])
        for gate in ("inp", "inn"):
            self.assertAlmostEqual(pairs["fia"][gate, "n"]["width"], 3.5)
            self.assertAlmostEqual(pairs["fia"][gate, "p"]["width"], 3.0)
            self.assertEqual(pairs["fia"][gate, "n"]["count"], 2)
        self.assertAlmostEqual(pairs["latch"]["xfia_outn"]["width"], 1.0)
        self.assertEqual(pairs["latch"]["xfia_outn"]["drain"], "xlatch_xn")
        self.assertEqual(pairs["fia_tails"], {"n": "xfia_sn", "p": "xfia_sp"})

    def test_missing_pair_fails(self):
        with self.assertRaisesRegex(comparator_noise.NetlistError, "FIA input pair"):
            pairs_of("noise_no_pair.spice")
        with self.assertRaisesRegex(comparator_noise.NetlistError, "no subcircuit comparator"):
            comparator_noise.flatten(comparator_noise.read_subcircuits(".subckt other a b\n.ends\n"))

    def test_unequal_lengths_fail(self):
        text = (CASES / "noise_flat_fingers.spice").read_text().replace("X1 xfia_sn inp xfia_outn vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.5",
                                                                        "X1 xfia_sn inp xfia_outn vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35")
        with self.assertRaisesRegex(comparator_noise.NetlistError, "mixes"):
            comparator_noise.find_pairs(comparator_noise.flatten(comparator_noise.read_subcircuits(text)))


def figures_for(densities, gains):
    """Printed values of a run whose CMs have these FIA densities and gains, 2 ns and 0.5 ns windows."""
    values, noise = {}, {}
    for cm, density, gain in zip(comparator_noise.COMMON_MODES, densities, gains):
        tag = comparator_noise.label(cm)
        values |= {f"t_fia_{tag}": 10e-9, f"t_latch_{tag}": 12e-9, f"t_end_{tag}": 12.5e-9,
                   f"fia_diff_at_{tag}": gain * comparator_noise.STEP + 0.004,
                   f"fia_diff_first_{tag}": -gain * comparator_noise.STEP + 0.004}
        noise |= {f"fia_density_{tag}": density, f"latch_density_{tag}": 1e-15,
                  f"fia_density_hz_{tag}": 1e8, f"latch_density_hz_{tag}": 1e8}
    return values, noise


class Estimate(unittest.TestCase):
    def test_known_answer(self):
        # sqrt(4e-16 / 4e-9) = 316.2 uV, and the latch's sqrt(1e-15 / 1e-9) / 10 = 100 uV
        values, noise = figures_for([4e-16] * 3, [10] * 3)
        figures = comparator_noise.estimate(values, noise, comparator_noise.COMMON_MODES)
        self.assertAlmostEqual(figures["fia_noise_uv_cm_0p6"], 316.228, places=2)
        self.assertAlmostEqual(figures["latch_noise_uv_cm_0p6"], 100.0, places=3)
        self.assertAlmostEqual(figures["noise_uv_cm_0p6"], 331.662, places=2)
        self.assertAlmostEqual(figures["fia_window_ns_cm_0p6"], 2.0, places=6)

    def test_worst_in_both_orders(self):
        for densities in ([9e-16, 4e-16, 1e-16], [1e-16, 4e-16, 9e-16]):
            values, noise = figures_for(densities, [10] * 3)
            figures = comparator_noise.estimate(values, noise, comparator_noise.COMMON_MODES)
            self.assertAlmostEqual(figures["noise_uv"], math.hypot(math.sqrt(9e-16 / 4e-9) * 1e6, 100), places=2)

    def test_offset_leaves_the_gain(self):
        # An offset shifts both decisions' FIA outputs alike, so the slope is still 10
        values, noise = figures_for([4e-16] * 3, [10] * 3)
        values["fia_diff_at_cm_0p3"] -= 0.05
        values["fia_diff_first_cm_0p3"] -= 0.05
        figures = comparator_noise.estimate(values, noise, comparator_noise.COMMON_MODES)
        self.assertAlmostEqual(figures["fia_gain_cm_0p3"], 10.0, places=6)

    def test_wrong_gain_sign_fails(self):
        values, noise = figures_for([4e-16] * 3, [10, -10, 10])
        with self.assertRaisesRegex(comparator_noise.SimulationError, "gain"):
            comparator_noise.estimate(values, noise, comparator_noise.COMMON_MODES)

    def test_missing_or_garbled_values_fail(self):
        values, noise = figures_for([4e-16] * 3, [10] * 3)
        del noise["latch_density_cm_0p9"]
        with self.assertRaisesRegex(comparator_noise.SimulationError, "latch_density_cm_0p9"):
            comparator_noise.estimate(values, noise, comparator_noise.COMMON_MODES)
        garbled = comparator_noise.read_values("t_fia_cm_0p3 = 1.2.3e-9\nt_latch_cm_0p3 = nan\n")
        self.assertNotIn("t_fia_cm_0p3", garbled)
        with self.assertRaises(comparator_noise.SimulationError):
            comparator_noise.pick(garbled, "t_latch_cm_0p3")
        values, noise = figures_for([4e-16] * 3, [10] * 3)
        noise["fia_density_hz_cm_0p3"] = 1e7
        with self.assertRaisesRegex(comparator_noise.SimulationError, "Hz"):
            comparator_noise.estimate(values, noise, comparator_noise.COMMON_MODES)


class Simulated(unittest.TestCase):
    """Known answers that need ngspice and the kit"""

    def run_script(self, folder, netlist, common_modes=(0.6,)):
        out, err = io.StringIO(), io.StringIO()
        with signoff_environment(folder, netlist), redirect_stdout(out), redirect_stderr(err):
            status = comparator_noise.main([argument for cm in common_modes for argument in ("--cm", str(cm))])
        return status, comparator_noise.read_values(out.getvalue()), err.getvalue()

    def test_frozen_pair_width_at_fixed_operating_point(self):
        # At one operating point, twice the width is twice the gm, so half the density
        pairs = pairs_of("noise_hierarchical.spice")
        wide = copy.deepcopy(pairs)
        for part in wide["fia"].values():
            part["width"] *= 2
        op = {"0": 0.0, "vdda": 1.8, "vss": 0.0, "xfia.sn": 0.25, "xfia.sp": 1.5, "fia_outp": 1.1, "fia_outn": 1.1,
              "xlatch.tail": 0.1}
        points = {"cm_0p6": {"fia": op, "latch": op, "input_cm": 0.6}}
        densities = []
        for netlist_pairs in (pairs, wide):
            with tempfile.TemporaryDirectory() as name:
                folder = Path(name)
                deck = comparator_noise.noise_deck(typical_corner(folder), netlist_pairs, points, (0.6,))
                os.environ["SPICE_USERINIT_DIR"] = str(folder)
                try:
                    text = comparator_noise.run_ngspice(deck, folder, "noise_frozen")
                finally:
                    os.environ.pop("SPICE_USERINIT_DIR", None)
                densities.append(comparator_noise.pick(comparator_noise.read_values(text), "fia_density_cm_0p6"))
        ratio = math.sqrt(densities[0] / densities[1])
        print(f"FIA noise ratio at a fixed operating point, widths doubled: {ratio:.3f}")
        self.assertGreater(ratio, 1.3)
        self.assertLess(ratio, 1.5)

    def test_whole_estimate_with_pair_widths_doubled(self):
        # The operating point comes from the transient at mid-integration, where the wider pair has drained more of
        # the reservoir, so the estimate falls by less than the square root of 2 (1.15 at tt on the schematic).
        if not NETLIST.exists():
            self.fail(f"{NETLIST} is missing; run make netlist first")
        parts = []
        for text in (NETLIST.read_text(), doubled(NETLIST.read_text())):
            with tempfile.TemporaryDirectory() as name:
                folder = Path(name)
                (folder / "cells.spice").write_text(text)
                status, figures, message = self.run_script(folder, folder / "cells.spice")
                self.assertEqual(status, 0, message)
                parts.append(figures["fia_noise_uv_cm_0p6"])
        ratio = parts[0] / parts[1]
        print(f"FIA part {parts[0]:.1f} uV, widths doubled {parts[1]:.1f} uV, ratio {ratio:.3f}")
        self.assertGreater(ratio, 1.08)
        self.assertLess(ratio, 1.5)

    def test_netlist_without_pair_fails(self):
        with tempfile.TemporaryDirectory() as name:
            status, figures, message = self.run_script(Path(name), CASES / "noise_no_pair.spice")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("FIA input pair", message)


if __name__ == "__main__":
    unittest.main()
