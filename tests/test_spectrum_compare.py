# Tests of the spectrum comparison's record reader
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import spectrum_compare  # noqa: E402


def folder_with(text):
    folder = tempfile.mkdtemp()
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(text)
    return folder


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


if __name__ == "__main__":
    unittest.main()
