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
    with open(os.path.join(CASES, name), encoding="utf-8", newline="") as handle:
        return handle.read()


def run_tool(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "run.log"), "w", encoding="utf-8", newline="") as handle:
                handle.write(text)
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "bench_cpu.py"), folder],
                              capture_output=True, text=True, check=False)


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


class BenchCpuTest(unittest.TestCase):

    def assert_figures(self, case, ticks, cpu, wall, clocks):
        got_cpu, got_wall, got_clocks = bench_cpu.read_figures(read_case(case), ticks)
        self.assertAlmostEqual(got_cpu, cpu, places=9)
        self.assertAlmostEqual(got_wall, wall, places=9)
        self.assertEqual(got_clocks, clocks)

    def test_last_stat_line_counts(self):
        print("reading user plus system ticks and the elapsed time from the last stat line")
        self.assert_figures("known.log", 100, 620.23, 1000.0, 819)

    def test_tick_rate_scales(self):
        self.assert_figures("known.log", 250, 248.092, 2000.0 - 400.0, 819)

    def test_stat_after_partial_line(self):
        print("reading a stat line printed after a partial line")
        self.assert_figures("glued.log", 100, 480.0, 500.0, 960)

    def test_printed_figures(self):
        print("running the script on a known log")
        result = run_tool(read_case("known.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        ticks = os.sysconf("SC_CLK_TCK")
        figures = printed(result.stdout)
        self.assertEqual(set(figures), {"cpu_s", "wall_s", "cpu_s_per_clock"})
        self.assertAlmostEqual(figures["cpu_s"], 62023 / ticks, delta=62023 / ticks * 1e-3)
        self.assertAlmostEqual(figures["wall_s"], 2000.0 - 100000 / ticks, delta=2.0)
        self.assertAlmostEqual(figures["cpu_s_per_clock"], 62023 / ticks / 819, delta=62023 / ticks / 819 * 1e-3)

    def test_bench_without_clocks(self):
        result = run_tool(read_case("no_clocks.log"))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        self.assertEqual(set(figures), {"cpu_s", "wall_s"})
        self.assertAlmostEqual(figures["cpu_s"], 1300 / os.sysconf("SC_CLK_TCK"), delta=0.01)

    def test_missing_stat_fails(self):
        print("checking that a log without a stat line fails")
        result = run_tool(read_case("no_stat.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no process stat line", result.stderr)

    def test_garbled_stat_fails(self):
        result = run_tool(read_case("garbled.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled", result.stderr)

    def test_missing_uptime_fails(self):
        result = run_tool(read_case("no_uptime.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("uptime", result.stderr)

    def test_other_process_fails(self):
        print("checking that the stat line of another process is refused")
        self.assertNotEqual(run_tool(read_case("other_process.log")).returncode, 0)

    def test_zero_clocks_fails(self):
        result = run_tool(read_case("zero_clocks.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("clocks_simulated", result.stderr)

    def test_missing_log_fails(self):
        self.assertNotEqual(run_tool(None).returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
