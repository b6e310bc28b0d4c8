"""Tests of the loop-gain probe and its return-ratio measurement."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import loop_break  # noqa: E402
from test_bench_cpu import printed  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "loop_break")
NETLIST = os.path.join(CASES, "netlist.spice")


def known_loop():
    """Return (phase margin, unity-gain MHz, DC dB) of the case's loop, worked from its element values."""
    frequency = np.logspace(3, 9, 600001)
    s = 2j * np.pi * frequency
    forward = 1 / (1 / 100e3 + s * 0.2e-12)
    back = 1 / (1 / 100e3 + s * 0.1e-12)
    first = 1 / (1 / 1e6 + s * 10e-12)
    loop = 100e-6 * first * 100e-6 * forward * back / (forward + back)
    index = int(np.argmax(abs(loop) < 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index] / 1e6, 20 * np.log10(abs(loop[0]))


def run_tool(deck, cell="loop", device="xfirst", pin="1", environment=True, netlist=NETLIST):
    with tempfile.TemporaryDirectory() as folder:
        header = os.path.join(folder, "header.spice")
        with open(header, "w", encoding="utf-8") as handle:
            handle.write("* no kit models\n")
        env = dict(os.environ)
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            env.pop(key, None)
        if environment:
            env.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "loop_break.py"),
                               os.path.join(CASES, deck), cell, device, pin],
                              capture_output=True, text=True, check=False, env=env)


def read_netlist():
    with open(NETLIST, encoding="utf-8") as handle:
        return handle.read()


class BreakPinTest(unittest.TestCase):

    def test_moves_one_pin_onto_the_probe(self):
        print("moving the input pin of xfirst onto the probe")
        text, old = loop_break.break_pin(read_netlist(), "loop", "xfirst", 1)
        self.assertEqual(old, "fb")
        lines = text.splitlines()
        self.assertIn("xfirst loop_break mid stage1", lines)
        self.assertIn("vloop_break loop_break fb dc 0 ac 0", lines)
        self.assertIn("iloop_break 0 loop_break dc 0 ac 0", lines)
        self.assertIn("xsecond mid fb stage2", lines)
        self.assertIn("rin in 0 100k", lines)
        self.assertEqual(len(lines), len(read_netlist().splitlines()) + 2)

    def test_pin_count_stops_at_the_parameters(self):
        netlist = (".subckt amp in out vdd\n"
                   "Xm1 out in tail vdd sky130_fd_pr__nfet_01v8 w=2 l=1 $ input device\n"
                   "+ ad=0.58 as=0.58\n"
                   ".ends amp\n")
        text, old = loop_break.break_pin(netlist, "amp", "xm1", 2)
        self.assertEqual(old, "in")
        self.assertIn("Xm1 out loop_break tail vdd sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58",
                      text.splitlines())
        self.assertNotIn("+ ad=0.58 as=0.58", text.splitlines())
        with self.assertRaisesRegex(ValueError, "has 4 pins"):
            loop_break.break_pin(netlist, "amp", "Xm1", 5)

    def test_wrong_places_fail(self):
        print("asking for a missing cell, a missing device, pin 0 and a pin past the last")
        netlist = read_netlist()
        with self.assertRaisesRegex(ValueError, "no complete subcircuit"):
            loop_break.break_pin(netlist, "nocell", "xfirst", 1)
        with self.assertRaisesRegex(ValueError, "0 instances"):
            loop_break.break_pin(netlist, "loop", "xthird", 1)
        with self.assertRaisesRegex(ValueError, "not a pin number"):
            loop_break.break_pin(netlist, "loop", "xfirst", 0)
        with self.assertRaisesRegex(ValueError, "has 2 pins"):
            loop_break.break_pin(netlist, "loop", "xfirst", 3)

    def test_ambiguous_netlists_fail(self):
        twice = read_netlist().replace("xsecond mid fb stage2", "xfirst mid fb stage2")
        with self.assertRaisesRegex(ValueError, "2 instances"):
            loop_break.break_pin(twice, "loop", "xfirst", 1)
        taken = read_netlist().replace("r2 fb 0 100k", "r2 fb loop_break 100k")
        with self.assertRaisesRegex(ValueError, "already has a net"):
            loop_break.break_pin(taken, "loop", "xfirst", 1)
        unended = read_netlist().replace(".ends loop", "")
        with self.assertRaisesRegex(ValueError, "no complete subcircuit"):
            loop_break.break_pin(unended, "loop", "xfirst", 1)


class ReturnRatioTest(unittest.TestCase):

    def test_known_loop(self):
        print("measuring the known two-stage loop through ngspice")
        result = run_tool("loop.sp")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        margin, unity, gain = known_loop()
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.05)
        self.assertAlmostEqual(figures["unity_gain_mhz"], unity, delta=unity * 0.002)
        self.assertAlmostEqual(figures["dc_loop_gain_db"], gain, delta=0.01)
        self.assertGreater(figures["cpu_s"], 0)

    def test_break_elsewhere_in_the_loop_agrees(self):
        print("breaking the same loop at the second stage's input")
        result = run_tool("loop.sp", device="xsecond")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        margin, unity, _ = known_loop()
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.05)
        self.assertAlmostEqual(figures["unity_gain_mhz"], unity, delta=unity * 0.002)

    def test_failures_exit_nonzero(self):
        print("running with no environment, a missing device, a deck with no figure and a loop with no crossing")
        for result in (run_tool("loop.sp", environment=False), run_tool("loop.sp", device="xthird"),
                       run_tool("no_figure.sp"), run_tool("missing.sp"),
                       run_tool("loop.sp", netlist=os.path.join(CASES, "weak_netlist.spice"))):
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(printed(result.stdout), {})


if __name__ == "__main__":
    unittest.main()
