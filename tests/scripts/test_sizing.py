#!/usr/bin/env python3
"""Tests of the sizing code: budget lines, worst-case picks, loop margins, run outputs, the
trim plan and its lines, the hand mismatch against the kit's mismatch in ngspice, the top
level's instances, and the hand model against plain ngspice AC runs of the block at tt."""

import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import block  # noqa: E402
import budget  # noqa: E402
import gmid  # noqa: E402
import iamp  # noqa: E402
import spice  # noqa: E402
import trimplan  # noqa: E402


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
            "onoise_total.m.xiamp.xnmirror.xm4a.msky130_fd_pr__nfet_01v8 = 3e-04\n"
            "onoise_total.m.xiamp.xnmirror.xm4a.msky130_fd_pr__nfet_01v8.1overf = 2e-04\n"
            "onoise_total.m.xiamp.xnmirror.xm4b.msky130_fd_pr__nfet_01v8 = 4e-04\n"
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


def committed_build(folder):
    """The cells of the committed prims.toml, built by hiltile, and the committed top level."""
    subprocess.run([iamp.HILTILE, "build", os.path.dirname(iamp.PRIMS), "--out", folder], check=True, capture_output=True)
    cells = os.path.join(folder, "spice")
    with open(iamp.PRIMS) as prims, open(iamp.IAMP) as top:
        return iamp.Build(cells, block.read_ports(cells), iamp.IAMP, prims.read(), top.read())


def code4_r1(gain):
    """R1 at G=gain and trim code 4, from the committed prims.toml read as TOML."""
    with open(iamp.PRIMS, "rb") as source:
        design = tomllib.load(source)
    array = next(cell for cell in design["resistor_array"] if cell["name"] == "iamp_r1")
    branches = {branch["name"]: branch for branch in array["branches"]}
    conductance = 0.0
    for name in (f"g{gain}", f"g{gain}_t2"):
        branch = branches[name]
        conductance += branch["parallel"] / (branch["series"] * iamp.R_UNIT)
    return 1 / conductance


class HandAgainstSimulation(unittest.TestCase):
    """The hand model's output impedance and G=10 gain against plain AC runs of the whole
    block, built from the committed prims.toml, at tt.

    The tables hold Vds = 0.9 V, where M2, M3 and M5 sit at 0.2 to 0.5 V in the circuit,
    so the hand model reads their gain high and the impedance low by about a third. The
    window takes that in and still fails a hand figure off by a factor of 2 either way.
    """

    @classmethod
    def setUpClass(cls):
        cls.tables = iamp.load_tables()
        cls.devices = iamp.choose(cls.tables)
        cls.folder = tempfile.mkdtemp()
        cls.build = committed_build(os.path.join(cls.folder, "cells"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def simulate(self, gain, body, control, name, joins=None):
        deck = iamp.deck(iamp.CORNERS[0], self.build, 1.2, body, control, gain=gain, joins=joins)
        return spice.run(deck, self.folder, name)

    def test_output_impedance(self):
        hand = iamp.hand_zout(iamp.CORNERS[0], self.tables, self.devices)
        body = iamp.INPUTS_DC + "\niz 0 r1a_g100 dc 0 ac 1"
        text = self.simulate(100, body, "ac lin 1 100k 100k\nlet z = mag(v(r1a_g100))\nprint z", "zout", joins=block.JOINS)
        simulated = spice.values(text, ["z"])["z"]
        ratio = hand / simulated
        self.assertTrue(0.55 <= ratio <= 1.25, f"hand {hand:.4f} Ohm against ngspice {simulated:.4f} Ohm")
        self.assertFalse(0.55 <= 2 * ratio <= 1.25)
        self.assertFalse(0.55 <= ratio / 2 <= 1.25)

    def test_gain_at_g10(self):
        hand_z = iamp.hand_zout(iamp.CORNERS[0], self.tables, self.devices)
        hand = iamp.hand_gain_db(hand_z, code4_r1(10), self.tables, self.devices)
        text = self.simulate(10, iamp.AC_INPUTS, "ac lin 1 100k 100k\nlet gdb = db(mag(v(voutp) - v(voutn)))\nprint gdb", "gain")
        simulated = spice.values(text, ["gdb"])["gdb"]
        # a factor of 2 is 6 dB
        self.assertLess(abs(hand - simulated), 0.5, f"hand {hand:.3f} dB against ngspice {simulated:.3f} dB")

    def test_noise_budget(self):
        r1 = code4_r1(10)
        hand = iamp.hand_noise(iamp.CORNERS[0], self.tables, self.devices, r1, self.folder)["total"]
        body = "vd dm 0 dc 0 ac 1\nvic ic 0 dc {vicm}\nep vinp ic dm 0 0.5\nen vinn ic dm 0 -0.5"
        control = "noise v(voutp, voutn) vd dec 20 1 10meg 1\nsetplot noise2\nprint onoise_total"
        simulated = spice.values(self.simulate(10, body, control, "noise"), ["onoise_total"])["onoise_total"]
        # the budget leaves out M9 and the bias lines, a few % of the power; a factor of 2 falls outside
        ratio = hand / simulated
        self.assertTrue(0.7 <= ratio <= 1.3, f"hand {hand * 1e3:.4f} mVrms against ngspice {simulated * 1e3:.4f} mVrms")

    def test_the_top_level_instantiates_every_cell_of_prims_toml(self):
        self.assertEqual(self.build.iamp_text, block.iamp_spice(self.build.ports),
                         "design/iamp/iamp.spice is stale: run sizing/iamp.py --write")
        used = {line.split()[-1] for line in self.build.iamp_text.splitlines() if line.startswith("x")}
        self.assertEqual(used, set(self.build.ports))


class CommittedSizes(unittest.TestCase):
    """The committed prims.toml and iamp.spice are what the sizing code draws now."""

    def test_the_sizing_draws_the_committed_files(self):
        folder = tempfile.mkdtemp()
        try:
            drawn = iamp.size_block(iamp.load_tables(), folder)["build"]
        finally:
            shutil.rmtree(folder)
        with open(iamp.PRIMS) as prims:
            self.assertEqual(prims.read(), drawn.prims_text, "design/iamp/prims.toml is stale: run sizing/iamp.py --write")
        with open(iamp.IAMP) as top:
            self.assertEqual(top.read(), drawn.iamp_text, "design/iamp/iamp.spice is stale: run sizing/iamp.py --write")


class TrimPlan(unittest.TestCase):
    UNIT = 5000.0

    def test_bits_double_from_a_string_or_a_parallel_group(self):
        forms = [(f.series, f.parallel) for f in trimplan.bit_forms(trimplan.Form(12, 1))]
        self.assertEqual(forms, [(12, 1), (6, 1), (3, 1)])
        forms = [(f.series, f.parallel) for f in trimplan.bit_forms(trimplan.Form(2, 1))]
        self.assertEqual(forms, [(2, 1), (1, 1), (1, 2)])
        forms = [(f.series, f.parallel) for f in trimplan.bit_forms(trimplan.Form(1, 3))]
        self.assertEqual(forms, [(1, 3), (1, 6), (1, 12)])
        with self.assertRaises(trimplan.PlanError):
            trimplan.bit_forms(trimplan.Form(6, 1))
        with self.assertRaises(trimplan.PlanError):
            trimplan.bit_forms(trimplan.Form(2, 2))
        with self.assertRaises(trimplan.PlanError):
            trimplan.Form(0, 3)

    def test_bit0_just_past_the_step_gives_way_to_a_finer_one(self):
        # one parallel unit (0.2 mS) on a 9.8 mS branch steps by 0.1755 dB at code 0
        g0 = 1 / self.UNIT
        needed = 9.8e-3 + trimplan.MID_CODE * g0
        step = 20 * math.log10(1 + g0 / 9.8e-3)
        self.assertEqual(trimplan.choose_bit0(needed, self.UNIT, step + 1e-6), trimplan.Form(1, 1))
        self.assertEqual(trimplan.choose_bit0(needed, self.UNIT, step - 1e-6), trimplan.Form(2, 1))

    def test_the_branch_puts_the_target_at_code_4(self):
        trim = trimplan.plan(10, 1.0e-3, self.UNIT, 0.17)
        branch_g, bits_g = trim.conductances(self.UNIT)
        mid = trimplan.code_conductance(branch_g, bits_g, trimplan.MID_CODE)
        self.assertLessEqual(abs(mid - 1.0e-3), bits_g[0] / 4)
        with self.assertRaises(trimplan.PlanError):
            trimplan.code_conductance(branch_g, bits_g, 8)

    def test_steps_need_8_rising_codes(self):
        rising = [0.1 * k for k in range(8)]
        self.assertEqual(len(trimplan.steps_db(rising)), 7)
        with self.assertRaises(trimplan.PlanError):
            trimplan.steps_db(rising[:7])
        falling = rising[:]
        falling[5], falling[6] = falling[6], falling[5]
        with self.assertRaises(trimplan.PlanError):
            trimplan.steps_db(falling)

    def test_best_code_in_both_orders_and_on_a_tie(self):
        gains = [-0.6, -0.4, -0.2, -0.05, 0.12, 0.3, 0.5, 0.7]
        self.assertEqual(trimplan.best_code(gains, 0.0), 3)
        self.assertEqual(trimplan.best_code([-g for g in reversed(gains)], 0.0), 4)
        self.assertEqual(trimplan.best_code([-0.3, -0.1, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1], 0.0), 1)


class DroppedUnit(unittest.TestCase):
    UNIT = 5000.0

    def trim(self, branch, bits):
        return trimplan.Trim(1, trimplan.Form(*branch), tuple(trimplan.Form(*b) for b in bits))

    def test_an_opened_string_of_a_short_branch_is_caught_and_of_a_wide_one_trimmed_back(self):
        narrow = trimplan.dropped_unit(self.trim((17, 8), ((108, 1), (54, 1), (27, 1))), self.UNIT)
        change, left = narrow["opened"]
        # one string of eight lost: 20 log10 of about 7/8 of the conductance at code 4
        self.assertAlmostEqual(change, -1.070, delta=0.005)
        self.assertGreater(left, 0.5)
        wide = trimplan.dropped_unit(self.trim((1, 49), ((2, 1), (1, 1), (1, 2))), self.UNIT)
        self.assertLess(wide["opened"][1], 0.5)
        # a bridged unit of a one-unit string shorts the branch
        self.assertEqual(wide["bridged"], (float("inf"), float("inf")))

    def test_the_offset_moves_the_error_left_in_its_own_direction(self):
        trim = self.trim((17, 8), ((108, 1), (54, 1), (27, 1)))
        low = trimplan.dropped_unit(trim, self.UNIT, offset_db=-0.1)["opened"][1]
        high = trimplan.dropped_unit(trim, self.UNIT, offset_db=0.1)["opened"][1]
        self.assertAlmostEqual(low - high, 0.2, delta=1e-9)


class TrimLines(unittest.TestCase):
    """The trim's lines from made-up code sweeps."""

    @staticmethod
    def sweep(first, step):
        return [first + step * code for code in range(8)]

    def lines(self, at27, own, three_sigma=0.2, step_mismatch=0.01, name="ss_hot"):
        return {line.name.split(" G=")[0]: line for line in iamp.trim_lines(name, 10, at27, own, three_sigma, step_mismatch)}

    def test_a_drift_just_past_the_window_misses(self):
        at27 = self.sweep(19.4, 0.15)  # code 4 at 20.0 dB
        step = 0.15
        edge = iamp.TRIM_WINDOW - step / 2 - 0.01
        ok = self.lines(at27, [g + edge - 1e-4 for g in at27])
        self.assertTrue(ok["trim: step/2 + drift + mismatch"].met)
        past = self.lines(at27, [g + edge + 1e-4 for g in at27])
        self.assertFalse(past["trim: step/2 + drift + mismatch"].met)
        # the same drift downwards
        self.assertFalse(self.lines(at27, [g - edge - 1e-4 for g in at27])["trim: step/2 + drift + mismatch"].met)

    def test_a_step_just_past_its_limit_misses(self):
        self.assertTrue(self.lines(self.sweep(19.3, 0.2 - 1e-4), self.sweep(19.3, 0.2))["trim step"].met)
        self.assertFalse(self.lines(self.sweep(19.3, 0.2 + 1e-4), self.sweep(19.3, 0.2))["trim step"].met)

    def test_the_reach_holds_the_offset_in_its_own_direction(self):
        # code 4 reads 0.1 dB high: the reach below must cover 3 sigma plus 0.1 dB
        at27 = self.sweep(19.5, 0.15)
        below = self.lines(at27, at27)["trim reach below code 4"]
        self.assertAlmostEqual(below.limit, 0.3)
        self.assertTrue(below.met)
        self.assertFalse(self.lines(at27, at27, three_sigma=0.61)["trim reach below code 4"].met)
        above = self.lines(at27, at27)["trim reach above code 4"]
        self.assertAlmostEqual(above.limit, 0.2)
        low = self.sweep(19.3, 0.15)  # code 4 reads 0.1 dB low
        self.assertAlmostEqual(self.lines(low, low)["trim reach above code 4"].limit, 0.3)

    def test_a_short_or_flat_sweep_fails(self):
        at27 = self.sweep(19.4, 0.15)
        with self.assertRaises(trimplan.PlanError):
            iamp.trim_lines("tt", 10, at27[:7], at27, 0.2, 0.01)
        with self.assertRaises(trimplan.PlanError):
            iamp.trim_lines("tt", 10, at27, at27[:7], 0.2, 0.01)
        with self.assertRaises(trimplan.PlanError):
            iamp.trim_lines("tt", 10, [20.0] * 8, at27, 0.2, 0.01)


class Mismatch(unittest.TestCase):
    """Hand mismatch from the kit's constants against the kit's own mismatch in ngspice: one
    deck with 100 instances, each with its own draw, at tt_mm."""

    def sample(self, lines, control, count):
        folder = tempfile.mkdtemp()
        try:
            deck = ["* mismatch sample", f".lib {spice.library()} tt_mm", ".option seed=11", *lines, ".control",
                    "set num_threads=1", "op", f"let r = vector({count})", *control,
                    "let m = mean(r)", "let s = sqrt(mean((r - m) * (r - m)))", "print m s", ".endc", ".end", ""]
            text = spice.run("\n".join(deck), folder, "mc")
        finally:
            shutil.rmtree(folder)
        found = spice.values(text, ["m", "s"])
        return found["s"] / found["m"]

    def test_resistor_unit_sigma(self):
        unit_l = 4.055
        hand = trimplan.resistor_mismatch(unit_l).unit_sigma
        lines = []
        for k in range(100):
            lines += [f"v{k} a{k} 0 1", f"x{k} a{k} 0 0 sky130_fd_pr__res_high_po_0p35 l={unit_l}"]
        control = [f"let r[{k}] = -1 / i(v{k})" for k in range(100)]
        simulated = self.sample(lines, control, 100)
        # 100 draws hold the sigma to about 7 %; a factor of 2 falls far outside
        self.assertTrue(0.75 <= hand / simulated <= 1.33, f"hand {hand:.4f} against ngspice {simulated:.4f}")

    def test_mirror_copy_sigma(self):
        # M2's size at its current: one device's current spread is the copy's over sqrt(2)
        table = gmid.load("nfet_01v8", "tt", 27)
        m2 = iamp.choose(iamp.load_tables())["m2"]
        w, l, nf, current = m2.w, m2.l, m2.nf, iamp.I1
        bias = table.bias(l, w, current)
        hand = trimplan.copy_sigma(bias.gm_id, w, l, trimplan.vth_slope("nfet_01v8")) / math.sqrt(2)
        lines = [f"vg g 0 {bias.vgs:.4f}"]
        for k in range(100):
            lines += [f"v{k} d{k} 0 0.9", f"x{k} d{k} g 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} nf={nf}"]
        control = [f"let r[{k}] = -i(v{k})" for k in range(100)]
        simulated = self.sample(lines, control, 100)
        self.assertTrue(0.6 <= hand / simulated <= 1.6, f"hand {hand:.4f} against ngspice {simulated:.4f}")

    def test_a_missing_kit_or_constant_fails(self):
        old = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = "/nonexistent/nokit"
        try:
            with self.assertRaises(trimplan.PlanError):
                trimplan.resistor_mismatch(4.055)
        finally:
            os.environ["PDK_ROOT"] = old
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "garbled.spice")
            with open(path, "w") as out:
                out.write("+ rhead_ps = {seven}\n")
            with self.assertRaises(trimplan.PlanError):
                trimplan.kit_constant(path, "rhead_ps")
            with self.assertRaises(trimplan.PlanError):
                trimplan.kit_constant(path, "rsheet")
        finally:
            shutil.rmtree(folder)

    def test_gain_sigma_by_hand(self):
        # R2 of 2 x 9 units, R1 of 50 units, copy 0.8 % per side
        sigma = trimplan.gain_sigma(0.02, trimplan.Form(1, 50), trimplan.Form(3, 3), 0.008)
        self.assertAlmostEqual(sigma, math.sqrt((0.02 / math.sqrt(18)) ** 2 + (0.02 / math.sqrt(50)) ** 2 + 0.008 ** 2 / 2))


class PocketCapacitors(unittest.TestCase):
    NETLIST = ("* {cell}, extracted by Magic\n.subckt {cell} xsa xsb vdd vss\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
               "C0 xsa vdd 1.5e-13\nC1 vdd xsa 0.5e-13\nC2 xsb vdd 1.4e-13\nC3 xsa inner_1 1e-15\n.ends {cell}\n")

    def write(self, folder, cells):
        for cell in cells:
            with open(os.path.join(folder, f"{cell}.spice"), "w") as out:
                out.write(self.NETLIST.format(cell=cell))

    def test_port_to_port_capacitances_summed(self):
        folder = tempfile.mkdtemp()
        try:
            self.write(folder, iamp.POCKET_CELLS)
            lines = iamp.pocket_capacitors(folder)
            values = sorted(line.split()[1:] for line in lines if "_iamp_inquad_" in line)
            # the two xsa lines add up; the inner node stays out
            self.assertEqual(values, [["vdd", "xsa", "2e-13"], ["vdd", "xsb", "1.4e-13"]])
        finally:
            shutil.rmtree(folder)

    def test_a_missing_or_garbled_netlist_fails(self):
        folder = tempfile.mkdtemp()
        try:
            self.write(folder, iamp.POCKET_CELLS[:1])
            with self.assertRaises(spice.SimError):
                iamp.pocket_capacitors(folder)
            with open(os.path.join(folder, f"{iamp.POCKET_CELLS[1]}.spice"), "w") as out:
                out.write("garbled\n")
            with self.assertRaises(spice.SimError):
                iamp.pocket_capacitors(folder)
        finally:
            shutil.rmtree(folder)


class Block(unittest.TestCase):
    """The top level from cells' ports, and its failures."""

    PORTS = {cell: ["a", "b"] for cell in block.NAMED_CELLS}

    def test_a_cell_missing_from_the_build_fails(self):
        ports = dict(self.PORTS)
        del ports["iamp_r1"]
        with self.assertRaises(block.BlockError):
            block.block_lines(ports)

    def test_an_unconnected_port_fails(self):
        with self.assertRaises(block.BlockError):
            block.instance("x", "iamp_sense", {"iamp_sense": ["a", "b", "on", "vss"]}, {"a": "xsa", "b": "r1a_g1"}, {})

    def test_joins_rename_nets_and_a_break_leaves_them_apart(self):
        ports = {"iamp_nmirror": ["gda", "gma", "vss"]}
        joined = block.instance("nmirror", "iamp_nmirror", ports, {"gda": "gda", "gma": "gma", "vss": "vss"}, block.JOINS)
        self.assertEqual(joined, "xnmirror gda gda vss iamp_nmirror")
        broken = block.instance("nmirror", "iamp_nmirror", ports, {"gda": "gda", "gma": "gma", "vss": "vss"}, {})
        self.assertEqual(broken, "xnmirror gda gma vss iamp_nmirror")

    def test_a_netlist_without_a_subckt_fails(self):
        folder = tempfile.mkdtemp()
        try:
            with open(os.path.join(folder, "iamp_r1.spice"), "w") as out:
                out.write("* no subcircuit here\n")
            with self.assertRaises(block.BlockError):
                block.read_ports(folder)
            os.remove(os.path.join(folder, "iamp_r1.spice"))
            with self.assertRaises(block.BlockError):
                block.read_ports(folder)
        finally:
            shutil.rmtree(folder)

    def test_a_device_that_is_not_whole_units_fails(self):
        with self.assertRaises(block.BlockError):
            block.mirror_units(iamp.Device("m2", "nfet", 87.0, 1.0, 6, ""), 14.0)
        self.assertEqual(block.mirror_units(iamp.Device("m2", "nfet", 87.0, 1.0, 6, ""), 14.5), 6)
        with self.assertRaises(ValueError):
            iamp.whole_units(14e-6, 5e-6, "tail")


if __name__ == "__main__":
    unittest.main(verbosity=2)
