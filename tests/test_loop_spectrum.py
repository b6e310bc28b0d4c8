# Tests of the transistor-loop bitstream reader
import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loop_spectrum  # noqa: E402

LOG = "first_count_s = 1.1e-06\nperiod_s = 1.5625e-08\ncounted_clocks = 8192\nvdd_v = 1.8\n"


class LoopSpectrumTest(unittest.TestCase):
    def test_timing_lines(self):
        print("reading the sampling figures from a log")
        figures = loop_spectrum.read_timing("noise\n" + LOG)
        self.assertEqual(figures["counted_clocks"], 8192)
        self.assertAlmostEqual(figures["period_s"], 15.625e-9)

    def test_missing_timing_fails(self):
        print("refusing a log without the clock count")
        with self.assertRaises(ValueError):
            loop_spectrum.read_timing(LOG.replace("counted_clocks = 8192\n", ""))

    def test_sampling_instants(self):
        print("sampling a known pattern of q at each instant, not one period off")
        period = 10e-9
        pattern = [1, 0, 0, 1, 1, 1, 0, 1]
        time, level = [], []
        for index, bit in enumerate(pattern):
            time += [index * period + 1e-9, (index + 1) * period]
            level += [1.8 * bit, 1.8 * bit]
        bits = loop_spectrum.sample_bits(time, level, 5e-9, period, len(pattern), 0.9)
        self.assertEqual(list(bits), pattern)

    def test_short_waveform_fails(self):
        print("refusing a waveform that ends before the last instant")
        with self.assertRaises(ValueError):
            loop_spectrum.sample_bits([0, 1e-6], [0, 1.8], 0, 1e-8, 200, 0.9)

    def test_bench_folder(self):
        print("running the script on a folder with a tone's bitstream")
        count = 8192
        period = 15.625e-9
        first = 1.1e-6
        rng = np.random.default_rng(3)
        bits = (np.sin(2 * np.pi * 13 * np.arange(count) / count) + rng.normal(0, 0.3, count) > 0).astype(int)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(LOG)
            time = first - period / 2 + period * np.arange(count + 1)
            rows = [(t, 1.8 * bits[min(k, count - 1)]) for k, t in enumerate(time)]
            rows += [(t + period * 0.99, 1.8 * bits[min(k, count - 1)]) for k, t in enumerate(time)]
            rows.sort()
            np.savetxt(os.path.join(folder, "q.txt"), rows)
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                self.assertEqual(loop_spectrum.main(["loop_spectrum", folder]), 0)
            self.assertIn("tone_bin = 13", printed.getvalue())
            with open(os.path.join(folder, "bits.txt")) as handle:
                self.assertEqual([int(word) for word in handle.read().split()], list(bits))


if __name__ == "__main__":
    unittest.main()
