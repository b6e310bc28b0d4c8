"""Tests of the noise table script."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import noise_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "noise_table")


def read_case(name, state):
    with open(os.path.join(CASES, name, f"noise_{state}.txt"), encoding="utf-8") as handle:
        return handle.read()


def run_tool(name):
    """Run the script on a copy of one case folder, or on an empty folder when name is None."""
    with tempfile.TemporaryDirectory() as folder:
        if name is not None:
            for state in noise_table.STATES:
                shutil.copy(os.path.join(CASES, name, f"noise_{state}.txt"), folder)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "noise_table.py"), folder],
                                capture_output=True, text=True, check=False)
        table = None
        if result.returncode == 0:
            with open(os.path.join(folder, "noise_table.md"), encoding="utf-8") as handle:
                table = handle.read()
        return result, table


class NoiseTableTest(unittest.TestCase):

    def test_devices_add_up_to_the_total(self):
        total, powers = noise_table.read_summary(read_case("known", "split"))
        self.assertAlmostEqual(total * 1e6, math.sqrt(232), places=6)
        self.assertAlmostEqual(math.sqrt(powers["xgm.xmtailp"]) * 1e6, 10.0, places=6)
        self.assertAlmostEqual(math.sqrt(powers["xint1.xrloadp"]) * 1e6, 5.0, places=6)
        self.assertAlmostEqual(math.sqrt(powers["rinp"]) * 1e6, 2.0, places=6)
        self.assertNotIn("xgm.xmtailp.msky130_fd_pr__nfet_01v8", powers)

    def test_units_are_grouped(self):
        _, powers = noise_table.read_summary(read_case("known", "steered"))
        grouped = noise_table.group_units(powers)
        self.assertAlmostEqual(math.sqrt(grouped["xdac.xrfilt"]) * 1e6, math.sqrt(48), places=6)
        self.assertNotIn("xdac.xrfilt1", grouped)

    def test_pairs_are_not_grouped(self):
        grouped = noise_table.group_units({"xbias.xpout_int1": 1.0, "xbias.xpout_int2": 2.0})
        self.assertEqual(grouped, {"xbias.xpout_int1": 1.0, "xbias.xpout_int2": 2.0})

    def test_largest_first_in_both_orders(self):
        for case in ("known", "reversed"):
            _, powers = noise_table.read_summary(read_case(case, "steered"))
            names = [device for device, _ in noise_table.ranked(noise_table.group_units(powers))]
            self.assertEqual(names, ["xbias.xpmaster", "xgm.xmtailp", "xgm.xmtailn", "xdac.xrfilt", "xgm.rs"], case)

    def test_printed_table(self):
        result, table = run_tool("known")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("filter_ktc_uv_rms = 5.05", result.stdout)
        self.assertIn("mean of the split and steered states: 18.07 uV rms", result.stdout)
        self.assertIn("1  xgm.xmtailp                10.00 uV   43.1%", result.stdout)
        self.assertIn("5  rinp                        2.00 uV    1.7%", result.stdout)
        self.assertIn("| `xbias.xpmaster` | 12.0 | 34.2% |", table)
        self.assertNotIn("xdac.xrfilt` | 1.7", table)

    def test_reversed_order_prints_the_same(self):
        known, _ = run_tool("known")
        reversed_order, _ = run_tool("reversed")
        self.assertEqual(reversed_order.returncode, 0, reversed_order.stderr)
        self.assertEqual(known.stdout, reversed_order.stdout)

    def test_garbled_number_fails(self):
        self.assertNotEqual(run_tool("garbled")[0].returncode, 0)

    def test_missing_total_fails(self):
        self.assertNotEqual(run_tool("no_total")[0].returncode, 0)

    def test_total_that_does_not_add_up_fails(self):
        self.assertNotEqual(run_tool("mismatch")[0].returncode, 0)

    def test_missing_filter_fails(self):
        self.assertNotEqual(run_tool("no_filter")[0].returncode, 0)

    def test_missing_files_fail(self):
        self.assertNotEqual(run_tool(None)[0].returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
