# Tests of the model's parameter file: the reader refuses a missing or garbled file
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import params  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
IDEAL = os.path.join(CASES, "ideal_params.txt")


def ideal_text():
    with open(IDEAL, encoding="utf-8") as handle:
        return handle.read()


def replace_line(text, name, new_line):
    """Return the text with the line of parameter name replaced, or dropped when new_line is None."""
    lines = []
    for line in text.splitlines():
        if line.startswith(name + " ="):
            if new_line is not None:
                lines.append(new_line)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


class ParameterFileTest(unittest.TestCase):
    def test_ideal_file_reads(self):
        print("reading the ideal loop's parameter file")
        values = params.read_params(IDEAL)
        self.assertEqual(set(values), set(params.SCHEMA))
        self.assertEqual(len(values["GM_TABLE"]), 121)
        self.assertAlmostEqual(values["RZ"][0] * values["C2"][0] / values["T_CLK"][0], 1.75, places=6)

    def test_missing_file_fails(self):
        print("checking that a missing parameter file fails")
        with self.assertRaises(OSError):
            params.read_params(os.path.join(CASES, "no_such_params.txt"))

    def test_empty_file_fails(self):
        print("checking that an empty parameter file fails")
        with self.assertRaises(ValueError):
            params.parse_params("")

    def test_missing_parameter_fails(self):
        print("checking that a file without RZ fails")
        with self.assertRaisesRegex(ValueError, "RZ"):
            params.parse_params(replace_line(ideal_text(), "RZ", None))

    def test_garbled_number_fails(self):
        print("checking that a value that is not a number fails")
        with self.assertRaisesRegex(ValueError, "not a number"):
            params.parse_params(replace_line(ideal_text(), "C1", "C1 = 27p"))

    def test_short_table_fails(self):
        print("checking that a transconductor table of 120 values fails")
        table = " ".join(["1e-6"] * 120)
        with self.assertRaisesRegex(ValueError, "120 values"):
            params.parse_params(replace_line(ideal_text(), "GM_TABLE", f"GM_TABLE = {table}"))

    def test_not_finite_fails(self):
        print("checking that nan and inf fail")
        for word in ("nan", "inf"):
            with self.assertRaisesRegex(ValueError, "not finite"):
                params.parse_params(replace_line(ideal_text(), "TRIP_ONE", f"TRIP_ONE = {word}"))

    def test_bounds_fail(self):
        print("checking that a negative capacitance, a negative noise density and a bad seed fail")
        with self.assertRaises(ValueError):
            params.parse_params(replace_line(ideal_text(), "C2", "C2 = -1e-12"))
        with self.assertRaises(ValueError):
            params.parse_params(replace_line(ideal_text(), "NOISE_IN_WHITE", "NOISE_IN_WHITE = -1e-15"))
        with self.assertRaises(ValueError):
            params.parse_params(replace_line(ideal_text(), "NOISE_SEED", "NOISE_SEED = 1.5"))

    def test_repeated_and_unknown_names_fail(self):
        print("checking that a repeated and an unknown parameter fail")
        with self.assertRaisesRegex(ValueError, "repeats"):
            params.parse_params(ideal_text() + "C1 = 27e-12\n")
        with self.assertRaisesRegex(ValueError, "unknown"):
            params.parse_params(ideal_text() + "C3 = 27e-12\n")

    def test_unreadable_line_fails(self):
        print("checking that a line that is not NAME = values fails")
        with self.assertRaisesRegex(ValueError, "not NAME = values"):
            params.parse_params(ideal_text() + "C1: 27e-12\n")

    def test_latch_clock_outside_the_high_half_fails(self):
        print("checking that a latch clock after the falling edge fails")
        text = replace_line(ideal_text(), "DELTA", "DELTA = 8e-9")
        with self.assertRaisesRegex(ValueError, "high half"):
            params.parse_params(text)

    def test_writer_round_trip(self):
        print("writing the ideal parameters and reading them back")
        values = params.read_params(IDEAL)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            params.write_params(values, path, ["round trip"])
            again = params.read_params(path)
        for name in params.SCHEMA:
            for first, second in zip(values[name], again[name]):
                self.assertAlmostEqual(first, second, delta=abs(first) * 1e-9)

    def test_writer_refuses_incomplete_parameters(self):
        print("checking that the writer refuses a parameter set without C1")
        values = params.read_params(IDEAL)
        del values["C1"]
        with self.assertRaisesRegex(ValueError, "C1"):
            params.format_params(values)

    def test_corner_module_lists_every_parameter(self):
        print("checking that the corner's SystemVerilog sets every parameter, and none without a file")
        text = params.corner_module(params.read_params(IDEAL))
        for name in params.SCHEMA:
            self.assertIn(f".{name}(", text)
        self.assertIn("'{", text)
        plain = params.corner_module()
        self.assertNotIn(".RZ(", plain)
        self.assertIn(".NOISE(NOISE)", plain)


if __name__ == "__main__":
    unittest.main()
