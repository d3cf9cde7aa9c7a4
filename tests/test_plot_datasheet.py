"""Datasheet curve tests"""

import os
import tempfile
import unittest

from tools.plot_datasheet import DataError, mismatch, read_rows, sweep, where_of


class PlaceTest(unittest.TestCase):
    def test_place_with_conditions_and_sample(self):
        self.assertEqual(where_of("ss_cold temp=85 vdd=1.3 sample 13"), ("ss_cold", {"temp": 85.0, "vdd": 1.3}, "13"))

    def test_place_without_sample(self):
        self.assertEqual(where_of("tt"), ("tt", {}, None))

    def test_garbled_place_fails(self):
        with self.assertRaises(DataError):
            where_of("tt, vdd 1.3")


class TableTest(unittest.TestCase):
    def test_mismatch_groups_by_corner_and_temperature(self):
        rows = [{"row": "cell_current", "where": "tt temp=0 vdd=1.3 sample 1", "value": "18.5"},
                {"row": "cell_current", "where": "tt temp=85 vdd=1.3 sample 1", "value": "15.0"},
                {"row": "cell_current", "where": "tt temp=0 vdd=1.3 sample 2", "value": "19.5"},
                {"row": "read_snm", "where": "tt temp=0 vdd=1.3 sample 1", "value": "300"}]
        self.assertEqual(dict(mismatch(rows, "cell_current")), {("tt", 0.0): [18.5, 19.5], ("tt", 85.0): [15.0]})

    def test_sweep_in_supply_order_either_way(self):
        rising = [{"bench": "access", "corner": "tt", "vdd": "1.3", "figure": "t_access_ns", "value": "5.2"},
                  {"bench": "access", "corner": "tt", "vdd": "1.95", "figure": "t_access_ns", "value": "3.1"}]
        for rows in (rising, rising[::-1]):
            self.assertEqual(sweep(rows, "access", "t_access_ns"), {"tt": [(1.3, 5.2), (1.95, 3.1)]})

    def test_failed_run_is_left_out(self):
        rows = [{"bench": "macro", "corner": "tt", "vdd": "1.3", "figure": "failed", "value": "no figures"},
                {"bench": "macro", "corner": "tt", "vdd": "1.8", "figure": "read_energy_pj", "value": "14.2"}]
        self.assertEqual(sweep(rows, "macro", "read_energy_pj"), {"tt": [(1.8, 14.2)]})

    def test_missing_figure_fails(self):
        with self.assertRaises(DataError):
            sweep([], "model", "ber")

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DataError):
                read_rows(os.path.join(folder, "none.csv"), ["row"])
            path = os.path.join(folder, "garbled.csv")
            with open(path, "w") as handle:
                handle.write("# a header line\nthis,is,not\n1,2,3\n")
            with self.assertRaises(DataError):
                read_rows(path, ["row", "where", "value"])


if __name__ == "__main__":
    unittest.main()
