"""Generated sources against their generators"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class Generated(unittest.TestCase):
    def test_dac_schematic_matches_its_script(self):
        with tempfile.TemporaryDirectory() as folder:
            written = Path(folder) / "dac.sch"
            subprocess.run([sys.executable, str(ROOT / "analog" / "dac_sch.py"), str(written)], check=True,
                           capture_output=True)
            self.assertEqual(written.read_text(), (ROOT / "analog" / "dac.sch").read_text())


if __name__ == "__main__":
    unittest.main()
