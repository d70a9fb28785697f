#!/usr/bin/env python3
"""checks/balance.py on the netlists of tests/cases/balance and the Magic fixture of two met1 tracks."""

import os
import subprocess
import sys
import tomllib
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "balance")
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "balance")
CHECK = os.path.join(ROOT, "checks", "balance.py")
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, CASES)
import balance  # noqa: E402
import tracks  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*netlists, config=case("balance.toml"), pending=None):
    """(exit status, printed text) of the check run as CI runs it."""
    extra = ["--pending", pending] if pending else []
    done = subprocess.run([sys.executable, CHECK, "--config", config, *extra, *netlists], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def worst_line(text):
    return next(line for line in text.splitlines() if ", worst " in line)


class Bounds(unittest.TestCase):
    def test_just_inside_both_bounds_passes(self):
        status, text = run(case("inside.spice"))
        self.assertEqual(status, 0, text)
        self.assertIn("pair: balance pass, worst da-vss 2.000 fF against db-vss 1.801 fF, bound 0.200 fF", text)
        self.assertIn("pair: balance pass, 6 comparisons", text)

    def test_just_past_the_10_percent_bound_misses(self):
        status, text = run(case("past.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("pair: balance miss, worst da-vss 2.000 fF against db-vss 1.799 fF, bound 0.200 fF", text)
        self.assertIn("pair: balance FAIL (1 miss), 6 comparisons", text)

    def test_just_past_the_floor_misses(self):
        status, text = run(case("floor_past.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("worst da-tail 0.500 fF against db-tail 0.399 fF, bound 0.100 fF", text)

    def test_the_bound_at_its_edges(self):
        def compare(one, two):
            return balance.Comparison(("da", "vss"), ("db", "vss"), one * 1e-15, two * 1e-15)

        self.assertTrue(compare(2.0, 1.801).met)
        self.assertFalse(compare(2.0, 1.799).met)
        self.assertTrue(compare(0.5, 0.401).met)
        self.assertFalse(compare(0.5, 0.399).met)
        # a missing capacitor counts as 0 F, so one side alone passes up to the floor
        self.assertTrue(compare(0.099, 0.0).met)
        self.assertFalse(compare(0.101, 0.0).met)


class Worst(unittest.TestCase):
    def test_the_larger_excess_wins_in_either_place(self):
        status, text = run(case("worst_first.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("worst da-vss 2.000 fF against db-vss 1.500 fF", worst_line(text))
        status, text = run(case("worst_last.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("worst ga-tail 1.000 fF against gb-tail 0.500 fF", worst_line(text))

    def test_the_order_of_lines_and_of_nets_on_a_line_does_not_matter(self):
        _, first = run(case("worst_first.spice"))
        _, reordered = run(case("reordered.spice"))
        self.assertEqual(first, reordered)

    def test_the_larger_value_on_either_side(self):
        status, text = run(case("reversed.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("worst da-vss 1.500 fF against db-vss 2.000 fF, bound 0.200 fF", worst_line(text))

    def test_a_tie_does_not_follow_the_netlist(self):
        _, tie = run(case("tie.spice"))
        _, reordered = run(case("tie_reordered.spice"))
        self.assertEqual(tie, reordered)
        self.assertIn("worst da-vss", worst_line(tie))

    def test_each_comparison_is_made_once(self):
        netlist = balance.read_netlist(case("inside.spice"))
        found = balance.comparisons(netlist, [("da", "db"), ("ga", "gb")])
        # 15 net pairs less the 3 that map to themselves, two to a comparison
        self.assertEqual(len(found), 6)
        self.assertEqual(len({frozenset((item.first, item.second)) for item in found}), 6)

    def test_nothing_to_pick_from_fails(self):
        with self.assertRaises(ValueError):
            balance.worst([])


class Reading(unittest.TestCase):
    def test_suffixes_continuations_and_repeated_pairs(self):
        netlist = balance.read_netlist(case("summed.spice"))
        self.assertEqual(netlist.cell, "pair")
        self.assertEqual(netlist.ports, ["da", "db", "ga", "gb", "tail", "vss"])
        expected = {("da", "vss"): 2.0e-15, ("db", "vss"): 2.0e-15, ("db", "tail"): 1.5e-15,
                    ("ga", "vss"): 1.0e-15, ("gb", "vss"): 1.0e-15}
        self.assertEqual(set(netlist.capacitors), {frozenset(pair) for pair in expected})
        for (one, two), value in expected.items():
            self.assertAlmostEqual(netlist.capacitance(two, one) / value, 1.0, places=12)

    def test_values(self):
        self.assertEqual(balance.farads("1.2e-15"), 1.2e-15)
        self.assertAlmostEqual(balance.farads("1.2f") / 1.2e-15, 1.0)
        self.assertAlmostEqual(balance.farads("1.2fF") / 1.2e-15, 1.0)
        # SPICE reads F as femto
        self.assertAlmostEqual(balance.farads("3F") / 3e-15, 1.0)
        self.assertAlmostEqual(balance.farads("2meg") / 2e6, 1.0)
        for word in ("1.2x", "abc", "nan", "1e999", "", "1..2"):
            self.assertIsNone(balance.farads(word), word)


class Pieces(unittest.TestCase):
    def test_only_the_first_double_underscore_splits(self):
        self.assertEqual(balance.whole_net("qa"), "qa")
        self.assertEqual(balance.whole_net("vss__label12xt568"), "vss")
        self.assertEqual(balance.whole_net("r1b_g100__a_44683_8447t122"), "r1b_g100")
        self.assertEqual(balance.whole_net("a__b__c"), "a")
        self.assertEqual(balance.whole_net("net_190_725_74_27"), "net_190_725_74_27")
        self.assertEqual(balance.whole_net("r1b_g100"), "r1b_g100")
        # no net name before the split, so the node stays whole
        self.assertEqual(balance.whole_net("__a"), "__a")

    def test_the_pieces_of_a_net_add_up(self):
        netlist = balance.read_netlist(case("rc_summed.spice"))
        self.assertEqual(netlist.nets, {"da", "db", "ga", "gb", "tail", "vss"})
        expected = {("da", "vss"): 3.5e-15, ("db", "vss"): 3.5e-15, ("da", "tail"): 0.5e-15,
                    ("db", "tail"): 0.5e-15, ("ga", "vss"): 1.0e-15, ("gb", "vss"): 1.0e-15}
        self.assertEqual(set(netlist.capacitors), {frozenset(pair) for pair in expected})
        for (one, two), value in expected.items():
            self.assertAlmostEqual(netlist.capacitance(two, one) / value, 1.0, places=12)

    def test_a_capacitor_between_pieces_of_one_net_does_not_count(self):
        netlist = balance.read_netlist(case("rc_summed.spice"))
        self.assertTrue(all(len(key) == 2 for key in netlist.capacitors))
        self.assertFalse([net for key in netlist.capacitors for net in key if "__" in net])
        self.assertEqual(netlist.capacitance("da", "da"), 0.0)
        self.assertEqual(netlist.capacitance("vss", "vss"), 0.0)

    def test_pieces_that_match_their_counterpart_pass(self):
        status, text = run(case("rc_summed.spice"))
        self.assertEqual(status, 0, text)
        self.assertIn("pair: counterparts da/db ga/gb, 6 nets, 6 comparisons", text)
        self.assertIn("pair: balance pass, 6 comparisons", text)

    def test_pieces_just_past_the_bound_on_either_side_miss(self):
        status, text = run(case("rc_past.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("pair: balance miss, worst da-vss 3.500 fF against db-vss 3.149 fF, bound 0.350 fF", text)
        self.assertIn("pair: balance FAIL (1 miss), 6 comparisons", text)
        status, text = run(case("rc_past_reversed.spice"))
        self.assertEqual(status, 1, text)
        self.assertIn("pair: balance miss, worst da-vss 3.149 fF against db-vss 3.500 fF, bound 0.350 fF", text)
        self.assertIn("pair: balance FAIL (1 miss), 6 comparisons", text)


class CannotCheck(unittest.TestCase):
    def assertCannot(self, says, *netlists, config=case("balance.toml")):
        status, text = run(*netlists, config=config)
        self.assertEqual(status, 2, text)
        self.assertIn("balance cannot check", text)
        self.assertIn(says, text)

    def test_a_missing_or_empty_netlist_fails(self):
        self.assertCannot("no such file", case("absent.spice"))
        self.assertCannot("empty file", case("empty.spice"))

    def test_a_garbled_netlist_fails(self):
        self.assertCannot("garbled.spice:1: cannot parse", case("garbled.spice"))
        self.assertCannot("unparsed.spice:6: cannot parse", case("unparsed.spice"))
        self.assertCannot("bad_value.spice:6: capacitor Cw1 has no value", case("bad_value.spice"))
        self.assertCannot("short_capacitor.spice:6: capacitor Cw1 is not", case("short_capacitor.spice"))
        self.assertCannot("negative.spice:6: capacitor Cw1 is negative", case("negative.spice"))
        self.assertCannot("unknown card .include", case("unknown_card.spice"))
        self.assertCannot("no .ends", case("truncated.spice"))
        self.assertCannot("a second .subckt", case("two_cells.spice"))
        self.assertCannot("continuation line with no line before it", case("stray_continuation.spice"))
        self.assertCannot("no capacitors", case("no_capacitors.spice"))

    def test_a_garbled_or_truncated_rc_netlist_fails(self):
        self.assertCannot("rc_garbled.spice:7: cannot parse '3.77213'", case("rc_garbled.spice"))
        self.assertCannot("rc_short_resistor.spice:6: element R1 needs two nodes at least", case("rc_short_resistor.spice"))
        self.assertCannot(".subckt pair has no .ends", case("rc_truncated.spice"))

    def test_an_inner_counterpart_is_read(self):
        status, text = run(case("not_a_port.spice"))
        self.assertEqual(status, 0, text)
        self.assertIn("pair: balance pass", text)

    def test_a_counterpart_that_is_no_net_fails(self):
        self.assertCannot("pairs gb, not a net of cell pair", case("not_a_net.spice"))

    def test_a_cell_without_an_entry_fails(self):
        self.assertCannot("cell other has no entry", case("no_entry.spice"))

    def test_nothing_to_compare_fails(self):
        self.assertCannot("nothing to compare", case("lone.spice"))

    def test_a_bad_config_fails(self):
        self.assertCannot("net da is already in pair 0", case("inside.spice"), config=case("net_twice.toml"))
        self.assertCannot("not TOML", case("inside.spice"), config=case("garbled.toml"))
        self.assertCannot("key 'pair.pair': unknown key", case("inside.spice"), config=case("unknown_key.toml"))
        self.assertCannot("no such file", case("inside.spice"), config=case("absent.toml"))

    def test_a_failing_cell_is_not_hidden_by_a_passing_one(self):
        status, text = run(case("inside.spice"), case("garbled.spice"), case("past.spice"))
        self.assertEqual(status, 2, text)
        self.assertIn("pair: balance pass", text)
        self.assertIn("pair: balance FAIL", text)
        status, _ = run(case("inside.spice"), case("past.spice"))
        self.assertEqual(status, 1)

    def test_no_netlist_is_a_usage_error(self):
        status, text = run()
        self.assertEqual(status, 2, text)
        self.assertIn("usage", text)


class OpenList(unittest.TestCase):
    def test_a_listed_miss_does_not_fail(self):
        status, text = run(case("past.spice"), pending=case("pending_pair"))
        self.assertEqual(status, 0, text)
        self.assertIn("pair: listed miss", text)
        self.assertIn("pair: balance FAIL (1 miss)", text)

    def test_a_miss_of_another_cell_is_not_hidden(self):
        status, text = run(case("past.spice"), pending=case("pending_other"))
        self.assertEqual(status, 1, text)

    def test_a_listed_cell_that_passes_is_reported(self):
        status, text = run(case("inside.spice"), pending=case("pending_pair"))
        self.assertEqual(status, 0, text)
        self.assertIn("can leave", text)

    def test_a_garbled_or_missing_list_fails(self):
        status, text = run(case("past.spice"), pending=case("pending_garbled"))
        self.assertEqual(status, 2, text)
        status, text = run(case("past.spice"), pending=case("pending_absent"))
        self.assertEqual(status, 2, text)


class CommittedConfig(unittest.TestCase):
    def test_every_pair_names_nets_of_the_cells_schematic(self):
        counterparts = balance.read_config(balance.CONFIG)
        self.assertTrue(counterparts)
        for cell, pairs in counterparts.items():
            # a primitive's counterparts are its ports; the block's are nets of its top level
            path = os.path.join(ROOT, "views", "spice", f"{cell}.spice")
            if cell == "iamp":
                path = os.path.join(ROOT, "design", "iamp", "iamp.spice")
            with open(path) as source:
                lines = [line.split() for line in source if not line.startswith("*")]
            header = next(words for words in lines if words and words[0].lower() == ".subckt")
            self.assertEqual(header[1], cell)
            nets = set(header[2:])
            if cell == "iamp":
                nets |= {word for words in lines if words and words[0].lower().startswith("x") for word in words[1:-1]}
            for pair in pairs:
                self.assertLessEqual(set(pair), nets, f"{cell}: {pair}")

    def test_the_config_is_plain_toml(self):
        with open(balance.CONFIG, "rb") as source:
            self.assertEqual(set(tomllib.load(source)), set(balance.read_config(balance.CONFIG)))


class HandAgainstMagic(unittest.TestCase):
    """The coupling of two parallel met1 tracks (tests/cases/balance/tracks.py) that Magic
    extracted into tests/fixtures/balance/tracks.spice, against the kit's own sidewall rule.

    sky130A.tech gives met1 'defaultsidewall allm1 metal1 44 0.25' in its nominal style:
    44 aF times the facing length over the spacing plus 0.25 um. The parallel-plate term
    alone (eps0 3.9 0.36 um L / s, 0.89 fF here) leaves out the fringe over and under the
    tracks, about as much again.
    """

    SIDEWALL = 44e-18  # F
    OFFSET = 0.25  # um

    def test_track_coupling(self):
        hand = self.SIDEWALL * tracks.LENGTH / (tracks.SPACING + self.OFFSET)
        netlist = balance.read_netlist(os.path.join(FIXTURES, "tracks.spice"))
        extracted = netlist.capacitance("a", "b")
        ratio = hand / extracted
        self.assertTrue(1 / 1.5 <= ratio <= 1.5, f"hand {hand * 1e15:.4f} fF against Magic {extracted * 1e15:.4f} fF")
        self.assertFalse(1 / 1.5 <= 2 * ratio <= 1.5)
        self.assertFalse(1 / 1.5 <= ratio / 2 <= 1.5)

    def test_the_tracks_balance(self):
        status, text = run(os.path.join(FIXTURES, "tracks.spice"))
        self.assertEqual(status, 0, text)
        self.assertIn("worst VSUBS-a 0.969 fF against VSUBS-b 0.969 fF", text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
