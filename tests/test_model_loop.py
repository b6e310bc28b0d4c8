# Tests of the Verilator-built model against an independent ideal loop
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
import spectrum  # noqa: E402

CLOCK = 64e6
BAND = 500e3
RECORD = 65536
TONES = (103, 105, 107)
WHITE_UV = 150.0

# The noisy copy adds white input noise of WHITE_UV rms over 0 to 500 kHz; every other parameter of both
# copies, and everything of the quiet one, keeps the model's defaults, the ideal loop.
CORNER = """
module gyrerail_corner #(parameter bit NOISE = 1'b1) (
  input logic clk, input logic rst, input real vin, output logic q);
  gyrerail_model #(.NOISE(NOISE), .NOISE_IN_WHITE(%r)) model (.clk(clk), .rst(rst), .vin(vin), .q(q));
endmodule
""" % ((WHITE_UV * 1e-6) ** 2 / BAND)


def ideal_second_order(u):
    """Return the bits (+1, -1) of the ideal discrete-time one-bit loop whose noise transfer function is
    (1 - z^-1)^2: w[n] = 2 w[n-1] - w[n-2] + 2 e[n-1] - e[n-2], e = u - y, y = sign(w)."""
    bits = np.empty(len(u))
    w1 = w2 = e1 = e2 = 0.0
    for n, value in enumerate(u):
        w = 2 * w1 - w2 + 2 * e1 - e2
        bits[n] = 1.0 if w > 0 else -1.0
        e2, e1 = e1, value - bits[n]
        w2, w1 = w1, w
    return bits


class IdealLoopTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("verilator") is None:
            raise RuntimeError("verilator is not on PATH; the model cannot be built")
        cls.folder = tempfile.mkdtemp(prefix="gyrerail_model_")
        with open(os.path.join(cls.folder, "corner.sv"), "w") as handle:
            handle.write(CORNER)
        command = ["verilator", "--cc", "--exe", "--build", "-j", "3", "--top-module", "model_bench",
                   "-Mdir", "obj_dir", "-o", "model_run",
                   os.path.join(MODEL, "gyrerail.sv"), "corner.sv", os.path.join(MODEL, "model_bench.sv"),
                   os.path.join(MODEL, "harness.cpp")]
        result = subprocess.run(command, cwd=cls.folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError("Verilator failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def run_model(self, **settings):
        noisy = os.path.join(self.folder, "noisy.txt")
        quiet = os.path.join(self.folder, "quiet.txt")
        arguments = [os.path.join(self.folder, "obj_dir", "model_run")]
        arguments += [f"{key}={value}" for key, value in settings.items()] + [f"noisy={noisy}", f"quiet={quiet}"]
        result = subprocess.run(arguments, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return spectrum.read_bits(noisy), spectrum.read_bits(quiet)

    def test_ideal_sqnr_against_discrete_time_loop(self):
        print("comparing the ideal model's SQNR at -6 dBFS, OSR 64, with a discrete-time (1 - z^-1)^2 loop, "
              f"mean of tones at bins {TONES}")
        model = []
        reference = []
        for tone in TONES:
            _, quiet = self.run_model(amplitude=0.15, tone_bin=tone, record=RECORD, reset_clocks=64, skip=256)
            model.append(spectrum.sndr_db(quiet, CLOCK, BAND, tone_bin=tone)[0])
            n = np.arange(RECORD + 321)
            bits = ideal_second_order(0.5 * np.sin(2 * np.pi * tone * n / RECORD))[321:]
            reference.append(spectrum.sndr_db(bits, CLOCK, BAND, tone_bin=tone)[0])
        print(f"  model {np.mean(model):.2f} dB, discrete-time loop {np.mean(reference):.2f} dB")
        self.assertGreater(np.mean(reference), 68.5)
        self.assertAlmostEqual(np.mean(model), np.mean(reference), delta=1.0)

    def test_white_input_noise_against_closed_form(self):
        print(f"checking the noisy copy's SNDR with {WHITE_UV:.0f} uV of white input noise in the band "
              "against the noise and the quiet copy's SQNR added as powers")
        noisy, quiet = self.run_model(amplitude=0.15, tone_bin=105, record=RECORD, reset_clocks=64, skip=256)
        sqnr = spectrum.sndr_db(quiet, CLOCK, BAND, tone_bin=105)[0]
        sndr = spectrum.sndr_db(noisy, CLOCK, BAND, tone_bin=105)[0]
        snr = 10 * np.log10((0.5 ** 2 / 2) / (WHITE_UV * 1e-6 / 0.3) ** 2)
        expected = -10 * np.log10(10 ** (-sqnr / 10) + 10 ** (-snr / 10))
        print(f"  SNDR {sndr:.2f} dB against {expected:.2f} dB")
        self.assertAlmostEqual(sndr, expected, delta=1.0)

    def test_dc_mean_follows_input(self):
        print("checking the ideal model's 256-clock DC means from reset at -0.5, 0 and +0.5 FS")
        for level, ideal in ((-0.15, -0.5), (0.0, 0.0), (0.15, 0.5)):
            _, quiet = self.run_model(dc=level, record=256, reset_clocks=64, skip=0)
            # the mean of 256 bits from a zero state lies within 1% of FS of the input in an ideal loop
            self.assertLessEqual(abs(quiet.mean() - ideal), 0.01)

    def test_harness_refuses_missing_arguments(self):
        print("checking that the model's driver fails without its bit files or with a garbled number")
        driver = os.path.join(self.folder, "obj_dir", "model_run")
        result = subprocess.run([driver, "dc=0.15", "record=10", "reset_clocks=64", "skip=0"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        quiet = os.path.join(self.folder, "q.txt")
        result = subprocess.run([driver, "dc=0.1x5", "record=10", "reset_clocks=64", "skip=0", f"noisy={quiet}",
                                 f"quiet={quiet}"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

if __name__ == "__main__":
    unittest.main()
