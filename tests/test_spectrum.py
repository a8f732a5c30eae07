#!/usr/bin/env python3
"""Tests of the spectrum figures"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import spectrum  # noqa: E402

BIN = 509
SAMPLES = 1024
PHASES = [index * 0.785 for index in range(8)]


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class IdealQuantizer(unittest.TestCase):

    def test_ideal_sndr(self):
        # One record moves by about 0.3 dB with the sine's phase, so the mean over eight phases is held
        values = [spectrum.figures(spectrum.ideal_codes(SAMPLES, BIN, -0.5, phase), BIN)["sndr_db"]
                  for phase in PHASES]
        mean = sum(values) / len(values)
        print(f"ideal 10-bit quantizer, -0.5 dBFS: mean SNDR {mean:.2f} dB, {min(values):.2f} to {max(values):.2f}")
        self.assertGreaterEqual(mean, 61.4)
        self.assertLessEqual(mean, 62.0)
        for value in values:
            self.assertGreater(value, 60.9)
            self.assertLess(value, 62.0)

    def test_enob(self):
        found = spectrum.figures(spectrum.ideal_codes(SAMPLES, BIN, -0.5), BIN)
        self.assertAlmostEqual(found["enob"], (found["sndr_db"] - 1.76) / 6.02)
        self.assertGreater(found["enob"], 9.8)

    def test_one_wrong_code_drops_sndr(self):
        codes = spectrum.ideal_codes(SAMPLES, BIN, -0.5)
        clean = spectrum.figures(codes, BIN)
        codes[100] ^= 512
        wrong = spectrum.figures(codes, BIN)
        self.assertLess(wrong["sndr_db"], clean["sndr_db"] - 10.0)
        self.assertLess(wrong["sfdr_db"], clean["sfdr_db"])

    def test_a_few_lsb_off_drops_sndr(self):
        codes = spectrum.ideal_codes(SAMPLES, BIN, -0.5)
        clean = spectrum.figures(codes, BIN)["sndr_db"]
        codes[517] += 16
        self.assertLess(spectrum.figures(codes, BIN)["sndr_db"], clean - 3.0)

    def test_half_amplitude_loses_six_db(self):
        full = spectrum.figures(spectrum.ideal_codes(SAMPLES, BIN, -0.5), BIN)["sndr_db"]
        half = spectrum.figures(spectrum.ideal_codes(SAMPLES, BIN, -6.52), BIN)["sndr_db"]
        self.assertAlmostEqual(full - half, 6.02, delta=0.8)

    def test_distortion_sets_sfdr(self):
        codes = spectrum.ideal_codes(SAMPLES, BIN, -0.5)
        third = spectrum.ideal_codes(SAMPLES, (3 * BIN) % SAMPLES, -40.0)
        distorted = [code + harmonic - 512 for code, harmonic in zip(codes, third)]
        found = spectrum.figures(distorted, BIN)
        self.assertAlmostEqual(found["sfdr_db"], 39.5, delta=1.0)

    def test_wrong_bin_reads_no_signal(self):
        codes = spectrum.ideal_codes(SAMPLES, BIN, -0.5)
        for wrong_bin in (BIN - 2, BIN + 1):
            with self.subTest(bin=wrong_bin):
                try:
                    self.assertLess(spectrum.figures(codes, wrong_bin)["sndr_db"], -20.0)
                except spectrum.SpectrumError:
                    pass


class CodeRecord(unittest.TestCase):

    def test_reads_codes(self):
        self.assertEqual(spectrum.read_codes(write("1\n1023\n0\n"), 3), [1, 1023, 0])

    def test_short_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes(write("1\n2\n"), 3)

    def test_garbled_code_fails(self):
        for text in ["1\nx\n3\n", "1\n-2\n3\n", "1\n2.5\n3\n", "1\n1024\n3\n"]:
            with self.subTest(text=text), self.assertRaises(spectrum.SpectrumError):
                spectrum.read_codes(write(text), 3)

    def test_missing_file_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes("/nonexistent/codes.txt", 3)

    def test_flat_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.figures([512] * SAMPLES, BIN)

    def test_command_fails_on_garbled_record(self):
        self.assertEqual(spectrum.main([write("1\nx\n"), "--bin", "1", "--samples", "2"]), 1)


if __name__ == "__main__":
    unittest.main()
