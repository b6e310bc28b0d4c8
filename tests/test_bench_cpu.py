"""Tests of the bench CPU-time reader."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import bench_cpu  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "bench_cpu")


def read_case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def run_tool(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
                handle.write(text)
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_cpu.py"), folder],
                              capture_output=True, text=True, check=False)


class BenchCpuTest(unittest.TestCase):

    def test_last_total_is_cumulative(self):
        cpu, clocks = bench_cpu.read_figures(read_case("two_runs.log"))
        self.assertEqual(cpu, 163.8)
        self.assertEqual(clocks, 819)

    def test_per_clock_figure(self):
        result = run_tool(read_case("two_runs.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("cpu_s = 163.8", result.stdout)
        self.assertIn("cpu_s_per_clock = 0.2", result.stdout)

    def test_bench_without_clocks(self):
        result = run_tool(read_case("no_clocks.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("cpu_s = 0.25", result.stdout)
        self.assertNotIn("per_clock", result.stdout)

    def test_missing_total_fails(self):
        self.assertNotEqual(run_tool(read_case("no_total.log")).returncode, 0)

    def test_garbled_number_fails(self):
        self.assertNotEqual(run_tool(read_case("garbled.log")).returncode, 0)

    def test_zero_clocks_fails(self):
        self.assertNotEqual(run_tool(read_case("zero_clocks.log")).returncode, 0)

    def test_missing_log_fails(self):
        self.assertNotEqual(run_tool(None).returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
