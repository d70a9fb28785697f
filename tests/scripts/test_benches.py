#!/usr/bin/env python3
"""Tests of the bench scripts: the trim's code pick and report, the THD reader, the log
check, the nodeset generator, and their cross-checks against plain ngspice runs of the block
at tt."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import block  # noqa: E402
import convergence  # noqa: E402
import corner  # noqa: E402
import iamp  # noqa: E402
import nodeset  # noqa: E402
import plots  # noqa: E402
import spice  # noqa: E402
import thd  # noqa: E402
import trim  # noqa: E402
import trimplan  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sweep(first, step):
    return [first + step * code for code in range(8)]


class Pick(unittest.TestCase):
    def at27(self, order):
        gains = {1: sweep(-0.62, 0.16), 10: sweep(19.41, 0.15), 100: sweep(39.66, 0.09)}
        table = {}
        for gain in order:
            for code in reversed(range(8)) if gain == 10 else range(8):
                table[(gain, code)] = gains[gain][code]
        return table

    def test_unequal_gains_in_both_orders_pick_the_same_code(self):
        first = trim.pick(self.at27((1, 10, 100)))
        second = trim.pick(self.at27((100, 10, 1)))
        self.assertEqual(first, second)
        # G=1: -0.62 + 0.16 k is closest to 0 at k = 4 (0.02); G=10: 19.41 + 0.15 k at k = 4 (20.01)
        self.assertEqual(first, {1: 4, 10: 4, 100: 4})

    def test_a_code_missing_from_the_sweep_fails(self):
        table = self.at27((1, 10, 100))
        del table[(10, 7)]
        with self.assertRaises(trim.TrimError):
            trim.pick(table)

    def test_a_gain_just_outside_the_window_is_reported_as_it_is(self):
        chosen = {1: 4, 10: 7, 100: 0}
        at27 = {(1, 4): 0.01, (10, 7): 20.3, (100, 0): 39.6}
        own = {(1, 4): -0.02, (10, 7): 20.5012, (100, 0): 39.4987}
        lines = trim.report(chosen, at27, own)
        self.assertIn("gain_g10_db = 20.5012", lines)
        self.assertIn("gain_g100_db = 39.4987", lines)
        self.assertIn("code_g10 = 7", lines)


class TrimInputs(unittest.TestCase):
    HEADER = "* tt\n.include models.spice\n.temp 85\n.param vdd=1.62\n"

    def test_the_trim_header_keeps_the_process_and_moves_temperature_and_supply(self):
        text = trim.header_at(self.HEADER, 27, 1.8)
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=1.8\n", text)
        self.assertIn(".include models.spice", text)
        self.assertEqual(trim.supply_of(text), 1.8)

    def test_a_header_without_temperature_or_supply_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.header_at(self.HEADER.replace(".temp 85\n", ""), 27, 1.8)
        with self.assertRaises(trim.TrimError):
            trim.header_at(self.HEADER.replace(".param vdd=1.62\n", ""), 27, 1.8)
        with self.assertRaises(trim.TrimError):
            trim.supply_of("* nothing\n")

    def test_missing_or_garbled_simulation_output_fails(self):
        runs = [(10, 3), (10, 4)]
        self.assertEqual(trim.gains_from("g10c3 = 1.99e+01\ng10c4 = 2.01e+01\n", runs), {(10, 3): 19.9, (10, 4): 20.1})
        with self.assertRaises(trim.TrimError):
            trim.gains_from("g10c3 = 1.99e+01\n", runs)
        with self.assertRaises(trim.TrimError):
            trim.gains_from("g10c3 = 1.99e+01\ng10c4 = nan\n", runs)

    def test_the_script_fails_outside_signoff(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], env=env, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)


class SearchCount(unittest.TestCase):
    def test_a_sweep_past_the_search_count_is_refused(self):
        header = ".temp 27\n.param vdd=1.8"
        runs = [(gain, code) for gain in trim.GAINS for code in trimplan.CODES]
        self.assertEqual(len(runs), trim.SEARCH_RUNS)
        text = trim.deck(header, "netlist.spice", runs, trim.SEARCH_RUNS)
        self.assertEqual(text.count("ac lin 1 100k 100k"), trim.SEARCH_RUNS)
        self.assertIn(f".include {trim.NODESET}", text)
        with self.assertRaises(trim.TrimError):
            trim.deck(header, "netlist.spice", runs + [(1, 0)], trim.SEARCH_RUNS)
        with self.assertRaises(trim.TrimError):
            trim.deck(header, "netlist.spice", runs[:4], 3)


class CornerRunner(unittest.TestCase):
    DECK = "\n".join(["* ac: a title", ".param select_g10=1", "* guesses", ".include $ROOT/benches/iamp.nodeset",
                      "xdut a b iamp", ".control", "ac lin 1 1k 1k", "print x", ".endc", ".end", ""])

    def test_a_deck_splits_at_its_guesses_and_control_section(self):
        title, body, control = corner.split_deck(self.DECK)
        self.assertEqual(title, "* ac: a title")
        self.assertEqual(body, [".param select_g10=1", "* guesses", ".include $ROOT/benches/iamp.nodeset", "xdut a b iamp"])
        self.assertEqual(control, [".control", "ac lin 1 1k 1k", "print x", ".endc"])
        for name in ("ac.sp", "noise.sp", "thd.sp", "cmrr.sp"):
            with open(os.path.join(ROOT, "benches", name)) as source:
                corner.split_deck(source.read(), name)

    def test_a_deck_without_title_guesses_or_one_control_section_fails(self):
        broken = (self.DECK.split("\n", 1)[1], self.DECK.replace(".include $ROOT/benches/iamp.nodeset\n", ""),
                  self.DECK.replace("xdut a b iamp\n", ".include $ROOT/benches/iamp.nodeset\n"),
                  self.DECK.replace(".endc\n", ""), self.DECK + ".control\n.endc\n", "")
        for text in broken:
            with self.assertRaises(corner.DeckError):
                corner.split_deck(text)

    def test_the_guesses_take_the_place_of_the_nodeset(self):
        title, body, control = corner.split_deck(self.DECK)
        text = corner.extracted_deck(title, ".temp -40\n.param vdd=1.62", "/x/iamp.spice", body, control,
                                     {"xdut.qa": 0.17105, "voutp": 0.8091})
        self.assertTrue(text.startswith("* ac: a title\n.temp -40\n.param vdd=1.62\n.include /x/iamp.spice\n"))
        self.assertIn("* guesses\n.nodeset v(xdut.qa)=0.17105\n.nodeset v(voutp)=0.8091\nxdut a b iamp\n", text)
        self.assertNotIn("iamp.nodeset", text)
        self.assertTrue(text.endswith(".endc\n.end\n"))

    def test_only_name_and_number_lines_are_figures(self):
        log = "\n".join(["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "bw_hz               =  6.495243e+06",
                         "bw_g10_mhz = 6.495243e+00", "gain = nan", "v(voutp) = 0.9", "THD: 0.2 %", "x = -1.5e-3"])
        self.assertEqual(corner.figures(log), ["bw_hz = 6.495243e+06", "bw_g10_mhz = 6.495243e+00", "x = -1.5e-3"])

    def test_a_missing_or_empty_nodeset_fails(self):
        self.assertIn("xdut.qa", corner.guessed_nodes())
        for name in ("missing.nodeset", "empty.txt"):
            with self.assertRaises(corner.DeckError):
                corner.guessed_nodes(os.path.join(CASES, "convergence", name))

    def test_the_script_fails_outside_signoff_or_without_a_deck(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        script = os.path.join(ROOT, "benches", "corner.py")
        for args in ([script, os.path.join(ROOT, "benches", "ac.sp")], [script]):
            done = subprocess.run([sys.executable, *args], env=env, capture_output=True, text=True)
            self.assertEqual(done.returncode, 2)


class ConvergenceLog(unittest.TestCase):
    def log(self, name):
        return os.path.join(CASES, "convergence", name)

    def test_a_run_that_stayed_with_newton_passes(self):
        convergence.check(self.log("clean.txt"))
        self.assertEqual(convergence.main([self.log("clean.txt")]), 0)

    def test_stepping_or_a_dropped_nodeset_fails(self):
        for name, says in (("gmin.txt", "gmin stepping"), ("source.txt", "source stepping"),
                           ("optran.txt", "transient"), ("nodeset.txt", "lacks")):
            with self.subTest(name):
                with self.assertRaisesRegex(convergence.LogError, says):
                    convergence.check(self.log(name))
                self.assertEqual(convergence.main([self.log("clean.txt"), self.log(name)]), 1)

    def test_a_missing_empty_or_unstarted_log_fails(self):
        for name in ("missing.txt", "empty.txt", "no_circuit.txt"):
            with self.subTest(name):
                with self.assertRaises(convergence.LogError):
                    convergence.check(self.log(name))

    def test_the_script_fails_outside_signoff_without_a_log(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convergence.py")],
                              env={"PATH": os.environ.get("PATH", "")}, capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)


class Nodeset(unittest.TestCase):
    def case(self, name):
        return os.path.join(CASES, "nodeset", name)

    def test_analog_logic_and_tap_nets_are_told_apart(self):
        ports, nets = nodeset.top_nets(self.case("top.spice"))
        self.assertEqual(ports[:5], ["vinp", "vinn", "voutp", "voutn", "iref"])
        self.assertEqual(nets, ["pa", "pb", "la", "r1a_g10", "t0_g10", "sel_g10", "trm0", "trm0b", "g1_b", "qa",
                                "trim2_b"])
        analog, logic, taps = nodeset.guessed(ports, nets)
        self.assertEqual(analog, ["voutp", "voutn", "iref", "xdut.pa", "xdut.pb", "xdut.la", "xdut.qa"])
        self.assertEqual(logic, [("xdut.sel_g10", ("select_g10", False)), ("xdut.trm0", ("bit0", False)),
                                 ("xdut.trm0b", ("bit0", True)), ("xdut.g1_b", ("select_g1", True)),
                                 ("xdut.trim2_b", ("bit2", True))])
        self.assertEqual(taps, [("xdut.r1a_g10", "select_g10"), ("xdut.t0_g10", "select_g10")])

    def test_a_setting_gives_each_logic_net_its_level(self):
        setting = nodeset.parameters(100, 5)
        self.assertEqual(setting, {"select_g1": 0, "select_g10": 0, "select_g100": 1, "bit0": 1, "bit1": 0, "bit2": 1})
        self.assertEqual(nodeset.logic_level(("bit1", True), setting, 1.8), 1.8)
        self.assertEqual(nodeset.logic_level(("bit2", False), setting, 1.8), 1.8)
        self.assertEqual(nodeset.logic_level(("select_g10", False), setting, 1.8), 0)
        for gain, code in ((3, 0), (10, 8), (10, -1)):
            with self.assertRaises(nodeset.NodesetError):
                nodeset.parameters(gain, code)

    def test_a_logic_net_off_its_level_fails(self):
        logic = [("xdut.trm0", ("bit0", False)), ("xdut.trm0b", ("bit0", True))]
        setting = nodeset.parameters(1, 1)
        inside = nodeset.LOGIC_TOLERANCE * 0.9
        nodeset.check_logic(logic, setting, {"xdut.trm0": 1.8 - inside, "xdut.trm0b": inside}, 1.8)
        past = nodeset.LOGIC_TOLERANCE * 1.1
        for found in ({"xdut.trm0": 1.8 - past, "xdut.trm0b": 0}, {"xdut.trm0": 1.8, "xdut.trm0b": past}):
            with self.assertRaises(nodeset.NodesetError):
                nodeset.check_logic(logic, setting, found, 1.8)

    def test_tap_levels_need_a_setting_of_each_kind(self):
        taps = [("xdut.r1a_g1", "select_g1")]
        selected = (nodeset.parameters(1, 0), {"xdut.r1a_g1": 0.59})
        floating = (nodeset.parameters(10, 0), {"xdut.r1a_g1": 0.75})
        for points in ([selected, floating], [floating, selected]):
            self.assertEqual(nodeset.tap_levels(taps, points), [("xdut.r1a_g1", ("select_g1", 0.59, 0.75))])
        for points in ([selected], [floating]):
            with self.assertRaises(nodeset.NodesetError):
                nodeset.tap_levels(taps, points)

    def test_a_schematic_outside_the_subset_fails(self):
        for name in ("device_card.spice", "no_ends.spice", "other_top.spice", "leading_plus.spice", "missing.spice"):
            with self.subTest(name):
                with self.assertRaises(nodeset.NodesetError):
                    nodeset.top_nets(self.case(name))

    def test_the_file_says_it_is_generated(self):
        text = nodeset.nodeset_text([("xdut.pa", 1.30339812, -0.0131), ("voutp", 0.9, 0.5012)],
                                    [("xdut.trm0b", ("bit0", True))],
                                    [("xdut.r1a_g1", ("select_g1", 0.591131, 0.746691))])
        self.assertTrue(text.startswith("* generated by benches/nodeset.py"))
        self.assertIn(".nodeset v(xdut.pa)={1.3034-0.0131*(vdd-1.8)}\n.nodeset v(voutp)={0.9+0.5012*(vdd-1.8)}\n", text)
        self.assertIn(".nodeset v(xdut.trm0b)={vdd*(1-bit0)}\n", text)
        self.assertTrue(text.endswith(".nodeset v(xdut.r1a_g1)={0.591131*select_g1+0.746691*(1-select_g1)}\n"))

    def test_slopes_follow_the_supply(self):
        nodes = [("xdut.s3a", 1.58), ("xdut.pa", 1.31)]
        low = (1.62, {"xdut.s3a": 1.40, "xdut.pa": 1.32})
        high = (1.98, {"xdut.s3a": 1.76, "xdut.pa": 1.30})
        slopes = nodeset.supply_slopes(nodes, low, high)
        self.assertEqual([node for node, _, _ in slopes], ["xdut.s3a", "xdut.pa"])
        self.assertAlmostEqual(slopes[0][2], 1.0)
        self.assertAlmostEqual(slopes[1][2], -0.02 / 0.36)
        # the ends given the wrong way round, or a node missing at one end, fail
        with self.assertRaises(nodeset.NodesetError):
            nodeset.supply_slopes(nodes, high, low)
        with self.assertRaises(nodeset.NodesetError):
            nodeset.supply_slopes(nodes, low, (1.98, {"xdut.s3a": 1.76}))

    def test_ngspice_reads_a_guess_along_the_supply(self):
        # the expression form, as ngspice parses it in a deck
        deck = "\n".join(["* slope", ".param vdd=1.98", ".nodeset v(a)=" + nodeset.analog_expression(1.58, 0.976),
                           "r1 a 0 1k", ".control", "op", "print v(a)", ".endc", ".end", ""])
        folder = tempfile.mkdtemp()
        try:
            self.assertIn("v(a) = 0", spice.run(deck, folder, "slope"))
        finally:
            shutil.rmtree(folder)

    def test_the_committed_nodeset_is_what_the_generator_writes(self):
        folder = tempfile.mkdtemp()
        try:
            with open(nodeset.OUT) as committed:
                self.assertEqual(nodeset.generate(folder), committed.read(), "rerun benches/nodeset.py")
        finally:
            shutil.rmtree(folder)


class ThdReader(unittest.TestCase):
    def wave(self, third=0.01, periods=6, points=500):
        step = 1e-6 / points
        times = [k * step for k in range(periods * points + 1)]
        values = [math.sin(2 * math.pi * 1e6 * t) + third * math.sin(3 * 2 * math.pi * 1e6 * t) for t in times]
        return times, values

    def test_a_known_third_harmonic(self):
        times, values = self.wave(0.01)
        self.assertAlmostEqual(thd.thd_db(times, values), -40.0, delta=0.05)
        times, values = self.wave(0.001)
        self.assertAlmostEqual(thd.thd_db(times, values), -60.0, delta=0.05)

    def test_short_uneven_or_garbled_waves_fail(self):
        times, values = self.wave(0.01, periods=3)
        with self.assertRaises(thd.WaveError):
            thd.thd_db(times, values)
        times, values = self.wave(0.01)
        times[100] += 1e-10
        times[200] += 3e-10
        with self.assertRaises(thd.WaveError):
            thd.thd_db(times, values)
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, thd.WAVE)
            with open(path, "w") as out:
                out.write("0 0.1\n1e-9 zero\n")
            with self.assertRaises(thd.WaveError):
                thd.read_wave(path)
            with self.assertRaises(thd.WaveError):
                thd.read_wave(os.path.join(folder, "missing.dat"))
            self.assertNotEqual(thd.main([folder + "/none"]), 0)
        finally:
            shutil.rmtree(folder)


class Plots(unittest.TestCase):
    """The plot script on made-up run folders."""

    def write_runs(self, folder, skip=None):
        for corner in plots.CORNERS:
            if corner == skip:
                continue
            for bench, name, rows in (
                ("ac", "ac_g10.dat", [(10 ** (3 + k / 10), 20 - k / 10) for k in range(60)]),
                ("noise", "noise_g10.dat", [(10 ** (k / 10), 1e-7 / (1 + k)) for k in range(70)]),
            ):
                os.makedirs(os.path.join(folder, bench, corner), exist_ok=True)
                with open(os.path.join(folder, bench, corner, name), "w") as out:
                    out.writelines(f"{x:.6e} {y:.6e}\n" for x, y in rows)
            os.makedirs(os.path.join(folder, "thd", corner), exist_ok=True)
            with open(os.path.join(folder, "thd", corner, thd.WAVE), "w") as out:
                for k in range(6 * 200 + 1):
                    t = k * 5e-9
                    out.write(f"{t:.6e} {math.sin(2 * math.pi * 1e6 * t) + 0.001 * math.sin(6 * math.pi * 1e6 * t):.9e}\n")

    def test_three_images_from_complete_runs(self):
        folder = tempfile.mkdtemp()
        try:
            self.write_runs(os.path.join(folder, "runs"))
            self.assertEqual(plots.main([os.path.join(folder, "runs"), os.path.join(folder, "out")]), 0)
            for name in ("gain_g10.svg", "noise_g10.svg", "thd_g1.svg"):
                with open(os.path.join(folder, "out", name)) as image:
                    self.assertIn("<polyline" if name != "thd_g1.svg" else "stroke-width=\"5\"", image.read())
        finally:
            shutil.rmtree(folder)

    def test_a_missing_corner_or_garbled_data_fails(self):
        folder = tempfile.mkdtemp()
        try:
            self.write_runs(os.path.join(folder, "runs"), skip="ss_hot")
            self.assertNotEqual(plots.main([os.path.join(folder, "runs"), os.path.join(folder, "out")]), 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out")))
            self.write_runs(os.path.join(folder, "runs"))
            with open(os.path.join(folder, "runs", "noise", "tt", "noise_g10.dat"), "a") as out:
                out.write("1e8 -1e-9\n")
            self.assertNotEqual(plots.main([os.path.join(folder, "runs"), os.path.join(folder, "out")]), 0)
        finally:
            shutil.rmtree(folder)


def committed_cells(folder):
    subprocess.run([iamp.HILTILE, "build", os.path.dirname(iamp.PRIMS), "--out", folder], check=True, capture_output=True)
    return os.path.join(folder, "spice")


class AgainstPlainRuns(unittest.TestCase):
    """The bench scripts against plain ngspice runs of the committed block at tt."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.cells = committed_cells(os.path.join(cls.folder, "cells"))
        cls.ports = block.read_ports(cls.cells)
        cls.netlist = os.path.join(cls.folder, "netlist.spice")
        with open(cls.netlist, "w") as out:
            for cell in sorted(cls.ports):
                with open(os.path.join(cls.cells, cell + ".spice")) as source:
                    out.write(source.read())
            with open(iamp.IAMP) as source:
                out.write(source.read())
        point = iamp.CORNERS[0]
        cls.header = "\n".join(spice.model_lines(point) + [".temp 27", ".param vdd=1.8", ""])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def sizing_sweep(self):
        build = iamp.Build(self.cells, self.ports, iamp.IAMP, "", "")
        gains, _, _ = iamp.sweep_codes(iamp.CORNERS[0], build, trim.VICM, os.path.join(self.folder, "sizing"), "codes")
        return gains

    def test_trim_gain_and_code_against_the_sizing_sweep(self):
        runs = [(gain, code) for gain in trim.GAINS for code in trimplan.CODES]
        text = spice.run(trim.deck(self.header, self.netlist, runs, trim.SEARCH_RUNS), os.path.join(self.folder, "trim"), "sweep")
        found = trim.gains_from(text, runs)
        plain = self.sizing_sweep()
        for gain in trim.GAINS:
            for code in trimplan.CODES:
                # a factor of 2 is 6 dB; the two decks differ only in how the sources are set
                self.assertAlmostEqual(found[(gain, code)], plain[gain][code], delta=0.01)
            self.assertEqual(trim.pick(found)[gain], trimplan.best_code(plain[gain], trim.target_db(gain)))

    def test_corner_runner_against_the_plain_deck(self):
        with open(os.path.join(ROOT, "benches", "ac.sp")) as source:
            text = source.read()
        plain = spice.run("\n".join(["* ac, plain", self.header, f".include {self.netlist}",
                                      text.split("\n", 1)[1].replace("$ROOT", ROOT)]), os.path.join(self.folder, "ac"), "plain")
        here = os.path.join(self.folder, "corner")
        header = os.path.join(self.folder, "header.spice")
        with open(header, "w") as out:
            out.write(self.header)
        env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=self.netlist, SIGNOFF_DIR=here)
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "corner.py"), os.path.join(ROOT, "benches", "ac.sp")],
                              env=env, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        ours = spice.values(done.stdout, ["bw_g10_mhz", "gain_100k_db"])
        theirs = spice.values(plain, ["bw_g10_mhz", "gain_100k_db"])
        # the same deck from other guesses lands on the same operating point
        self.assertAlmostEqual(ours["bw_g10_mhz"], theirs["bw_g10_mhz"], delta=1e-4 * theirs["bw_g10_mhz"])
        self.assertAlmostEqual(ours["gain_100k_db"], theirs["gain_100k_db"], delta=1e-4)

    def test_thd_against_ngspice_fourier(self):
        with open(os.path.join(ROOT, "benches", "thd.sp")) as source:
            body = source.read().split("\n", 1)[1].replace("$ROOT", ROOT)
        deck = "\n".join(["* thd cross-check", self.header, f".include {self.netlist}", body])
        here = os.path.join(self.folder, "thd")
        text = spice.run(deck, here, "thd")
        found = re.search(r"THD:\s*([0-9.eE+-]+)\s*%", text)
        self.assertIsNotNone(found, "ngspice printed no fourier THD")
        fourier = 20 * math.log10(float(found.group(1)) / 100)
        times, values = thd.read_wave(os.path.join(here, thd.WAVE))
        ours = thd.thd_db(times, values)
        # over 4 periods against ngspice's last period, so not equal; a factor of 2 is 6 dB
        self.assertLess(abs(ours - fourier), 2.0, f"thd.py {ours:.2f} dB against fourier {fourier:.2f} dB")


if __name__ == "__main__":
    unittest.main(verbosity=2)
