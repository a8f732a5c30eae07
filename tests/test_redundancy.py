"""Monotonic search with the redundant step"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import redundancy  # noqa: E402


class Search(unittest.TestCase):
    def test_every_code_one_lsb_wide_without_offset(self):
        self.assertEqual(redundancy.moved_codes([0.0] * 11), [])

    def test_early_decisions_absorb_an_offset(self):
        # 15 mV lies inside the 8 units (18.75 mV) that every step up to the first 8-unit one leaves
        for index in range(6):
            offsets = [0.0] * 11
            offsets[index] = 15e-3
            self.assertEqual(redundancy.moved_codes(offsets), [], f"decision {index + 1}")

    def test_step_after_the_redundant_one_moves_multiples_of_16(self):
        offsets = [0.0] * 11
        offsets[6] = 1e-3
        moved = redundancy.moved_codes(offsets)
        for code in (496, 512, 528):
            self.assertIn(code, moved)

    def test_common_modes_end_near_0p3(self):
        levels = redundancy.common_modes()
        self.assertAlmostEqual(levels[0], 0.9)
        self.assertAlmostEqual(levels[-1], 0.9 - 511 * 1.2 / 1024, places=9)
        self.assertLess(levels[6] - levels[-1], 0.02)


if __name__ == "__main__":
    unittest.main()
