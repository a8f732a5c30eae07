"""Extracted wire capacitance by net"""

import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import net_caps  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "net_caps.spice"


class NetCapsTest(unittest.TestCase):
    def test_totals_count_both_ends_and_drop_prefixes(self):
        totals, pairs = net_caps.capacitances(CASE.read_text())
        self.assertAlmostEqual(totals["fia_clkb"], 3.5)
        self.assertAlmostEqual(totals["clkd"], 2.0)
        self.assertAlmostEqual(pairs[("clkd", "fia_clkb")], 1.5)
        self.assertAlmostEqual(totals["quench"], 0.1)

    def test_units(self):
        self.assertAlmostEqual(net_caps.femtofarads("2f"), 2.0)
        self.assertAlmostEqual(net_caps.femtofarads("6.4e-17"), 0.064)
        self.assertAlmostEqual(net_caps.femtofarads("100a"), 0.1)

    def test_table_sums_the_clock_nets(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(net_caps.main([str(CASE)]), 0)
        lines = output.getvalue().splitlines()
        self.assertIn("clock sum", lines[5])
        self.assertAlmostEqual(float(lines[5].split()[2]), 3.5 + 2.0 + 3.0 + 4.0)
        self.assertTrue(lines[1].startswith("fia_clkb"))
        self.assertTrue(lines[1].endswith("clkd 1.50"))

    def test_missing_net_fails(self):
        text = CASE.read_text().replace("done_n", "other")
        broken = Path(self.id() + ".spice")
        try:
            broken.write_text(text)
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(net_caps.main([str(broken)]), 1)
        finally:
            broken.unlink()

    def test_empty_netlist_fails(self):
        with self.assertRaises(ValueError):
            net_caps.capacitances(".subckt x a b\n.ends\n")


if __name__ == "__main__":
    unittest.main()
