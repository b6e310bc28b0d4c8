# Tests of the model's late decisions
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "model")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, MODEL)
import measure  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")
CLOCK = 64e6
BAND = 500e3
HALF = 15.625e-9 / 2
TD = 2.0e-9
WINDOW = HALF - TD
C1 = 27.0e-12
Q_ONE = 2.0e-12
Q_ZERO = 1.5e-12
OVERDRIVES = (10e-9, 1e-6, 10e-6, 100e-6, 1e-3)
SETTLE_ONE = (9e-9, 8e-9, 6e-9, 3e-9, 1e-9)
SETTLE_ZERO = (10e-9, 9e-9, 7e-9, 5e-9, 2e-9)
RESET_CLOCKS = 4
CLOCKS = 40


def sv_array(values):
    return "'{" + ", ".join(repr(value) for value in values) + "}"


# With no second integrator v2 stays at zero, so the trip points alone set each decision's overdrive: a
# negative TRIP_ONE and a positive TRIP_ZERO make the bits alternate. The input is zero, so v1 moves only
# with the DAC's charge. Each copy reads the curve at other places: inside the window (a), before it and
# after its close (b), and at two points exactly (c).
COPIES = {
    "a": (-100e-6, float(np.sqrt(10e-6 * 100e-6))),
    "b": (-2e-3, 5e-9),
    "c": (-10e-6, 1e-3),
}
CHARGE_BENCH = """
module charge_bench;
  logic clk = 1'b0;
  logic rst = 1'b1;
  real vin = 0.0;
%(wires)s
%(copies)s
  initial begin
    for (int clock = 0; clock < %(clocks)d; clock++) begin
      rst = clock <= %(reset)d;
      clk = 1'b1;
      #1;
      rst = clock < %(reset)d;
      clk = 1'b0;
      #1;
      $display("state = %%0d%(formats)s", clock%(values)s);
    end
    $finish;
  end
endmodule
"""
COPY = """  gyrerail_model #(.NOISE(1'b0), .GM2_TABLE('{default: 0.0}), .Q_ONE(%(q_one)r), .Q_ZERO(%(q_zero)r),
    .TD(%(td)r), .WINDOW(%(window)r), .DELTA(0.5e-9), .TRIP_ONE(%(trip_one)r), .TRIP_ZERO(%(trip_zero)r),
    .SETTLE_OVERDRIVE(%(overdrives)s), .SETTLE_ONE(%(ones)s), .SETTLE_ZERO(%(zeros)s))
    copy_%(name)s (.clk(clk), .rst(rst), .vin(vin), .q(q_%(name)s));
"""

# The noisy copy of the model bench carries a settling curve that ends before the window opens, and the
# quiet copy none; both are noiseless, with the same trip points.
CORNER = """
module gyrerail_corner #(parameter bit NOISE = 1'b1) (
  input logic clk, input logic rst, input real vin, output logic q);
  localparam gyrerail_settle_t EARLY_ONE = '{1.9e-9, 1.6e-9, 1.2e-9, 0.7e-9, 0.3e-9};
  localparam gyrerail_settle_t EARLY_ZERO = '{1.95e-9, 1.7e-9, 1.1e-9, 0.8e-9, 0.2e-9};
  localparam gyrerail_settle_t NONE = '{default: 0.0};
  gyrerail_model #(.NOISE(1'b0), .TD(2.0e-9), .WINDOW(5.8125e-9), .DELTA(0.3e-9), .TRIP_ONE(4.0e-4),
    .TRIP_ZERO(-3.0e-4), .SETTLE_ONE(NOISE ? EARLY_ONE : NONE), .SETTLE_ZERO(NOISE ? EARLY_ZERO : NONE))
    model (.clk(clk), .rst(rst), .vin(vin), .q(q));
endmodule
"""


def build(folder, command):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("Verilator failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])


def settle_at(overdrive, times):
    """Settling time on the curve, linear in ln(overdrive) and held beyond its ends."""
    return float(np.interp(np.log(overdrive), np.log(OVERDRIVES), times))


def window_charge(old, new, settle):
    """Charge of a window that carries the old bit's charge until q settles, then the new one's."""
    late = min(max((settle - TD) / WINDOW, 0.0), 1.0)
    return old * late + new * (1.0 - late)


class LateChargeTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("verilator") is None:
            raise RuntimeError("verilator is not on PATH; the model cannot be built")
        cls.folder = tempfile.mkdtemp(prefix="gyrerail_late_")
        copies = []
        for name, (trip_one, trip_zero) in COPIES.items():
            copies.append(COPY % dict(name=name, q_one=Q_ONE, q_zero=Q_ZERO, td=TD, window=WINDOW,
                                      trip_one=trip_one, trip_zero=trip_zero, overdrives=sv_array(OVERDRIVES),
                                      ones=sv_array(SETTLE_ONE), zeros=sv_array(SETTLE_ZERO)))
        text = CHARGE_BENCH % dict(
            wires="\n".join(f"  logic q_{name};" for name in COPIES), copies="".join(copies), clocks=CLOCKS,
            reset=RESET_CLOCKS, formats=" %b %.17g" * len(COPIES),
            values="".join(f", q_{name}, copy_{name}.v1" for name in COPIES))
        with open(os.path.join(cls.folder, "charge_bench.sv"), "w") as handle:
            handle.write(text)
        build(cls.folder, ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "charge_bench",
                           "-Mdir", "obj_dir", "-o", "charge_run", os.path.join(MODEL, "gyrerail.sv"),
                           "charge_bench.sv"])
        result = subprocess.run([os.path.join(cls.folder, "obj_dir", "charge_run")], capture_output=True,
                                text=True)
        if result.returncode != 0:
            raise RuntimeError("the charge bench failed: " + result.stderr[-2000:])
        cls.rows = [line.split()[3:] for line in result.stdout.splitlines() if line.startswith("state = ")]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_window_charge_follows_settling(self):
        print("checking each window's charge in v1 against the old bit's charge until q settles and the new "
              "one's after, for settling inside the window, before it, after its close and on curve points")
        self.assertEqual(len(self.rows), CLOCKS)
        for index, (name, (trip_one, trip_zero)) in enumerate(COPIES.items()):
            bits = [int(row[2 * index]) for row in self.rows]
            v1 = [float(row[2 * index + 1]) for row in self.rows]
            settle = {1: settle_at(-trip_one, SETTLE_ONE), 0: settle_at(trip_zero, SETTLE_ZERO)}
            changes = 0
            for clock in range(RESET_CLOCKS, CLOCKS):
                old = bits[clock - 1] if clock > RESET_CLOCKS else 0
                new = bits[clock]
                charge = {1: Q_ONE, 0: -Q_ZERO}
                expected = charge[new]
                if new != old:
                    expected = window_charge(charge[old], charge[new], settle[new])
                    changes += 1
                got = (v1[clock] - v1[clock - 1]) * C1
                self.assertAlmostEqual(got, expected, delta=1e-9 * Q_ONE,
                                       msg=f"copy {name}, clock {clock}, bit {old} to {new}")
            self.assertGreaterEqual(changes, CLOCKS - RESET_CLOCKS - 1, f"copy {name} does not alternate")
            print(f"  copy {name}: ones settle {settle[1] * 1e9:.3f} ns, zeros {settle[0] * 1e9:.3f} ns, "
                  f"{changes} changes of bit")

    def test_known_charges(self):
        print("checking copy a's charges by hand: a one settling 1 ns into the window, a zero 4 ns into it")
        one = (-Q_ZERO * 1e-9 + Q_ONE * (WINDOW - 1e-9)) / WINDOW
        zero = (Q_ONE * 4e-9 - Q_ZERO * (WINDOW - 4e-9)) / WINDOW
        bits = [int(row[0]) for row in self.rows]
        v1 = [float(row[1]) for row in self.rows]
        steps = {bits[clock]: (v1[clock] - v1[clock - 1]) * C1 for clock in range(RESET_CLOCKS + 1, CLOCKS)}
        self.assertAlmostEqual(steps[1], one, delta=1e-9 * Q_ONE)
        self.assertAlmostEqual(steps[0], zero, delta=1e-9 * Q_ONE)


class EarlySettlingTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("verilator") is None:
            raise RuntimeError("verilator is not on PATH; the model cannot be built")
        cls.folder = tempfile.mkdtemp(prefix="gyrerail_early_")
        with open(os.path.join(cls.folder, "corner.sv"), "w") as handle:
            handle.write(CORNER)
        build(cls.folder, ["verilator", "--cc", "--exe", "--build", "-j", "2", "--top-module", "model_bench",
                           "-Mdir", "obj_dir", "-o", "model_run", os.path.join(MODEL, "gyrerail.sv"), "corner.sv",
                           os.path.join(MODEL, "model_bench.sv"), os.path.join(MODEL, "harness.cpp")])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def run_model(self, **settings):
        early = os.path.join(self.folder, "early.txt")
        clean = os.path.join(self.folder, "clean.txt")
        arguments = [os.path.join(self.folder, "obj_dir", "model_run")]
        arguments += [f"{key}={value}" for key, value in settings.items()] + [f"noisy={early}", f"quiet={clean}"]
        result = subprocess.run(arguments, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return spectrum.read_bits(early), spectrum.read_bits(clean)

    def test_curve_before_the_window_keeps_the_bits(self):
        print("checking that a settling curve ending before the window leaves a tone's and three DC tests' "
              "bits as the clean model's")
        early, clean = self.run_model(amplitude=0.15, tone_bin=105, record=65536, reset_clocks=64, skip=256)
        self.assertTrue(np.array_equal(early, clean))
        print(f"  tone: {len(early)} bits alike, SQNR {spectrum.sndr_db(clean, CLOCK, BAND, tone_bin=105)[0]:.2f} dB")
        for level in (-0.15, 0.0, 0.15):
            early, clean = self.run_model(dc=level, record=256, reset_clocks=64, skip=0)
            self.assertTrue(np.array_equal(early, clean))


class SettleCurveReadingTest(unittest.TestCase):
    def read_case(self):
        with open(os.path.join(CASES, "late_decision_tail.log"), encoding="utf-8") as handle:
            return handle.read()

    def test_known_curve_and_trip_points(self):
        print("reading the late-decision log's settling curve and trip points")
        text = self.read_case()
        ones, zeros = measure.read_settle_curve(text, OVERDRIVES, "late_decision.sp")
        self.assertAlmostEqual(ones[0], 11.6559e-9, delta=1e-15)
        self.assertAlmostEqual(zeros[4], 2.14946e-9, delta=1e-15)
        self.assertAlmostEqual(zeros[0], 12.9127e-9, delta=1e-15)
        names = ["trip_one_coarse_uv", "trip_one_fine_nv", "trip_zero_coarse_uv", "trip_zero_fine_nv"]
        figures = measure.read_figures(text, names, "late_decision.sp")
        self.assertAlmostEqual(measure.read_trip(figures, "one", "log"), 3.1527695e-3, delta=1e-13)
        self.assertAlmostEqual(measure.read_trip(figures, "zero", "log"), 2.6667555e-3, delta=1e-13)

    def test_missing_or_garbled_point_fails(self):
        print("checking that a missing, repeated, garbled or stray settle_point line fails")
        text = self.read_case()
        lines = text.splitlines()
        points = [number for number, line in enumerate(lines) if line.startswith("settle_point")]
        self.assertEqual(len(points), 10)
        cases = {
            "missing": [line for number, line in enumerate(lines) if number != points[3]],
            "repeated": lines + [lines[points[3]]],
            "garbled": [line.replace("E-08", "E-0x") if number == points[0] else line
                        for number, line in enumerate(lines)],
            "short": [("settle_point = 1e-08" if number == points[0] else line) for number, line in enumerate(lines)],
            "stray": [("settle_point = 2e-08 1e-08" if number == points[0] else line)
                      for number, line in enumerate(lines)],
            "none": [line for line in lines if not line.startswith("settle_point")],
        }
        for name, case in cases.items():
            with self.assertRaises(ValueError, msg=name):
                measure.read_settle_curve("\n".join(case), OVERDRIVES, "late_decision.sp")

    def test_garbled_trip_point_fails(self):
        print("checking that a coarse trip point that is not whole microvolts, or a fine part past 1 uV, fails")
        with self.assertRaises(ValueError):
            measure.read_trip({"trip_one_coarse_uv": 3155.5, "trip_one_fine_nv": 412.5}, "one", "log")
        with self.assertRaises(ValueError):
            measure.read_trip({"trip_one_coarse_uv": 3155, "trip_one_fine_nv": 1412.5}, "one", "log")


if __name__ == "__main__":
    unittest.main()
