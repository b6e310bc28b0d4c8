# Tests of the in-band SNDR
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spectrum  # noqa: E402

CLOCK = 64e6
COUNT = 65536


def tone_with_noise(amplitude, sigma, tone_bin, seed=5):
    """Return a coherent tone with white noise, and the SNDR it should give in 500 kHz."""
    rng = np.random.default_rng(seed)
    n = np.arange(COUNT)
    record = amplitude * np.sin(2 * np.pi * tone_bin * n / COUNT + 0.3) + rng.normal(0, sigma, COUNT)
    band_share = 500e3 / (CLOCK / 2)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_share))
    return record, expected


class SpectrumTest(unittest.TestCase):
    def test_known_sndr(self):
        print("checking a tone in white noise against its closed-form SNDR")
        record, expected = tone_with_noise(0.5, 0.01, 103)
        value, tone_bin = spectrum.sndr_db(record, CLOCK, 500e3)
        self.assertEqual(tone_bin, 103)
        self.assertAlmostEqual(value, expected, delta=0.3)

    def test_double_noise_power_reads_3_db_lower(self):
        print("checking that twice the noise power reads 3 dB lower")
        record, expected = tone_with_noise(0.5, 0.01, 103)
        louder, _ = tone_with_noise(0.5, 0.01 * np.sqrt(2), 103)
        first, _ = spectrum.sndr_db(record, CLOCK, 500e3)
        second, _ = spectrum.sndr_db(louder, CLOCK, 500e3)
        self.assertAlmostEqual(first - second, 3.01, delta=0.3)

    def test_averaged_records_add_their_noise_powers(self):
        print("checking that averaging two records averages their noise powers, not their SNDRs")
        quiet, first = tone_with_noise(0.5, 0.01, 103)
        loud, second = tone_with_noise(0.5, 0.03, 107, seed=7)
        expected = 10 * np.log10((0.5 ** 2 / 2) / ((0.01 ** 2 + 0.03 ** 2) / 2 * 500e3 / (CLOCK / 2)))
        value = spectrum.averaged_sndr_db([quiet, loud], CLOCK, 500e3, [103, 107])
        self.assertAlmostEqual(value, expected, delta=0.5)
        self.assertLess(value, (first + second) / 2 - 2)
        swapped = spectrum.averaged_sndr_db([loud, quiet], CLOCK, 500e3, [107, 103])
        self.assertAlmostEqual(value, swapped, places=9)

    def test_averaged_records_need_a_bin_each(self):
        print("checking that records without a tone bin each are refused")
        record, _ = tone_with_noise(0.5, 0.01, 103)
        with self.assertRaises(ValueError):
            spectrum.averaged_sndr_db([record, record], CLOCK, 500e3, [103])
        with self.assertRaises(ValueError):
            spectrum.averaged_sndr_db([], CLOCK, 500e3, [])

    def test_band_edge_counts(self):
        print("checking that a 1 MHz band reads 3 dB below a 500 kHz band")
        record, _ = tone_with_noise(0.5, 0.01, 103)
        narrow, _ = spectrum.sndr_db(record, CLOCK, 500e3)
        wide, _ = spectrum.sndr_db(record, CLOCK, 1e6)
        self.assertAlmostEqual(narrow - wide, 3.01, delta=0.3)

    def test_noise_outside_band_is_left_out(self):
        print("checking that noise above the band edge is left out")
        record, expected = tone_with_noise(0.5, 0.001, 103)
        n = np.arange(COUNT)
        record = record + 0.3 * np.sin(2 * np.pi * 2000 * n / COUNT)
        value, _ = spectrum.sndr_db(record, CLOCK, 500e3, tone_bin=103)
        self.assertAlmostEqual(value, expected, delta=0.5)

    def test_harmonic_counts_as_distortion(self):
        print("checking that a third harmonic 40 dB down caps the SNDR near 40 dB")
        n = np.arange(COUNT)
        record = 0.5 * np.sin(2 * np.pi * 103 * n / COUNT) + 0.005 * np.sin(2 * np.pi * 309 * n / COUNT)
        value, _ = spectrum.sndr_db(record, CLOCK, 500e3)
        self.assertAlmostEqual(value, 40.0, delta=0.3)

    def test_tone_outside_band_fails(self):
        print("checking that a tone above the band is refused")
        record, _ = tone_with_noise(0.5, 0.01, 103)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(record, CLOCK, 500e3, tone_bin=900)

    def test_short_or_garbled_record_fails(self):
        print("checking that a short record and a record with NaN are refused")
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.ones(10), CLOCK, 500e3)
        record, _ = tone_with_noise(0.5, 0.01, 103)
        record[7] = np.nan
        with self.assertRaises(ValueError):
            spectrum.sndr_db(record, CLOCK, 500e3)

    def test_bits_file(self):
        print("reading a bit file and refusing a garbled one")
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, "good.txt")
            with open(good, "w") as handle:
                handle.write("1 0 1\n1\n")
            self.assertEqual(list(spectrum.read_bits(good)), [1.0, -1.0, 1.0, 1.0])
            bad = os.path.join(folder, "bad.txt")
            with open(bad, "w") as handle:
                handle.write("1 0 2\n")
            with self.assertRaises(ValueError):
                spectrum.read_bits(bad)
            empty = os.path.join(folder, "empty.txt")
            open(empty, "w").close()
            with self.assertRaises(ValueError):
                spectrum.read_bits(empty)


if __name__ == "__main__":
    unittest.main()
