# Tests of the spectrum comparison's record and noise readers and its noise sum
import os
import math
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spectrum_compare  # noqa: E402


def folder_with(text, name="post.log"):
    folder = tempfile.mkdtemp()
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return folder


RUN_LOG = "counted_clocks = 2048\nreset_clocks = 64\nsettle_clocks = 128\ntone_phase_deg = 90\n"


class RecordTest(unittest.TestCase):
    def test_tone_bin_is_read(self):
        print("checking that a record's tone bin is read from its post log")
        folder = folder_with("reading q.txt\ntone_bin = 17\nmean = 0.01\nsqnr_db = 66.2\n")
        self.assertEqual(spectrum_compare.record_tone_bin(folder), 17)

    def test_missing_or_doubled_bin_fails(self):
        print("checking that a post log without one tone bin is refused")
        for text in ("sqnr_db = 66.2\n", "tone_bin = 13\ntone_bin = 17\n", "tone_bin = seventeen\n"):
            with self.assertRaises(ValueError):
                spectrum_compare.record_tone_bin(folder_with(text))

    def test_missing_log_fails(self):
        print("checking that a folder without a post log is refused")
        with self.assertRaises(OSError):
            spectrum_compare.record_tone_bin(tempfile.mkdtemp())


class SettingsTest(unittest.TestCase):
    def test_settings_are_read(self):
        print("checking that a record's clocks and tone phase are read from its run log")
        settings = spectrum_compare.record_settings(folder_with("vdd_v = 1.98\n" + RUN_LOG, "run.log"))
        self.assertEqual(settings, {"counted_clocks": 2048, "reset_clocks": 64, "settle_clocks": 128,
                                    "tone_phase_deg": 90})

    def test_missing_or_doubled_setting_fails(self):
        print("checking that a run log without each setting once is refused")
        for text in (RUN_LOG.replace("tone_phase_deg = 90\n", ""), RUN_LOG + "reset_clocks = 64\n"):
            with self.assertRaises(ValueError):
                spectrum_compare.record_settings(folder_with(text, "run.log"))


class NoiseTest(unittest.TestCase):
    def test_noise_is_read(self):
        print("checking that the noise bench's input noise is read once")
        folder = folder_with("split_uv_rms = 20.2\ninput_uv_rms = 23.224\n", "run.log")
        self.assertAlmostEqual(spectrum_compare.input_noise_uv(folder), 23.224)

    def test_missing_doubled_or_bad_noise_fails(self):
        print("checking that a noise log without one usable figure is refused")
        for text in ("split_uv_rms = 20.2\n", "input_uv_rms = 23\ninput_uv_rms = 24\n", "input_uv_rms = nan\n",
                     "input_uv_rms = 0\n"):
            with self.assertRaises(ValueError):
                spectrum_compare.input_noise_uv(folder_with(text, "run.log"))

    def test_noise_adds_as_power(self):
        print("checking the noise sum against one worked by hand")
        # 0.15 V peak is 0.01125 V^2; 23.2 uV rms gives 73.2 dB of SNR, which with 59.5 dB of SQNR gives 59.32 dB
        self.assertAlmostEqual(spectrum_compare.with_noise_db(59.5, 23.2), 59.32, places=2)
        self.assertAlmostEqual(spectrum_compare.with_noise_db(200.0, 23.2), 10 * math.log10(0.01125 / 23.2e-6 ** 2),
                               places=6)


class SpreadTest(unittest.TestCase):
    def test_spread_of_two_records(self):
        print("checking the pooled figure's standard error against one worked by hand")
        # one tone at bin 5 with the same noise at powers P and 3P, far above the window's leakage of the
        # tone: the mean is 2P and its standard error P, which is 10/ln(10)/2 = 2.171 dB
        count = 2048
        tone = 0.5 * np.sin(2 * np.pi * 5 * np.arange(count) / count)
        noise = np.random.default_rng(1).normal(0.0, 0.05, count)
        records = [tone + noise, tone + math.sqrt(3) * noise]
        self.assertAlmostEqual(spectrum_compare.pooled_spread_db(records, [5, 5]), 10 / math.log(10) / 2, places=3)
        self.assertAlmostEqual(spectrum_compare.pooled_spread_db([tone + noise] * 3, [5, 5, 5]), 0.0, places=9)

    def test_one_record_fails(self):
        print("checking that a spread of one record is refused")
        with self.assertRaises(ValueError):
            spectrum_compare.pooled_spread_db([np.zeros(2048)], [5])


if __name__ == "__main__":
    unittest.main()
