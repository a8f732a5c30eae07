"""Comparator energy budget"""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import energy_budget  # noqa: E402
from comparator_noise import NetlistError  # noqa: E402
from ngspice_batch import SimulationError  # noqa: E402
from test_comparator_noise import signoff_environment  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"


def split(case):
    text = (CASES / case).read_text()
    return energy_budget.split_supplies(energy_budget.read_subcircuits(text))


class Parts(unittest.TestCase):
    def test_terminals_grouped_by_part(self):
        netlist, meters = split("budget_comparator.spice")
        print("meters:", meters)
        self.assertEqual(meters, [("vdda", "clock"), ("vdda", "dummies"), ("vdda", "fia_outputs"), ("vdda", "latch_delay"),
                                  ("vdda", "reservoir"), ("vref", "dummies"), ("vref", "fia_outputs")])
        cards = {line.split()[0]: line.split() for line in netlist.splitlines()}
        self.assertEqual(cards["xfia_xmtp"][1:5], ["xfia.top", "clkb", "vdda_reservoir", "vdda_reservoir"])
        self.assertEqual(cards["xfia_xmap"][1:5], ["xfia.sharep", "clkb", "vref_fia_outputs", "vdda_fia_outputs"])
        self.assertEqual(cards["xcdelay1"][1:3], ["vdda_latch_delay", "delay1"])
        self.assertEqual(cards["xfia_xmnp"][1:5], ["fia_outn", "inp", "xfia.sn", "vss"])

    def test_shared_subcircuit_ports_keep_their_outer_names(self):
        netlist, _ = split("budget_comparator.spice")
        cards = {line.split()[0]: line.split() for line in netlist.splitlines()}
        self.assertEqual(cards["xfia_xmip"][2], "clkb")

    def test_unknown_net_fails(self):
        with self.assertRaises(NetlistError):
            split("budget_unknown_net.spice")

    def test_missing_top_or_supply_fails(self):
        with self.assertRaises(NetlistError):
            energy_budget.split_supplies(energy_budget.read_subcircuits(".subckt other a b\n.ends\n"), top="comparator")
        with self.assertRaises(NetlistError):
            energy_budget.split_supplies(energy_budget.read_subcircuits(".subckt comparator a vdda\n.ends\n"))


class Figures(unittest.TestCase):
    METERS = [("vdda", "clock"), ("vref", "fia_outputs"), ("vdda", "fia_outputs")]
    PRINTED = ("energy_vdda_clock_fj = 40\nenergy_vref_fia_outputs_fj = 5\nenergy_vdda_fia_outputs_fj = 15\n"
               "wrong_decisions = 0\nenergy_total_fj = 61\n")

    def test_parts_summed_over_supplies(self):
        parts, total, unassigned = energy_budget.summarise(energy_budget.read_energies(self.PRINTED), self.METERS)
        self.assertEqual(parts, {"clock": 40, "fia_outputs": 20})
        self.assertEqual((total, unassigned), (61, 1))

    def test_wrong_decision_fails(self):
        printed = self.PRINTED.replace("wrong_decisions = 0", "wrong_decisions = 1")
        with self.assertRaises(SimulationError):
            energy_budget.summarise(energy_budget.read_energies(printed), self.METERS)

    def test_missing_or_garbled_figures_fail(self):
        for printed in (self.PRINTED.replace("energy_total_fj = 61\n", ""),
                        self.PRINTED.replace("wrong_decisions = 0\n", ""),
                        self.PRINTED.replace("energy_vdda_clock_fj = 40\n", "")):
            with self.assertRaises(SimulationError):
                energy_budget.summarise(energy_budget.read_energies(printed), self.METERS)
        with self.assertRaises(SimulationError):
            energy_budget.read_energies("energy_total_fj = nan(garbled\n")


class Whole(unittest.TestCase):
    def test_schematic_parts_add_up(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            output = io.StringIO()
            with signoff_environment(folder, NETLIST), redirect_stdout(output), redirect_stderr(output):
                status = energy_budget.main([])
        print(output.getvalue())
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)
        total, unassigned = float(figures["energy_fj"]), float(figures["unassigned_fj"])
        self.assertGreater(total, 50)
        self.assertLess(abs(unassigned), 0.01 * total)


if __name__ == "__main__":
    unittest.main()
