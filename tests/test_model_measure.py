# Tests of the model bench's own readings: DC means, agreement, ngspice figures, noise and latch fits
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402
import run_model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


class DcMeanTest(unittest.TestCase):
    def test_known_means(self):
        print("checking the DC mean of 256 bits with 192, 128 and 64 ones")
        self.assertEqual(measure.dc_mean([1] * 192 + [0] * 64), 0.5)
        self.assertEqual(measure.dc_mean([0, 1] * 128), 0.0)
        self.assertEqual(measure.dc_mean([0] * 192 + [1] * 64), -0.5)
        self.assertAlmostEqual(measure.dc_mean([1] * 193 + [0] * 63), 0.5078125)

    def test_garbled_bits_fail(self):
        print("checking that no bits, or a bit of 2, fail")
        with self.assertRaises(ValueError):
            measure.dc_mean([])
        with self.assertRaises(ValueError):
            measure.dc_mean([0, 1, 2])

    def test_printed_means(self):
        print("checking that a mean printed to six digits reads as the exact mean of 256 bits")
        self.assertEqual(measure.printed_mean(-0.507812, 256), -0.5078125)
        self.assertEqual(measure.printed_mean(0.0078125, 256), 0.0078125)
        self.assertEqual(measure.printed_mean(1e-14, 256), 0.0)
        self.assertEqual(measure.printed_mean(-1.0, 256), -1.0)
        for value in (0.5039, 1.0078125, math.nan):
            with self.assertRaises(ValueError):
                measure.printed_mean(value, 256)

    def test_bit_file(self):
        print("reading a bit file, and refusing one that is short or garbled")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bits.txt")
            with open(path, "w") as handle:
                handle.write("1\n0\n1\n1\n")
            self.assertEqual(measure.read_bit_file(path, 4), [1, 0, 1, 1])
            with self.assertRaises(ValueError):
                measure.read_bit_file(path, 5)
            with open(path, "w") as handle:
                handle.write("1\n0\nx\n1\n")
            with self.assertRaises(ValueError):
                measure.read_bit_file(path, 4)
            with self.assertRaises(OSError):
                measure.read_bit_file(os.path.join(folder, "none.txt"), 4)


class AgreementTest(unittest.TestCase):
    def test_worst_gap_in_percent_of_full_scale(self):
        print("checking that the agreement is the largest gap, 1.0 of mean being 100% FS")
        model = {-0.15: -0.5, 0.0: 0.0078125, 0.15: 0.5}
        loop = {-0.15: -0.515625, 0.0: 0.0, 0.15: 0.5078125}
        self.assertAlmostEqual(measure.agreement_pct_fs(model, loop), 1.5625)

    def test_worst_in_both_orders(self):
        print("checking that the worst gap is found wherever it sits and whichever loop is first")
        first = {-0.15: -0.5, 0.0: 0.0, 0.15: 0.5}
        for worst_level in first:
            second = dict(first)
            for level in second:
                second[level] += 0.0078125
            second[worst_level] += 0.015625
            self.assertAlmostEqual(measure.agreement_pct_fs(first, second), 2.34375)
            self.assertAlmostEqual(measure.agreement_pct_fs(second, first), 2.34375)

    def test_mismatched_or_garbled_means_fail(self):
        print("checking that different inputs, a missing input, nan and a mean beyond 1 fail")
        model = {-0.15: -0.5, 0.0: 0.0, 0.15: 0.5}
        with self.assertRaises(ValueError):
            measure.agreement_pct_fs(model, {-0.15: -0.5, 0.0: 0.0})
        with self.assertRaises(ValueError):
            measure.agreement_pct_fs({}, {})
        with self.assertRaises(ValueError):
            measure.agreement_pct_fs(model, {-0.15: -0.5, 0.0: math.nan, 0.15: 0.5})
        with self.assertRaises(ValueError):
            measure.agreement_pct_fs(model, {-0.15: -0.5, 0.0: 0.0, 0.15: 1.5})


class NgspiceReadingTest(unittest.TestCase):
    def test_loop_log_figures(self):
        print("reading the loop bench's means from a log")
        with open(os.path.join(CASES, "loop_dc_tail.log"), encoding="utf-8") as handle:
            text = handle.read()
        measure.check_log(text, "loop_dc.sp")
        got = measure.read_figures(text, ["mean_minus_half", "mean_zero", "mean_plus_half"], "loop")
        self.assertEqual(got, {"mean_minus_half": -0.5, "mean_zero": 0.0, "mean_plus_half": 0.5})

    def test_missing_repeated_or_garbled_figures_fail(self):
        print("checking that a missing, repeated or garbled figure fails")
        with self.assertRaisesRegex(ValueError, "no mean_zero"):
            measure.read_figures("mean_plus_half = 0.5\n", ["mean_plus_half", "mean_zero"], "log")
        with self.assertRaisesRegex(ValueError, "twice"):
            measure.read_figures("mean_zero = 0\nmean_zero = 0\n", ["mean_zero"], "log")
        with self.assertRaisesRegex(ValueError, "not a number"):
            measure.read_figures("mean_zero = 0.0.1\n", ["mean_zero"], "log")
        with self.assertRaisesRegex(ValueError, "not finite"):
            measure.read_figures("mean_zero = nan\n", ["mean_zero"], "log")

    def test_failed_runs_fail(self):
        print("checking that an ngspice error or an unfinished deck fails")
        with self.assertRaises(ValueError):
            measure.check_log("Error: &qzero: no such variable.\nTotal analysis time (seconds) = 1\n", "deck")
        with self.assertRaises(ValueError):
            measure.check_log("error: a measurement failed, no figures printed\n"
                              "Total analysis time (seconds) = 1\n", "deck")
        with self.assertRaises(ValueError):
            measure.check_log("doAnalyses: TRAN:  Timestep too small\nTotal analysis time (seconds) = 1\n", "deck")
        with self.assertRaises(ValueError):
            measure.check_log("mean_zero = 0\n", "deck")

    def test_point_lines(self):
        print("reading point lines, and refusing a short one")
        text = "settle_point = 1E-08 1.16559E-08\nsettle_point = -1E-06 8.5E-09\n"
        rows = measure.read_points(text, "settle_point", 2, "log")
        self.assertEqual(rows.shape, (2, 2))
        self.assertEqual(rows[1, 0], -1e-6)
        with self.assertRaises(ValueError):
            measure.read_points("settle_point = 1E-08\n", "settle_point", 2, "log")
        with self.assertRaises(ValueError):
            measure.read_points("trip_one_mv = 3.15\n", "settle_point", 2, "log")

    def test_table_shape(self):
        print("reading a wrdata table, and refusing one of the wrong length or with a stray scale")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.txt")
            np.savetxt(path, np.column_stack([np.linspace(-0.3, 0.3, 5), np.arange(5.0),
                                              np.linspace(-0.3, 0.3, 5), -np.arange(5.0)]))
            table = measure.read_table(path, 2, 5)
            self.assertEqual(table.shape, (5, 3))
            measure.check_uniform(table[:, 0], 0.3, path)
            with self.assertRaises(ValueError):
                measure.read_table(path, 2, 6)
            with self.assertRaises(ValueError):
                measure.check_uniform(table[:, 0], 0.25, path)
            np.savetxt(path, np.column_stack([np.linspace(-0.3, 0.3, 5), np.arange(5.0),
                                              np.linspace(-0.2, 0.3, 5), -np.arange(5.0)]))
            with self.assertRaises(ValueError):
                measure.read_table(path, 2, 5)


class NoiseTest(unittest.TestCase):
    def test_white_band_power(self):
        print("checking the band power of a white density against density^2 times the band")
        frequency = np.logspace(0, 7, 141)
        density = np.full_like(frequency, 20e-9)
        self.assertAlmostEqual(measure.band_power(frequency, density, 1, 500e3) / (400e-18 * (500e3 - 1)), 1.0,
                               places=9)

    def test_flicker_band_power(self):
        print("checking the band power of a 1/f density against its logarithm")
        frequency = np.logspace(0, 7, 141)
        density = np.sqrt(1e-12 / frequency)
        self.assertAlmostEqual(measure.band_power(frequency, density, 1, 500e3) / (1e-12 * math.log(500e3)), 1.0,
                               places=9)

    def test_band_outside_points_fails(self):
        print("checking that a band beyond the points fails")
        frequency = np.logspace(0, 5, 101)
        with self.assertRaises(ValueError):
            measure.band_power(frequency, np.ones_like(frequency), 1, 500e3)

    def test_section_fit(self):
        print("fitting sections to a white floor with 1/f below 10 kHz, and to its own sections")
        corners = run_model.NOISE_CORNERS
        frequency = np.logspace(0, np.log10(32e6), 151)
        density = np.sqrt(900e-18 + 900e-18 * 1e4 / frequency)
        white, sections = measure.fit_sections(frequency, density, corners)
        fitted = measure.section_density(frequency, white, sections, corners)
        self.assertLess(np.max(np.abs(20 * np.log10(fitted / density))), 1.5)
        ratio = measure.band_power(frequency, fitted, 1, 500e3) / measure.band_power(frequency, density, 1, 500e3)
        self.assertAlmostEqual(ratio, 1.0, delta=0.03)
        exact = measure.section_density(frequency, 1e-16, [0, 0, 1e-13, 0, 1e-15, 0, 0, 0], corners)
        white, sections = measure.fit_sections(frequency, exact, corners)
        self.assertAlmostEqual(white / 1e-16, 1.0, places=4)
        self.assertAlmostEqual(sections[2] / 1e-13, 1.0, places=4)
        self.assertAlmostEqual(sections[4] / 1e-15, 1.0, places=4)

    def test_device_names(self):
        print("mapping noise entries to their devices")
        self.assertEqual(measure.noise_device("onoise.m.xbias.xpmaster.msky130_fd_pr__pfet_01v8_lvt", "onoise"),
                         "xbias.xpmaster")
        self.assertIsNone(measure.noise_device("onoise.m.xbias.xpmaster.msky130_fd_pr__pfet_01v8_lvt.id",
                                               "onoise"))
        self.assertEqual(measure.noise_device("inoise_total_r.xcore.x7.x0.rbody", "inoise_total"), "xcore.x7")
        self.assertEqual(measure.noise_device("inoise_total_r.xint2.xrzp.rhead", "inoise_total"), "xint2.xrzp")
        self.assertIsNone(measure.noise_device("inoise_total_r.xint2.xrzp.rhead_thermal", "inoise_total"))
        self.assertEqual(measure.noise_device("onoise_rinp", "onoise"), "rinp")
        self.assertIsNone(measure.noise_device("onoise_rinp_thermal", "onoise"))
        with self.assertRaises(ValueError):
            measure.noise_device("something", "onoise")

    def test_reference_chain(self):
        print("finding the DAC reference chain in a small core: diode, filter, capacitor, not the source")
        netlist = "\n".join([
            ".subckt core ibias out vss",
            "X1 ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=1 l=1",
            "X2 sref vss vss sky130_fd_pr__res_high_po_1p41 l=10",
            "X3 ibias mid vss sky130_fd_pr__res_high_po_0p35 l=10",
            "X4 mid filt vss sky130_fd_pr__res_high_po_0p35 l=10",
            "X5 vss filt vss vss sky130_fd_pr__nfet_01v8 w=20 l=20",
            "X6 out filt sdeg vss sky130_fd_pr__nfet_01v8 w=16 l=8",
            "X7 sdeg vss vss sky130_fd_pr__res_high_po_1p41 l=10",
            "X8 vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
            "C1 filt vss 1f",
            ".ends core",
        ])
        devices = measure.core_devices(netlist)
        self.assertEqual(measure.reference_chain(devices), {"x1", "x2", "x3", "x4", "x5"})
        self.assertTrue(measure.is_reference("xbias.xpmaster", set()))
        self.assertTrue(measure.is_reference("xcore.x3", {"x3"}))
        self.assertFalse(measure.is_reference("xcore.x6", {"x3"}))
        self.assertFalse(measure.is_reference("xgm.xminp", {"x3"}))
        with self.assertRaises(ValueError):
            measure.core_devices(".subckt core a b\nX1 a b c d\n.ends core\n")
        with self.assertRaises(ValueError):
            measure.core_devices(".subckt core a b\n")

    def test_reference_summary(self):
        print("splitting a noise summary into its total and the reference's share")
        text = "\n".join([
            "inoise_total = 5.000000e-06",
            "inoise_total.m.xbias.xpmaster.msky130_fd_pr__pfet_01v8_lvt = 3.000000e-06",
            "inoise_total.m.xbias.xpmaster.msky130_fd_pr__pfet_01v8_lvt.id = 3.000000e-06",
            "inoise_total.m.xgm.xminp.msky130_fd_pr__nfet_01v8_lvt = 4.000000e-06",
            "inoise_total_rinp = 0.000000e+00",
        ])
        total, share = measure.reference_band(text, set())
        self.assertAlmostEqual(total, 5e-6)
        self.assertAlmostEqual(share, 3e-6)
        with self.assertRaisesRegex(ValueError, "add up"):
            measure.reference_band(text.replace("4.000000e-06", "1.000000e-06"), set())
        with self.assertRaisesRegex(ValueError, "no inoise_total"):
            measure.reference_band(text.splitlines()[1], set())

    def test_garbled_raw_fails(self):
        print("checking that a raw file cut short fails")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cut.raw")
            with open(path, "w") as handle:
                handle.write("Title: x\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                             "Variables:\n\t0\tfrequency\tfrequency\n\t1\tinoise_spectrum\tvoltage\n"
                             "Values:\n 0\t1\n\t2e-9\n 1\t10\n")
            with self.assertRaises(ValueError):
                measure.read_raw(path)
            with open(path, "a") as handle:
                handle.write("\t1e-9\n")
            names, data = measure.read_raw(path)
            self.assertEqual(names, ["frequency", "inoise_spectrum"])
            self.assertEqual(data.shape, (2, 2))


class LateBandTest(unittest.TestCase):
    def test_band_between_points(self):
        print("checking the overdrive at which q settles as the window opens, halfway in ln between points")
        overdrives = (10e-9, 1e-6, 10e-6, 100e-6, 1e-3)
        times = (11.7e-9, 8.3e-9, 6.1e-9, 2.4e-9, 1.64e-9)
        self.assertAlmostEqual(measure.late_band(overdrives, times, 4.25e-9), math.sqrt(1e-5 * 1e-4), delta=1e-12)
        self.assertAlmostEqual(measure.late_band(overdrives, times, 6.1e-9), 10e-6, delta=1e-15)

    def test_band_at_the_ends(self):
        print("checking that a curve wholly before the opening gives no band, and one wholly after it the "
              "largest overdrive")
        overdrives = (10e-9, 1e-6, 10e-6, 100e-6, 1e-3)
        self.assertEqual(measure.late_band(overdrives, (1.1e-9,) * 5, 4e-9), 0.0)
        self.assertEqual(measure.late_band(overdrives, (9e-9, 8e-9, 7e-9, 6e-9, 5e-9), 4e-9), 1e-3)


def bench_in(folder, header_text, cells):
    """A model bench whose signoff environment points at a header and a netlist of empty cells in folder.
    The environment is restored before it returns."""
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(header_text)
    with open(netlist, "w") as handle:
        for cell in cells:
            handle.write(f".subckt {cell} a b\n.ends {cell}\n")
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)
    try:
        return run_model.Bench()
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def read(folder, name):
    with open(os.path.join(folder, name)) as handle:
        return handle.read()


class AssemblyTest(unittest.TestCase):
    def test_includes_of_netlist_cells_are_dropped(self):
        print("assembling a deck: the netlist's cells replace its includes, the top level is copied in")
        with tempfile.TemporaryDirectory() as folder:
            bench = bench_in(folder, "* header\n.param vdd=1.8\n",
                             ("core", "bias", "gm_input", "integrator1", "integrator2"))
            bench.assemble("bench/loop_dc.sp", "loop.sp")
            text = read(folder, "loop.sp")
        self.assertTrue(text.startswith("Gyrerail loop DC transfer"))
        self.assertNotIn(".include", text)
        self.assertEqual(text.count(".subckt core"), 1)
        self.assertEqual(text.count(".subckt gyrerail"), 1)
        self.assertLess(text.index("* header"), text.index(".subckt core"))
        self.assertLess(text.index(".subckt gyrerail"), text.index("xdut inp inn"))

    def test_parameter_lines_are_replaced(self):
        print("assembling the late-decision deck at the model's step, and refusing a parameter it lacks")
        with tempfile.TemporaryDirectory() as folder:
            bench = bench_in(folder, "* header\n", ("core", "bias"))
            bench.assemble("bench/late_decision.sp", "late.sp", {"tstep": run_model.LATE_STEP})
            with self.assertRaises(ValueError):
                bench.assemble("bench/late_decision.sp", "other.sp", {"no_such_param": "1"})
            text = read(folder, "late.sp")
        self.assertIn(f".param tstep={run_model.LATE_STEP}\n", text)
        self.assertNotIn(".param tstep=10p", text)
        self.assertIn("tran $&tstep $&tstop 0 $&tstep", text)


if __name__ == "__main__":
    unittest.main()
