"""Tests of the crossings table."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))
import run_crossings  # noqa: E402

CASES = os.path.join("tests", "cases", "crossings")


def read_case(name):
    with open(os.path.join(ROOT, CASES, name), encoding="utf-8") as handle:
        return handle.read()


class CrossingsTest(unittest.TestCase):

    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)

    def tearDown(self):
        os.chdir(self.cwd)

    def test_met_and_missed_rows(self):
        rows = run_crossings.parse_rows(read_case("sim.log"))
        self.assertEqual(rows["cmfb2_phase_margin"], ("met on the schematic", "88.9301", "at least 50", "ss_hot"))
        self.assertEqual(rows["integrator2_zero_pole"],
                         ("missed on the schematic", "0.036101", "at most 0.03", "ss_hot"))

    def test_table_marks_each_row(self):
        config = os.path.join(CASES, "config.toml")
        lines, missing = run_crossings.table_rows(config, ["cmfb2", "integrator2_ac"], "ss_hot",
                                                  read_case("sim.log"))
        by_row = {line.split(" | ")[3]: line for line in lines}
        self.assertEqual(len(lines), 3)
        self.assertTrue(by_row["integrator2_zero_pole"].startswith("| integrator2 | `integrator2_ac` | ss_hot |"))
        self.assertTrue(by_row["integrator2_zero_pole"].endswith("| 0.036101 | schematic | not met |"))
        self.assertIn("| no figure | - | not met |", by_row["integrator2_leakage"])
        self.assertTrue(by_row["cmfb2_phase_margin"].endswith("| 88.9301 deg | schematic | met |"))
        self.assertEqual(missing, ["integrator2_leakage"])

    def test_typical_rows_left_out(self):
        config = os.path.join(CASES, "config.toml")
        lines, _ = run_crossings.table_rows(config, ["loop_dc"], "ss_hot", read_case("sim.log"))
        self.assertEqual(lines, [])

    def test_garbled_rows_give_no_figure(self):
        self.assertEqual(run_crossings.parse_rows(read_case("garbled.log")), {})

    def test_includes_are_followed(self):
        specs, corners = run_crossings.read_config(os.path.join(CASES, "config.toml"))
        self.assertEqual(sorted(specs), ["cmfb2_phase_margin", "integrator2_leakage", "integrator2_zero_pole", "power"])
        self.assertEqual(corners["ss_hot"]["vdd"], 1.62)

    def test_self_include_fails(self):
        with self.assertRaises(ValueError):
            run_crossings.read_config(os.path.join(CASES, "self.toml"))

    def test_missing_config_fails(self):
        with self.assertRaises(OSError):
            run_crossings.read_config(os.path.join(CASES, "absent.toml"))


if __name__ == "__main__":
    unittest.main(verbosity=2)
