#!/usr/bin/env python3
"""Tests of the sizing code: budget lines, worst-case picks, loop margins, run outputs, and
the hand model against a plain ngspice AC run of the schematic at tt."""

import cmath
import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import budget  # noqa: E402
import gmid  # noqa: E402
import iamp  # noqa: E402
import spice  # noqa: E402


class Lines(unittest.TestCase):
    def test_a_line_just_past_its_limit_misses(self):
        self.assertFalse(budget.Line("zout", "tt", 2.001, 2.0, "max", "Ohm").met)
        self.assertTrue(budget.Line("zout", "tt", 2.0, 2.0, "max", "Ohm").met)
        self.assertFalse(budget.Line("phase margin", "tt", 59.99, 60.0, "min", "deg").met)
        self.assertTrue(budget.Line("phase margin", "tt", 60.0, 60.0, "min", "deg").met)
        self.assertIn("MISS", budget.Line("thd", "tt", -55.9, -56.0, "max", "dB").text())

    def test_a_line_without_a_figure_or_with_a_wrong_sense_is_refused(self):
        with self.assertRaises(ValueError):
            budget.Line("noise", "tt", float("nan"), 1.0, "max", "mVrms")
        with self.assertRaises(ValueError):
            budget.Line("noise", "tt", None, 1.0, "max", "mVrms")
        with self.assertRaises(ValueError):
            budget.Line("noise", "tt", 0.5, 1.0, "below", "mVrms")


class Worst(unittest.TestCase):
    def test_unequal_values_in_both_orders_give_the_same_worst(self):
        one = {"ss_hot": 1.21, "tt": 1.18, "ff_cold": 1.15}
        other = dict(reversed(list(one.items())))
        for sense, expected in (("max", ("ss_hot", 1.21)), ("min", ("ff_cold", 1.15))):
            self.assertEqual(budget.worst(one, sense), expected)
            self.assertEqual(budget.worst(other, sense), expected)

    def test_ties_do_not_follow_the_order_given(self):
        self.assertEqual(budget.worst({"b": 1.0, "a": 1.0}, "max"), budget.worst({"a": 1.0, "b": 1.0}, "max"))

    def test_nothing_to_pick_from_fails(self):
        with self.assertRaises(ValueError):
            budget.worst({}, "max")


def sweep(transfer, start=1e3, stop=1e10, per_decade=200):
    decades = math.log10(stop / start)
    count = int(decades * per_decade) + 1
    return [(start * 10 ** (k / per_decade), transfer(start * 10 ** (k / per_decade))) for k in range(count)]


class LoopMargins(unittest.TestCase):
    def test_two_pole_loop_against_its_closed_form(self):
        a0, p1, p2 = 1e4, 1e3, 1e7

        def transfer(f):
            s = 1j * f
            return a0 / ((1 + s / p1) * (1 + s / p2))

        margins = budget.loop_margins(sweep(transfer))
        # unity crossing of |T| solved directly
        low, high = p1, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(transfer(middle)) > 1 else (low, middle)
        expected = 180 + math.degrees(cmath.phase(transfer(low)))
        self.assertAlmostEqual(margins.phase_deg, expected, delta=0.2)
        self.assertAlmostEqual(margins.crossover_hz, low, delta=low * 0.01)
        self.assertEqual(margins.gain_db, math.inf)

    def test_three_pole_loop_gain_margin(self):
        # three equal poles cross -180 degrees at sqrt(3) times the pole, where |T| = a0 / 8
        a0, pole = 4.0, 1e6

        def transfer(f):
            return a0 / (1 + 1j * f / pole) ** 3

        margins = budget.loop_margins(sweep(transfer))
        self.assertAlmostEqual(margins.gain_db, -20 * math.log10(a0 / 8), delta=0.05)

    def test_a_second_pole_pair_makes_a_worse_margin_win_in_both_orders(self):
        def transfer(f):
            s = 1j * f
            return 1e3 / ((1 + s / 1e3) * (1 + s / 3e6))

        base = budget.loop_margins(sweep(transfer))
        worse = budget.loop_margins(sweep(lambda f: transfer(f) / (1 + 1j * f / 1e6)))
        self.assertLess(worse.phase_deg, base.phase_deg)

    def test_positive_feedback_or_no_crossing_fails(self):
        with self.assertRaises(ValueError):
            budget.loop_margins(sweep(lambda f: -100 / (1 + 1j * f / 1e3)))
        with self.assertRaises(ValueError):
            budget.loop_margins(sweep(lambda f: 100 + 0j))
        with self.assertRaises(ValueError):
            budget.loop_margins([(1e3, 10 + 0j)])


class DoubleInjection(unittest.TestCase):
    def test_returns_the_loop_gain_whatever_the_impedance_ratio(self):
        # Middlebrook: 1 + Tv = (1 + T)(1 + Zs/Zl) and 1 + Ti = (1 + T)(1 + Zl/Zs)
        for ratio in (0.01, 1.0, 30.0):
            loop = 50 * cmath.exp(-1j * 1.2)
            tv = (1 + loop) * (1 + ratio) - 1
            ti = (1 + loop) * (1 + 1 / ratio) - 1
            # rows as the benches write them: v(gda), v(ga) and i(vja)
            v_ga = 1.0
            v_gda = -tv * v_ga
            back = ti / (1 + ti)
            voltage = [[1e3, v_gda.real, v_gda.imag, 1e3, v_ga, 0.0, 1e3, 0.0, 0.0]]
            current = [[1e3, 0.0, 0.0, 1e3, 0.0, 0.0, 1e3, back.real, back.imag]]
            (_, found), = iamp.double_injection(voltage, current)
            self.assertAlmostEqual(abs(found - loop), 0.0, delta=1e-9)

    def test_against_a_loop_of_known_gain_in_ngspice(self):
        """A loop built from ideal elements, broken at a node loaded on both sides, whose
        true loop gain is A gm Rn / (1 + s Rn Cn) x Zl / (Zl + Zs)."""
        folder = tempfile.mkdtemp()
        try:
            for rs, rl in ((1e3, 1e6), (1e5, 1e3), (1e4, 1e4)):
                rows = {}
                for injection, volts, amps in (("voltage", 1, 0), ("current", 0, 1)):
                    deck = "\n".join([
                        "* loop of known gain",
                        "g1 n 0 x 0 1m", "rn n 0 100k", "cn n 0 1p", "e1 e 0 n 0 10",
                        f"rs e y {rs:g}", f"rl x 0 {rl:g}", "cl x 0 1p",
                        f"vj x y dc 0 ac {volts}", f"ij 0 x dc 0 ac {amps}",
                        ".control", "set num_threads=1", "ac dec 10 1k 1g",
                        f"wrdata {injection}.dat v(y) v(x) i(vj)", ".endc", ".end", "",
                    ])
                    spice.run(deck, folder, injection)
                    rows[injection] = iamp.read_rows(os.path.join(folder, f"{injection}.dat"))
                for f, found in iamp.double_injection(rows["voltage"], rows["current"]):
                    s = 2j * math.pi * f
                    zl = 1 / (1 / rl + s * 1e-12)
                    expected = 1e-3 * 1e5 / (1 + s * 1e5 * 1e-12) * 10 * zl / (zl + rs)
                    self.assertLess(abs(found - expected) / abs(expected), 1e-3, f"{f:g} Hz, Zs {rs:g}, Zl {rl:g}")
        finally:
            shutil.rmtree(folder)

    def test_short_rows_or_different_sweeps_fail(self):
        with self.assertRaises(spice.SimError):
            iamp.double_injection([[1e3, 1, 0]], [[1e3, 1, 0]])
        row = [1e3, 1, 0, 1e3, 1, 0, 1e3, 0.5, 0]
        with self.assertRaises(spice.SimError):
            iamp.double_injection([row], [[2e3] + row[1:]])
        with self.assertRaises(spice.SimError):
            iamp.double_injection([row, row], [row])


class RunOutputs(unittest.TestCase):
    def test_missing_or_garbled_figures_fail(self):
        with self.assertRaises(spice.SimError):
            spice.values("gdb = 19.8\n", ["gdb", "z"])
        self.assertEqual(spice.values("z = 0.15\n", ["z"]), {"z": 0.15})
        with self.assertRaises(spice.SimError):
            iamp.fourier_thd("No. Harmonics: 10, Gridsize: 200\n")
        self.assertAlmostEqual(iamp.fourier_thd("No. Harmonics: 10, THD: 0.1 %, Gridsize: 200"), -60.0)

    def test_garbled_or_empty_data_fails(self):
        folder = tempfile.mkdtemp()
        try:
            garbled = os.path.join(folder, "garbled.dat")
            with open(garbled, "w") as out:
                out.write("1e3 0.5 nan?\n")
            with self.assertRaises(spice.SimError):
                iamp.read_rows(garbled)
            empty = os.path.join(folder, "empty.dat")
            open(empty, "w").close()
            with self.assertRaises(spice.SimError):
                iamp.read_rows(empty)
        finally:
            shutil.rmtree(folder)

    def test_noise_parts_need_device_totals(self):
        with self.assertRaises(spice.SimError):
            iamp.noise_parts("onoise_total = 4.7e-04\n")
        parts = iamp.noise_parts(
            "onoise_total = 5e-04\n"
            "onoise_total.m.xa.xm4.msky130_fd_pr__nfet_01v8 = 3e-04\n"
            "onoise_total.m.xa.xm4.msky130_fd_pr__nfet_01v8.1overf = 2e-04\n"
            "onoise_total.m.xb.xm4.msky130_fd_pr__nfet_01v8 = 4e-04\n"
        )
        self.assertAlmostEqual(parts["M4 a and b"], 5e-04)

    def test_a_deck_that_ngspice_refuses_fails(self):
        folder = tempfile.mkdtemp()
        try:
            with self.assertRaises(spice.SimError):
                spice.run("* broken\nr1 a\n.control\nop\n.endc\n.end\n", folder, "broken")
        finally:
            shutil.rmtree(folder)

    def test_a_process_without_a_section_fails(self):
        with self.assertRaises(spice.SimError):
            spice.model_lines(spice.Point("nokit", "nokit", 1.8, 27))


class Tables(unittest.TestCase):
    def test_a_missing_table_names_make_tables(self):
        with self.assertRaises(gmid.TableError) as caught:
            gmid.load("nfet_01v8", "tt", 27, folder=os.path.join(tempfile.gettempdir(), "nokit-tables"))
        self.assertIn("make tables", str(caught.exception))

    def test_a_garbled_table_fails_with_its_line(self):
        with self.assertRaises(gmid.TableError) as caught:
            gmid.Table.load(os.path.join(ROOT, "tests", "cases", "gmid", "not_a_number.csv"))
        self.assertRegex(str(caught.exception), r"not_a_number\.csv:\d+")


class HandAgainstSimulation(unittest.TestCase):
    """The hand model's output impedance and G=10 gain against a plain AC run at tt.

    The tables hold Vds = 0.9 V, where M2, M3 and M5 sit at 0.2 to 0.5 V in the circuit,
    so the hand model reads their gain high and the impedance low by about a third. The
    window takes that in and still fails a hand figure off by a factor of 2 either way.
    """

    @classmethod
    def setUpClass(cls):
        cls.tables = iamp.load_tables()
        cls.devices = iamp.choose(cls.tables)
        cls.folder = tempfile.mkdtemp()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def simulate(self, gain, body, control, name):
        point = iamp.CORNERS[0]
        deck = iamp.bench(point, 1.2, 1.0, gain, body, control, references=iamp.reference_widths(self.devices))
        return spice.run(deck, self.folder, name)

    def test_output_impedance(self):
        hand = iamp.hand_zout(iamp.CORNERS[0], self.tables, self.devices)
        text = self.simulate(100, iamp.INPUTS_DC + "\niz 0 ra dc 0 ac 1", "ac lin 1 100k 100k\nlet z = mag(v(ra))\nprint z", "zout")
        simulated = spice.values(text, ["z"])["z"]
        ratio = hand / simulated
        self.assertTrue(0.55 <= ratio <= 1.25, f"hand {hand:.4f} Ohm against ngspice {simulated:.4f} Ohm")
        self.assertFalse(0.55 <= 2 * ratio <= 1.25)
        self.assertFalse(0.55 <= ratio / 2 <= 1.25)

    def test_the_committed_schematic_has_the_chosen_sizes(self):
        unit_l = iamp.unit_length(self.folder)
        switches = iamp.size_switches(self.folder, 0.4)
        with open(iamp.SCHEMATIC) as committed:
            support = iamp.choose_support(self.tables, self.devices, unit_l)
            self.assertEqual(committed.read(), iamp.schematic(self.devices, unit_l, switches, support),
                             "design/iamp/conveyor.spice is stale: run sizing/iamp.py --write")

    def test_gain_at_g10(self):
        hand_z = iamp.hand_zout(iamp.CORNERS[0], self.tables, self.devices)
        hand = iamp.hand_gain_db(hand_z, 10, self.tables, self.devices)
        body = "vip vinp 0 dc {vicm} ac 0.5\nvin vinn 0 dc {vicm} ac -0.5"
        text = self.simulate(10, body, "ac lin 1 100k 100k\nlet gdb = db(mag(v(voutp) - v(voutn)))\nprint gdb", "gain")
        simulated = spice.values(text, ["gdb"])["gdb"]
        # a factor of 2 is 6 dB
        self.assertLess(abs(hand - simulated), 0.5, f"hand {hand:.3f} dB against ngspice {simulated:.3f} dB")


if __name__ == "__main__":
    unittest.main(verbosity=2)
