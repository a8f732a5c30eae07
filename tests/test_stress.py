"""Device voltage stress"""

import io
import os
import re
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import stress  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOTH = ["xfirst.xpair", "xsecond.xpair"]


def run(paths, waves="stress_waves.txt", cells="stress_cells.spice", folder=CASES, vdd="1.8", extra=(),
        deck="stress_deck.sp"):
    """Exit code and {figure: value} of one run of the script on the test cases."""
    arguments = ["--dir", str(folder), "--deck", deck, "--cells", cells, "--waves", waves, *extra, *paths]
    environment = {} if vdd is None else {"SIGNOFF_VDD": vdd}
    out, err = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True), redirect_stdout(out), redirect_stderr(err):
        code = stress.main(arguments)
    values = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values, out.getvalue() + err.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_figures_of_both_instances(self):
        # PMOS drain 2.05 V over its 1.8 V well, PMOS gate at -0.05 V over a 1.8 V drain
        code, values, _ = run(BOTH)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["forward_bias_mv"], 250.0, places=6)
        self.assertAlmostEqual(values["junction_margin_mv"], 50.0, places=6)
        self.assertAlmostEqual(values["gate_v"], 1.85, places=9)
        self.assertAlmostEqual(values["gate_margin_mv"], 50.0, places=6)
        self.assertAlmostEqual(values["drain_source_v"], 1.6, places=9)
        self.assertAlmostEqual(values["drain_source_margin_mv"], 300.0, places=6)
        self.assertAlmostEqual(values["rating_margin_mv"], 50.0, places=6)

    def test_worst_device_first_and_last(self):
        # The worst junction is in xfirst and the worst gate in xsecond, so each order puts one of them last
        for paths in (BOTH, BOTH[::-1]):
            code, values, text = run(paths)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(values["forward_bias_mv"], 250.0, places=6)
            self.assertAlmostEqual(values["gate_v"], 1.85, places=9)
            self.assertIn("drain junction 250 mV at xfirst.xpair.xmp, 0.0030 us", text)
            self.assertIn("gate to drain 1.85 V at xsecond.xpair.xmp, 0.0020 us", text)

    def test_each_instance_alone(self):
        # xsecond alone has its NMOS source 0.12 V under ground, and xfirst alone a 1.8 V gate
        code, values, _ = run(["xsecond.xpair"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["forward_bias_mv"], 120.0, places=6)
        code, values, _ = run(["xfirst.xpair"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_v"], 1.8, places=9)
        self.assertAlmostEqual(values["gate_margin_mv"], 100.0, places=6)
        self.assertAlmostEqual(values["drain_source_v"], 1.15, places=9)

    def test_swapped_polarity_changes_the_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("stress_deck.sp", "stress_waves.txt"):
                shutil.copy(CASES / name, folder)
            text = (CASES / "stress_cells.spice").read_text()
            swapped = text.replace("nfet", "tmp").replace("pfet", "nfet").replace("tmp", "pfet")
            (Path(folder) / "stress_cells.spice").write_text(swapped)
            code, values, _ = run(BOTH, folder=folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["forward_bias_mv"], 2050.0, places=6)

    def test_supply_from_node_or_environment(self):
        code, values, text = run(BOTH, vdd="1.62", extra=["--supply", "vdda"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_margin_mv"], 50.0, places=6)
        self.assertIn("vdda 1.8 V from largest value of vdda", text)
        code, values, text = run(BOTH, vdd="1.62")
        self.assertAlmostEqual(values["gate_margin_mv"], -130.0, places=6)
        self.assertIn("from SIGNOFF_VDD", text)

    def test_prefix(self):
        code, values, _ = run(BOTH, extra=["--prefix", "comp"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["comp_junction_margin_mv"], 50.0, places=6)
        self.assertNotIn("junction_margin_mv", values)


def run_thick(paths, folder=CASES):
    return run(paths, waves="stress_thick_waves.txt", cells="stress_thick_cells.spice", folder=folder,
               deck="stress_thick_deck.sp")


def thick_copy(folder, old, new):
    """Copy the thick-oxide case into folder with one model name replaced."""
    for name in ("stress_thick_deck.sp", "stress_thick_waves.txt"):
        shutil.copy(CASES / name, folder)
    text = (CASES / "stress_thick_cells.spice").read_text()
    (Path(folder) / "stress_thick_cells.spice").write_text(text.replace(old, new))


class Ratings(unittest.TestCase):
    # Each instance holds a 5 V NMOS (xmh) in series with a 1.8 V NMOS (xmt), judged at vdda 1.8 V

    def test_thick_oxide_held_to_its_own_rating(self):
        # A 4.8 V gate on the 5 V device leaves 200 mV, and the 1.8 V device has 1 V across it
        code, values, text = run_thick(["xrated"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_v"], 4.8, places=9)
        self.assertAlmostEqual(values["gate_margin_mv"], 200.0, places=6)
        self.assertAlmostEqual(values["drain_source_margin_mv"], 1900.0, places=6)
        self.assertAlmostEqual(values["rating_margin_mv"], 200.0, places=6)
        self.assertIn("1 of them thick-oxide devices", text)
        self.assertIn("least margin 200 mV at xrated.xmh, gate to source 4.8 V against 5 V", text)

    def test_thick_oxide_over_its_rating(self):
        code, values, _ = run_thick(["xgate"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_margin_mv"], -300.0, places=6)
        self.assertAlmostEqual(values["rating_margin_mv"], -300.0, places=6)

    def test_thick_oxide_drain_to_source(self):
        # 6 V drain to source and 3 V gate are inside the 5 V device's rating, so the 1.8 V device's 1 V gate
        # sets the margins, and the same voltages on a 1.8 V device fail by 4.1 and 1.1 V
        code, values, _ = run_thick(["xdrain"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["drain_source_v"], 6.0, places=9)
        self.assertAlmostEqual(values["gate_margin_mv"], 900.0, places=6)
        self.assertAlmostEqual(values["drain_source_margin_mv"], 1900.0, places=6)
        with tempfile.TemporaryDirectory() as folder:
            thick_copy(folder, "nfet_g5v0d10v5", "nfet_01v8")
            code, values, _ = run_thick(["xdrain"], folder=folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_margin_mv"], -1100.0, places=6)
        self.assertAlmostEqual(values["drain_source_margin_mv"], -4100.0, places=6)
        self.assertAlmostEqual(values["rating_margin_mv"], -4100.0, places=6)

    def test_thin_oxide_drain_to_source(self):
        # Gates within 1 V of both ends, 2 V from drain to source against vdda + 0.1 V
        code, values, text = run_thick(["xthin"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_v"], 1.0, places=9)
        self.assertAlmostEqual(values["drain_source_v"], 2.0, places=9)
        self.assertAlmostEqual(values["gate_margin_mv"], 900.0, places=6)
        self.assertAlmostEqual(values["drain_source_margin_mv"], -100.0, places=6)
        self.assertAlmostEqual(values["rating_margin_mv"], -100.0, places=6)
        self.assertIn("least margin -100 mV at xthin.xmt, drain to source 2 V against 1.9 V", text)

    def test_worst_over_all_instances(self):
        code, values, _ = run_thick(["xrated", "xgate", "xdrain", "xthin"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["gate_margin_mv"], -300.0, places=6)
        self.assertAlmostEqual(values["drain_source_margin_mv"], -100.0, places=6)
        self.assertAlmostEqual(values["rating_margin_mv"], -300.0, places=6)

    def test_unrated_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            thick_copy(folder, "nfet_g5v0d10v5", "nfet_03v3_nvt")
            code, values, text = run_thick(["xrated"], folder=folder)
        self.assertEqual(code, 1)
        self.assertEqual(values, {})
        self.assertIn("xrated.xmh is a sky130_fd_pr__nfet_03v3_nvt, which has no voltage rating here", text)


class BadInput(unittest.TestCase):
    def assertFails(self, expected, **options):
        code, values, text = run(options.pop("paths", BOTH), **options)
        self.assertEqual(code, 1)
        self.assertEqual(values, {})
        self.assertIn(expected, text)

    def test_missing_waveform_file(self):
        self.assertFails("cannot read waveforms", waves="stress_waves_absent.txt")

    def test_garbled_value(self):
        self.assertFails("line 4 holds '9.00000x0e-01'", waves="stress_waves_garbled.txt")

    def test_short_row(self):
        self.assertFails("line 5 has 10 fields, not 11", waves="stress_waves_short_row.txt")

    def test_net_without_waveform(self):
        self.assertFails("xsecond.xpair.mid", waves="stress_waves_no_mid.txt")

    def test_no_devices(self):
        self.assertFails("no MOS device under xload", paths=["xload"])

    def test_unknown_instance(self):
        self.assertFails("no instance xthird", paths=["xthird.xpair"])

    def test_missing_cell_netlist(self):
        self.assertFails("which no netlist defines", cells="stress_deck.sp")

    def test_no_supply(self):
        self.assertFails("SIGNOFF_VDD is not set", vdd=None)

    def test_unterminated_subcircuit(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("stress_deck.sp", "stress_waves.txt"):
                shutil.copy(CASES / name, folder)
            text = (CASES / "stress_cells.spice").read_text().replace(".ends", "")
            (Path(folder) / "stress_cells.spice").write_text(text)
            self.assertFails("has no .ends", folder=folder)


# Quiet values of every node of the clock excursion case, and departures from them by time point, 0.5 ns apart
QUIET = {"vdda_comp": 1.8, "clk": 0.0, "cref": 1.2, "top_p": 0.9, "top_n": 0.9, "outp": 0.0, "outn": 1.8,
         "xdut.clkb": 1.8, "xdut.fia_outp": 0.9, "xdut.fia_outn": 0.9, "xdut.xpre.clkd": 0.0, "xdut.xpre.sp": 1.2,
         "xdut.xpre.sn": 0.4, "xdut.xpre.top": 1.6, "xdut.xpre.bot": 0.2, "xdut.xpre.sharep": 1.2}
EVENTS = {1: {"xdut.clkb": 1.85},
          3: {"xdut.xpre.clkd": -0.24, "xdut.xpre.top": 2.3, "xdut.xpre.bot": -0.6},
          5: {"vdda_comp": 1.9, "outp": 1.93}}
EXEMPT = ["vref", "inp", "inn", "top", "bot", "sp", "sn", "fia_outp", "fia_outn"]
CLOCK_FILES = ("stress_clock_deck.sp", "stress_clock_cells.spice")


def write_waves(folder, events=EVENTS, quiet=QUIET, drop=()):
    """Write a wrdata table of seven time points with the given departures from the quiet values."""
    names = [name for name in quiet if name not in drop]
    lines = [" ".join(["time"] + [f"v({name})" if "." not in name else name for name in names])]
    for point in range(7):
        row = dict(quiet, **events.get(point, {}))
        lines.append(" ".join([f"{point * 0.5e-9:.6e}"] + [f"{row[name]:.6e}" for name in names]))
    (Path(folder) / "stress_clock_waves.txt").write_text("\n".join(lines) + "\n")


def run_clock(folder, exempt=EXEMPT, extra=("--case-length", "1e-9")):
    return run(["xdut"], waves="stress_clock_waves.txt", cells="stress_clock_cells.spice", folder=folder,
               deck="stress_clock_deck.sp", extra=["--excursion", *exempt, "--supply", "vdda_comp", *extra])


class ClockExcursion(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        for name in CLOCK_FILES:
            shutil.copy(CASES / name, self.folder)

    def rename(self, old, new):
        """Give a net of the pre-amplifier another name in the cell netlist."""
        path = Path(self.folder) / "stress_clock_cells.spice"
        text = path.read_text()
        path.write_text(re.sub(rf"(?<=[ \n]){old}(?=[ \n])", new, text))

    def assertFails(self, expected, **options):
        code, values, text = run_clock(self.folder, **options)
        self.assertEqual(code, 1)
        self.assertEqual(values, {})
        self.assertIn(expected, text)

    def test_worst_net_and_time(self):
        # clkd 240 mV under vss wins, while the plates beyond the rails are left out
        write_waves(self.folder)
        code, values, text = run_clock(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["clock_excursion_mv"], 240.0, places=6)
        self.assertIn("6 nets under xdut judged against vdda_comp and 0, 11 left out", text)
        self.assertIn("clock excursion 240 mV at xdut.xpre.clkd, 0.0015 us", text)

    def test_each_case(self):
        # outp 1.93 V is 30 mV over the vdda of its own time point, which has risen to 1.9 V
        write_waves(self.folder)
        code, _, text = run_clock(self.folder)
        self.assertEqual(code, 0)
        lines = [line for line in text.splitlines() if line.startswith("stress: case")]
        self.assertEqual(len(lines), 3)
        self.assertTrue(lines[0].startswith("stress: case 1 from 0 us, rating margin "))
        self.assertTrue(lines[0].endswith("clock excursion 50 mV at xdut.clkb"))
        self.assertIn("junction margin -300 mV at xdut.xpre.xmb, source junction (xdut.xpre.bot)", lines[1])
        self.assertTrue(lines[1].endswith("clock excursion 240 mV at xdut.xpre.clkd"))
        self.assertTrue(lines[2].startswith("stress: case 3 from 0.002 us"))
        self.assertTrue(lines[2].endswith("clock excursion 30 mV at outp"))

    def test_rating_margin_names_its_nodes(self):
        # The plate at 2.3 V puts 2.54 V from clkd to the top plate across XMT, against vdda 1.9 V + 0.1 V
        write_waves(self.folder)
        _, _, text = run_clock(self.folder)
        self.assertIn("case 2 from 0.001 us, rating margin -540 mV at xdut.xpre.xmt, gate to source 2.54 V "
                      "against 2 V (xdut.xpre.clkd to xdut.xpre.top)", text)

    def test_inside_the_rails_reads_zero(self):
        inside = {name: min(max(value, 0.1), 1.7) for name, value in QUIET.items()}
        inside["vdda_comp"] = 1.8
        write_waves(self.folder, events={}, quiet=inside)
        code, values, text = run_clock(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(values["clock_excursion_mv"], 0.0)
        self.assertIn("clock excursion -100 mV", text)

    def test_without_the_option(self):
        write_waves(self.folder)
        code, values, text = run(["xdut"], waves="stress_clock_waves.txt", cells="stress_clock_cells.spice",
                                 folder=self.folder, deck="stress_clock_deck.sp", extra=["--supply", "vdda_comp"])
        self.assertEqual(code, 0)
        self.assertNotIn("clock_excursion_mv", values)
        self.assertNotIn("stress: case", text)
        self.assertIn("rating_margin_mv", values)

    def test_flattened_names(self):
        # The extraction's flat comparator names the pre-amplifier's plates xpre_top and xpre_bot
        shutil.copy(CASES / "stress_clock_flat_cells.spice", Path(self.folder) / "stress_clock_cells.spice")
        flat = {name.replace("xdut.xpre.", "xdut.xpre_"): value for name, value in QUIET.items()}
        events = {point: {name.replace("xdut.xpre.", "xdut.xpre_"): value for name, value in change.items()}
                  for point, change in EVENTS.items()}
        write_waves(self.folder, events=events, quiet=flat)
        code, values, text = run_clock(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["clock_excursion_mv"], 240.0, places=6)
        self.assertIn("xdut.xpre_top left out as top, from its flattened name xpre_top", text)
        self.assertIn("6 nets under xdut judged against vdda_comp and 0, 11 left out", text)
        self.assertIn("clock excursion 240 mV at xdut.xpre_clkd, 0.0015 us", text)

    def test_generated_names_fail(self):
        # An extraction that labels only the ports names the inner nets after their positions
        for number, net in enumerate(("top", "bot", "sp", "sn")):
            self.rename(net, f"a_{120 + number}_340#")
        self.rename("outp", "a_200_340#")
        write_waves(self.folder)
        self.assertFails("no net named top, bot, sp, sn, outp under xdut", exempt=[*EXEMPT, "outp"])

    def test_unknown_exempt_net(self):
        write_waves(self.folder)
        self.assertFails("no net named plate under xdut", exempt=[*EXEMPT, "plate"])

    def test_exempt_net_without_waveform(self):
        write_waves(self.folder, drop=["xdut.fia_outn"])
        self.assertFails("no waveform of the left-out nets xdut.fia_outn under xdut")

    def test_judged_net_without_waveform(self):
        write_waves(self.folder, drop=["xdut.xpre.sharep"])
        self.assertFails("no waveform of xdut.xpre.sharep under xdut")

    def test_nothing_left_to_judge(self):
        write_waves(self.folder)
        self.assertFails("no net left to judge under xdut",
                         exempt=[*EXEMPT, "clk", "clkb", "clkd", "outp", "outn", "sharep"])

    def test_rail_not_found(self):
        self.rename("vdda", "vdd")
        write_waves(self.folder)
        self.assertFails("no net named vdda under xdut")

    def test_cases_must_fill_the_run(self):
        write_waves(self.folder)
        self.assertFails("a run of 0.003 us is no whole number of 0.0008 us cases", extra=["--case-length", "8e-10"])


if __name__ == "__main__":
    unittest.main()
