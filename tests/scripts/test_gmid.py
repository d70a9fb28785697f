#!/usr/bin/env python3
"""sizing/gmid.py on the hand-written tables of tests/cases/gmid."""

import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "gmid")
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import gmid  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class GoodTable(unittest.TestCase):
    def setUp(self):
        self.table = gmid.Table.load(case("good.csv"))

    def test_lengths(self):
        self.assertEqual(self.table.lengths(), [0.5, 1.0])

    def test_between_rows(self):
        # halfway between the rows at 0.3 V and 0.6 V of l = 0.5
        self.assertAlmostEqual(self.table.id_density(0.5, 0.45) / 5.05e-6, 1.0)
        self.assertAlmostEqual(self.table.gm_id(0.5, 0.45), 15.0)
        self.assertAlmostEqual(self.table.gds_id(0.5, 0.45), 0.06)
        self.assertAlmostEqual(self.table.vdsat(0.5, 0.45), 0.06)
        self.assertAlmostEqual(self.table.cgg_per_um(0.5, 0.45) / 1.6e-15, 1.0)

    def test_inverse(self):
        self.assertAlmostEqual(self.table.vgs_for_density(0.5, 5.05e-6), 0.45)
        for vgs in (0.05, 0.3, 0.72, 0.9):
            density = self.table.id_density(0.5, vgs)
            self.assertAlmostEqual(self.table.vgs_for_density(0.5, density), vgs)

    def test_inverse_skips_leakage_floor(self):
        # at l = 1, Id/W falls from 0 V to 0.1 V before it rises
        self.assertAlmostEqual(self.table.vgs_for_density(1, 1e-10), 0.1)
        with self.assertRaisesRegex(gmid.TableError, "outside the swept"):
            self.table.vgs_for_density(1, 0.99e-10)

    def test_vth(self):
        self.assertAlmostEqual(self.table.vth(0.5), 0.6)
        self.assertAlmostEqual(self.table.vth(1), 0.5)

    def test_bias(self):
        bias = self.table.bias(0.5, 10, 5.05e-5)
        self.assertAlmostEqual(bias.vgs, 0.45)
        self.assertAlmostEqual(bias.gm_id, 15.0)
        self.assertAlmostEqual(bias.gm / 7.575e-4, 1.0)
        self.assertAlmostEqual(bias.gds / 3.03e-6, 1.0)
        self.assertAlmostEqual(bias.vdsat, 0.06)
        self.assertAlmostEqual(bias.cgg / 1.6e-14, 1.0)

    def test_density_past_range(self):
        with self.assertRaisesRegex(gmid.TableError, "outside the swept"):
            self.table.vgs_for_density(0.5, 1.001e-4)
        with self.assertRaisesRegex(gmid.TableError, "outside the swept"):
            self.table.bias(0.5, 10, 1.001e-3)
        with self.assertRaisesRegex(gmid.TableError, "outside the swept"):
            self.table.bias(0.5, 10, 0.999e-9)

    def test_vgs_past_range(self):
        with self.assertRaisesRegex(gmid.TableError, "outside the swept"):
            self.table.id_density(0.5, 0.91)

    def test_unknown_length(self):
        with self.assertRaisesRegex(gmid.TableError, "no swept length"):
            self.table.id_density(0.6, 0.45)


class GarbledTable(unittest.TestCase):
    def assertGarbled(self, path, line, says):
        with self.assertRaises(gmid.TableError) as raised:
            gmid.Table.load(path)
        self.assertIn(f"{path}:{line}:", str(raised.exception))
        self.assertIn(says, str(raised.exception))

    def test_bad_header(self):
        self.assertGarbled(case("bad_header.csv"), 2, "header")

    def test_not_a_number(self):
        self.assertGarbled(case("not_a_number.csv"), 4, "gm_s '2e-5x' is not a number")

    def test_missing_column(self):
        self.assertGarbled(case("missing_column.csv"), 5, "9 columns, expected 10")

    def test_no_rows(self):
        self.assertGarbled(case("empty.csv"), 2, "no rows")

    def test_written_tables(self):
        # zero bytes, one row for a length, and |Vgs| that does not rise
        header = ",".join(gmid.HEADER)
        row = "0.5,{},0.9,1e-6,10,2e-5,1e-7,0.6,0.04,1.2e-14"
        tables = [
            ("", 1, "no header"),
            ("\n".join([header, row.format(0.3)]), 2, "one row"),
            ("\n".join([header, row.format(0.3), row.format(0.6), row.format(0.6)]), 4, "does not rise"),
        ]
        with tempfile.TemporaryDirectory() as work:
            for number, (text, line, says) in enumerate(tables):
                path = os.path.join(work, f"table{number}.csv")
                with open(path, "w") as table:
                    table.write(text)
                self.assertGarbled(path, line, says)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(gmid.TableError) as raised:
                gmid.load("nfet_01v8", "tt", 27, folder=work)
            message = str(raised.exception)
            self.assertIn(os.path.join(work, "nfet_01v8_tt_27.csv"), message)
            self.assertIn("make tables", message)


class SweptTable(unittest.TestCase):
    """The real tt table; make test builds the tables first, and a missing one fails here."""

    def test_lengths_and_bias(self):
        table = gmid.load("nfet_01v8", "tt", 27)
        self.assertEqual(table.lengths(), [0.15, 0.5, 1.0, 2.0, 4.0])
        bias = table.bias(0.5, 10, 100e-6)
        self.assertTrue(0.3 < bias.vgs < 1.2)
        self.assertTrue(0 < bias.gm_id < 40)


if __name__ == "__main__":
    unittest.main()
