# Tests of the results tables
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results_table")


class ResultsTableTest(unittest.TestCase):
    def setUp(self):
        self.rows = results_table.read_rows(os.path.join(CASES, "rows.toml"))
        self.values = results_table.read_values(os.path.join(CASES, "values.csv"))

    def line(self, name):
        text = results_table.table(self.rows, self.values)
        return next(line for line in text.splitlines() if line.startswith(f"| `{name}`"))

    def test_corners_in_their_columns(self):
        print("placing each corner's figure in its own column")
        self.assertIn("| 0.78 | 1.56 | 0 |", self.line("error"))

    def test_worst_sample_in_both_orders(self):
        print("picking the worst mismatch sample whatever their order")
        self.assertIn("worst 3.1 of 3 mismatch samples", self.line("error"))
        reordered = {"error": list(reversed(self.values["error"]))}
        text = results_table.table(self.rows[:1], reordered)
        self.assertIn("worst 3.1 of 3 mismatch samples", text)

    def test_worst_of_a_window(self):
        print("picking the figure furthest from the middle of a two-sided limit")
        self.assertEqual(results_table.worst(self.rows[2], [0.99, 1.02, 0.978]), 0.978)
        self.assertEqual(results_table.worst(self.rows[2], [0.978, 1.02, 0.99]), 0.978)
        self.assertEqual(results_table.worst(self.rows[1], [70, 54.7, 60]), 54.7)

    def test_sources(self):
        print("naming the model, the extraction and the schematic as sources")
        self.assertTrue(self.line("sndr").endswith("| model |"))
        self.assertIn("(stretch)", self.line("sndr"))
        self.assertTrue(self.line("error").endswith("| extracted |"))
        self.assertIn("54.7 at ff_hot temp=-40", self.line("margin"))

    def test_row_without_values(self):
        print("marking a row that has no figure as not run")
        self.assertIn("not run", results_table.table(self.rows, {}).splitlines()[2])

    def test_garbled_values_fail(self):
        print("refusing a values file with a garbled figure or no header")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            with open(path, "w") as handle:
                handle.write("row,where,value,unit,netlist\nerror,tt,abc,%,layout\n")
            with self.assertRaises(ValueError):
                results_table.read_values(path)
            with open(path, "w") as handle:
                handle.write("error,tt,1.0\n")
            with self.assertRaises(ValueError):
                results_table.read_values(path)
        with self.assertRaises(OSError):
            results_table.read_values(os.path.join(CASES, "missing.csv"))

    def test_run_folders(self):
        print("reading figures from run folders, each row from its own runs")
        with tempfile.TemporaryDirectory() as folder:
            logs = {"tt": "error_pct = 0.5\n", "tt_sample_1": "error_pct = 2.5\n",
                    "tt_sample_2": "error_pct = 1.5\n", "ff_hot": "error_pct = 0.25\nerror_pct = 1.0\n"}
            for name, text in logs.items():
                os.makedirs(os.path.join(folder, "spec", "loop", name))
                with open(os.path.join(folder, "spec", "loop", name, "run.log"), "w") as handle:
                    handle.write(text)
            rows = [{"name": "error", "figure": "loop.error_pct", "max": 4.5},
                    {"name": "error_mismatch", "figure": "loop.error_pct", "max": 4.5, "samples": 2}]
            values = results_table.read_runs(folder, rows)
            self.assertEqual(sorted(values["error"]), [("ff_hot", 0.25, "schematic"), ("ff_hot", 1.0, "schematic"),
                                                       ("tt", 0.5, "schematic")])
            self.assertEqual(sorted(where for where, _, _ in values["error_mismatch"]),
                             ["tt sample 1", "tt sample 2"])
            with open(os.path.join(folder, "spec", "loop", "tt", "run.log"), "w") as handle:
                handle.write("error_pct = abc\n")
            with self.assertRaises(ValueError):
                results_table.read_runs(folder, rows)

    def test_two_figures_in_one_log(self):
        print("keeping the worse of two figures that one run printed, in both orders")
        for logs in ("margin_deg = 63.9\nmargin_deg = 78.9\n", "margin_deg = 78.9\nmargin_deg = 63.9\n"):
            with tempfile.TemporaryDirectory() as folder:
                os.makedirs(os.path.join(folder, "spec", "ac", "tt"))
                with open(os.path.join(folder, "spec", "ac", "tt", "run.log"), "w") as handle:
                    handle.write(logs)
                values = results_table.read_runs(folder, self.rows[1:2])
                self.assertIn("| 63.9 | - | - |", results_table.table(self.rows[1:2], values))
                keys = results_table.key_table(self.rows, values, [("margin", "Margin")])
                self.assertIn("| Margin | 63.9 | 63.9 | 63.9 |", keys)

    def test_key_table(self):
        print("giving the least, typical and greatest figure of a chosen row")
        text = results_table.key_table(self.rows, self.values, [("share", "Charge share")])
        self.assertIn("| Charge share | 0.978 | 0.99 | 1.02 |", text)
        with self.assertRaises(ValueError):
            results_table.key_table(self.rows, self.values, [("missing", "Missing")])
        with self.assertRaises(ValueError):
            results_table.key_table(self.rows, {}, [("share", "Charge share")])

    def test_two_figures_at_one_corner(self):
        print("keeping the worse of two figures printed at one corner, in both orders")
        for pair in ([("tt", 69.7, "layout"), ("tt", 60.5, "layout")], [("tt", 60.5, "layout"), ("tt", 69.7, "layout")]):
            text = results_table.table(self.rows[1:2], {"margin": pair})
            self.assertIn("| 60.5 | - | - |", text)
            keys = results_table.key_table(self.rows, {"margin": pair}, [("margin", "Margin")])
            self.assertIn("| Margin | 60.5 | 60.5 | 60.5 |", keys)
            corners = pair + [("ff_hot", 71.8, "layout"), ("ff_hot", 61.8, "layout")]
            keys = results_table.key_table(self.rows, {"margin": corners}, [("margin", "Margin")])
            self.assertIn("| Margin | 60.5 | 60.5 | 61.8 |", keys)


if __name__ == "__main__":
    unittest.main()
