#!/usr/bin/env python3
# Model bench at one corner
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402

CLOCK_HZ = 64e6
PERIOD = 1 / CLOCK_HZ
BAND_HZ = 500e3
RECORD = 65536
TONE_BIN = 105
TONE_AMPLITUDE = 0.15
RESET_CLOCKS = 64
SKIP = 256
DC_CLOCKS = 256
DC_LEVELS = (("minus_half", -0.15), ("zero", 0.0), ("plus_half", 0.15))
NOISE_CORNERS = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7]
SETTLE_OVERDRIVES = (10e-9, 1e-6, 10e-6, 100e-6, 1e-3)
# maximum step of the late-decision deck in the model benches
LATE_STEP = "20p"
FIXED_SEED = 1
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(netlist/\S+\.spice)\s*$", re.IGNORECASE)


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


class Bench:
    def __init__(self):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                raise ValueError(f"{key} is not set")
        self.folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"], encoding="utf-8") as handle:
            self.header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"], encoding="utf-8") as handle:
            self.netlist = handle.read()
        self.cells = {name.lower() for name in SUBCKT.findall(self.netlist)}
        seed = os.environ.get("SIGNOFF_SEED", "").strip()
        self.seed = int(seed) % (2 ** 31) if seed else FIXED_SEED

    def path(self, name):
        return os.path.join(self.folder, name)

    def assemble(self, deck, name, params=None):
        """Write a deck as signoff runs it: its title, the corner's header, the netlist, then its body. Its
        own includes of netlist/ are dropped where the netlist holds those cells, the drawn core's
        extraction among them, and copied in where it does not, as for the top level. params gives new
        values for lines '.param NAME=VALUE' of the deck, each of which must be there once."""
        with open(os.path.join(ROOT, deck), encoding="utf-8") as handle:
            lines = handle.read().splitlines()
        for param, value in (params or {}).items():
            pattern = re.compile(r"^\.param " + re.escape(param) + r"=\S+$")
            found = [index for index, line in enumerate(lines) if pattern.match(line)]
            if len(found) != 1:
                raise ValueError(f"{deck} has {len(found)} lines '.param {param}=...', not one")
            lines[found[0]] = f".param {param}={value}"
        body = []
        for line in lines[1:]:
            match = INCLUDE.match(line)
            if match:
                with open(os.path.join(ROOT, match.group(1)), encoding="utf-8") as handle:
                    included = handle.read()
                defined = {cell.lower() for cell in SUBCKT.findall(included)}
                if not defined:
                    raise ValueError(f"{deck} includes {match.group(1)}, which defines no subcircuit")
                if defined <= self.cells:
                    continue
                if defined & self.cells:
                    raise ValueError(f"{match.group(1)} defines some of its cells twice with the netlist")
                body.append(included)
                continue
            body.append(line.replace("$ROOT", ROOT))
        with open(self.path(name), "w", encoding="utf-8") as handle:
            handle.write("\n".join([lines[0], self.header, self.netlist] + body) + "\n")

    def ngspice(self, deck, params=None):
        """Run one deck from bench/ with ngspice in the run folder, and return its log."""
        name = os.path.basename(deck)
        stem = os.path.splitext(name)[0]
        self.assemble(deck, name, params)
        say(f"running ngspice on {name}")
        start = cpu_seconds()
        with open(self.path(stem + ".log"), "w", encoding="utf-8") as log:
            result = subprocess.run(["ngspice", "-b", name], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        say(f"{name} took {cpu_seconds() - start:.1f} s of CPU")
        with open(self.path(stem + ".log"), encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        if result.returncode != 0:
            raise ValueError(f"{name}: ngspice exited with {result.returncode}")
        measure.check_log(text, name)
        return text

    # ---- block runs

    def transconductors(self, model):
        text = self.ngspice("bench/model/gm_transfer.sp")
        table = measure.read_table(self.path("gm_transfer.txt"), 1, 121)
        measure.check_uniform(table[:, 0], 0.3, "gm_transfer.txt")
        gm_us = measure.read_figures(text, ["gm_us"], "gm_transfer.sp")["gm_us"]
        model["GM_SPAN"] = [0.3]
        model["GM_TABLE"] = list(table[:, 1])
        # third harmonic along a -6 dBFS sine, from the table as the model reads it
        phase = 2 * np.pi * np.arange(64) / 64
        current = np.interp(TONE_AMPLITUDE * np.sin(phase), table[:, 0], table[:, 1])
        first = abs(np.mean(current * np.exp(-1j * phase)))
        third = abs(np.mean(current * np.exp(-3j * phase)))
        figure("gm_us", -gm_us)
        figure("gm_hd3_dbc", 20 * np.log10(third / first), 4)

        text = self.ngspice("bench/model/integrator2_transfer.sp")
        table = measure.read_table(self.path("integrator2_transfer.txt"), 1, 61)
        measure.check_uniform(table[:, 0], 0.3, "integrator2_transfer.txt")
        gm2_us = measure.read_figures(text, ["gm2_us"], "integrator2_transfer.sp")["gm2_us"]
        model["GM2_SPAN"] = [0.3]
        model["GM2_TABLE"] = list(table[:, 1])
        figure("gm2_us", -gm2_us)
        return -gm_us * 1e-6

    def integrators(self, model):
        text = self.ngspice("bench/model/integrator1_ac.sp")
        got = measure.read_figures(text, ["g1_us", "c1_pf", "rout_c1_over_t"], "integrator1_ac.sp")
        model["C1"] = [got["c1_pf"] * 1e-12]
        model["G1"] = [got["g1_us"] * 1e-6]
        figure("c1_pf", got["c1_pf"])
        figure("g1_us", got["g1_us"])
        figure("rout_c1_over_t", got["rout_c1_over_t"])

        names = ["g2_us", "co2_ff", "rz_kohm", "c2_pf", "rz_c2_over_t", "rz_co2_over_t"]
        got = measure.read_figures(self.ngspice("bench/model/integrator2_ac.sp"), names, "integrator2_ac.sp")
        model["G2"] = [got["g2_us"] * 1e-6]
        model["CO2"] = [got["co2_ff"] * 1e-15]
        model["RZ"] = [got["rz_kohm"] * 1e3]
        model["C2"] = [got["c2_pf"] * 1e-12]
        for name in names:
            figure(name, got[name])
        figure("rout_c2_over_t", model["C2"][0] / (model["G2"][0] * PERIOD))

    def core(self, model):
        text = self.ngspice("bench/model/core_timing.sp")
        names = ["charge_one_c", "charge_zero_c", "one_after_one", "td_s", "window_s", "delta_s", "tcq_s", "idac_a"]
        got = measure.read_figures(text, names, "core_timing.sp")
        model["Q_ONE"] = [got["charge_one_c"]]
        model["Q_ZERO"] = [-got["charge_zero_c"]]
        model["ONE_AFTER_ONE"] = [got["one_after_one"]]
        model["TD"] = [got["td_s"]]
        model["WINDOW"] = [got["window_s"]]
        model["DELTA"] = [got["delta_s"]]
        figure("charge_one_pc", model["Q_ONE"][0] * 1e12)
        figure("charge_zero_pc", model["Q_ZERO"][0] * 1e12)
        figure("one_after_one_pct", got["one_after_one"] * 100)
        figure("idac_ua", got["idac_a"] * 1e6)
        figure("td_ns", got["td_s"] * 1e9)
        figure("window_ns", got["window_s"] * 1e9)
        figure("delta_ns", got["delta_s"] * 1e9)
        figure("tcq_ns", got["tcq_s"] * 1e9)
        # from the decision to the opening of the window that carries it
        figure("loop_delay_ns", (PERIOD - got["window_s"] - got["delta_s"]) * 1e9)
        self.chain(model)
        return got["idac_a"]

    def chain(self, model):
        """The quantizer chain's trip points and the settling of q, read at q as the late-decision deck
        reads them."""
        # A 20 ps step, against the core row's 10 ps, moves the trip points by a few microvolts and the
        # settling by under 10 ps, and takes about 40% less CPU in each of the model's benches.
        text = self.ngspice("bench/late_decision.sp", {"tstep": LATE_STEP})
        names = ["trip_one_coarse_uv", "trip_one_fine_nv", "trip_zero_coarse_uv", "trip_zero_fine_nv",
                 "window_open_ns"]
        got = measure.read_figures(text, names, "late_decision.sp")
        ones, zeros = measure.read_settle_curve(text, SETTLE_OVERDRIVES, "late_decision.sp")
        model["TRIP_ONE"] = [measure.read_trip(got, "one", "late_decision.sp")]
        model["TRIP_ZERO"] = [measure.read_trip(got, "zero", "late_decision.sp")]
        model["SETTLE_OVERDRIVE"] = list(SETTLE_OVERDRIVES)
        model["SETTLE_ONE"] = ones
        model["SETTLE_ZERO"] = zeros
        figure("trip_one_mv", model["TRIP_ONE"][0] * 1e3, 8)
        figure("trip_zero_mv", model["TRIP_ZERO"][0] * 1e3, 8)
        figure("window_open_ns", got["window_open_ns"])
        for overdrive, one, zero in zip(SETTLE_OVERDRIVES, ones, zeros):
            name = f"{overdrive * 1e9:.0f}nv" if overdrive < 1e-6 else f"{overdrive * 1e6:.0f}uv"
            figure(f"settle_one_{name}_ns", one * 1e9)
            figure(f"settle_zero_{name}_ns", zero * 1e9)
        # overdrive at which q settles as the window opens, along the model's curve
        for kind, times in (("one", ones), ("zero", zeros)):
            figure(f"late_band_{kind}_uv", measure.late_band(SETTLE_OVERDRIVES, times, model["TD"][0]) * 1e6)

    def reset_state(self, model):
        text = self.ngspice("bench/model/reset_state.sp")
        measure.read_figures(text, ["table_points"], "reset_state.sp")
        table = measure.read_table(self.path("reset_state.txt"), 3, 13)
        measure.check_uniform(table[:, 0], 0.3, "reset_state.txt")
        model["RESET_SPAN"] = [0.3]
        model["RESET_V1"] = list(table[:, 1])
        model["RESET_V2"] = list(table[:, 2])
        model["RESET_VC"] = list(table[:, 3])
        figure("reset_v1_mv_at_plus_half", np.interp(0.15, table[:, 0], table[:, 1]) * 1e3)
        figure("reset_v2_mv_at_plus_half", np.interp(0.15, table[:, 0], table[:, 2]) * 1e3)

    def noise(self, model, gm, idac):
        """The input noise is the mean of the split and steered spectra less the DAC reference's share,
        which reaches o1 only while the DAC steers; that share becomes relative noise on the DAC charge."""
        text = self.ngspice("bench/model/noise.sp")
        measure.read_figures(text, ["steered_band_uv_rms"], "noise.sp")
        chain = measure.reference_chain(measure.core_devices(self.netlist))
        names, data = measure.read_raw(self.path("noise_steered.raw"))
        frequency, steered, reference = measure.reference_spectrum(names, data, chain)
        split = measure.read_table(self.path("noise_split.txt"), 1, len(frequency))
        if not np.allclose(split[:, 0], frequency):
            raise ValueError("the split and steered noise runs are not at the same frequencies")
        with open(self.path("noise_steered_band.txt"), encoding="utf-8", errors="replace") as handle:
            band_total, band_reference = measure.reference_band(handle.read(), chain)
        spectrum_reference = np.sqrt(measure.band_power(frequency, reference, 1, BAND_HZ))
        if abs(spectrum_reference - band_reference) > 0.05 * band_reference:
            raise ValueError(f"the reference share reads {band_reference * 1e6:.4g} uV in the summary but "
                             f"{spectrum_reference * 1e6:.4g} uV from the spectra")
        density = np.sqrt((split[:, 1] ** 2 + steered ** 2 - reference ** 2) / 2)
        white, sections = measure.fit_sections(frequency, density, NOISE_CORNERS)
        fitted = measure.section_density(frequency, white, sections, NOISE_CORNERS)
        relative = reference * gm / idac
        dac_white, dac_sections = measure.fit_sections(frequency, relative, NOISE_CORNERS)
        dac_fitted = measure.section_density(frequency, dac_white, dac_sections, NOISE_CORNERS)
        model["NOISE_SEED"] = [self.seed]
        model["NOISE_CORNERS"] = NOISE_CORNERS
        model["NOISE_IN_WHITE"] = [white]
        model["NOISE_IN_SECTIONS"] = sections
        model["NOISE_DAC_WHITE"] = [dac_white]
        model["NOISE_DAC_SECTIONS"] = dac_sections
        figure("steered_noise_uv_rms", band_total * 1e6)
        figure("reference_noise_uv_rms", band_reference * 1e6)
        figure("input_noise_uv_rms", np.sqrt(measure.band_power(frequency, density, 1, BAND_HZ)) * 1e6)
        figure("input_noise_fit_uv_rms", np.sqrt(measure.band_power(frequency, fitted, 1, BAND_HZ)) * 1e6)
        figure("dac_noise_ppm_rms", np.sqrt(measure.band_power(frequency, relative, 1, BAND_HZ)) * 1e6)
        figure("dac_noise_fit_ppm_rms", np.sqrt(measure.band_power(frequency, dac_fitted, 1, BAND_HZ)) * 1e6)
        say(f"noise seed {self.seed}")

    # ---- the model

    def build(self, model):
        notes = [f"Gyrerail model parameters at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, "
                 f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C",
                 "written by model/run_model.py from the block runs in this folder"]
        params.write_params(model, self.path("model_params.txt"), notes)
        corner = params.read_params(self.path("model_params.txt"))
        with open(self.path("gyrerail_corner.sv"), "w", encoding="utf-8") as handle:
            handle.write(params.corner_module(corner))
        say("building the model with Verilator")
        command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-O2", "-CFLAGS", "-O2",
                   "--top-module", "model_bench", "-Mdir", "obj_dir", "-o", "model_run",
                   os.path.join(HERE, "gyrerail.sv"), "gyrerail_corner.sv", os.path.join(HERE, "model_bench.sv"),
                   os.path.join(HERE, "harness.cpp")]
        with open(self.path("verilator.log"), "w", encoding="utf-8") as log:
            result = subprocess.run(command, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise ValueError(f"Verilator failed with {result.returncode}; see verilator.log")

    def run_model(self, name, **settings):
        """Run the built model once; return (noisy bits, quiet bits, harness figures)."""
        noisy = self.path(f"{name}_noisy.txt")
        quiet = self.path(f"{name}_quiet.txt")
        arguments = [os.path.join(self.folder, "obj_dir", "model_run")]
        arguments += [f"{key}={value}" for key, value in settings.items()]
        arguments += [f"noisy={noisy}", f"quiet={quiet}"]
        result = subprocess.run(arguments, cwd=self.folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise ValueError(f"the model run {name} failed: {result.stderr.strip()}")
        got = measure.read_figures(result.stdout, ["clocks", "o1_peak_v"], f"model run {name}")
        count = settings["record"]
        return measure.read_bit_file(noisy, count), measure.read_bit_file(quiet, count), got

    def tone(self):
        say(f"running the model for {RECORD} clocks of a -6 dBFS tone at bin {TONE_BIN}, "
            f"{TONE_BIN * CLOCK_HZ / RECORD / 1e3:.4g} kHz")
        noisy, quiet, got = self.run_model("tone", amplitude=TONE_AMPLITUDE, tone_bin=TONE_BIN, record=RECORD,
                                           reset_clocks=RESET_CLOCKS, skip=SKIP)
        sndr, _ = spectrum.sndr_db(2.0 * np.array(noisy) - 1.0, CLOCK_HZ, BAND_HZ, tone_bin=TONE_BIN)
        sqnr, _ = spectrum.sndr_db(2.0 * np.array(quiet) - 1.0, CLOCK_HZ, BAND_HZ, tone_bin=TONE_BIN)
        figure("sndr_db", sndr, 4)
        figure("sqnr_db", sqnr, 4)
        figure("model_o1_peak_swing_mv", got["o1_peak_v"] / 2 * 1e3)

    def model_dc(self):
        means = {}
        for name, level in DC_LEVELS:
            say(f"running the model's DC test at {level} V")
            _, quiet, _ = self.run_model(f"dc_{name}", dc=level, record=DC_CLOCKS, reset_clocks=RESET_CLOCKS,
                                         skip=0)
            means[level] = measure.dc_mean(quiet)
            figure(f"model_mean_{name}", means[level], 8)
        return means

    def transistor_dc(self):
        text = self.ngspice("bench/loop_dc.sp")
        names = [f"mean_{name}" for name, _ in DC_LEVELS] + ["error_pct_fs", "o1_peak_swing_mv"]
        got = measure.read_figures(text, names, "loop_dc.sp")
        means = {}
        for name, level in DC_LEVELS:
            means[level] = measure.printed_mean(got[f"mean_{name}"], DC_CLOCKS)
            figure(f"loop_mean_{name}", means[level], 8)
        figure("loop_error_pct_fs", got["error_pct_fs"])
        figure("loop_o1_peak_swing_mv", got["o1_peak_swing_mv"])
        return means


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


MODES = ("tone", "agreement")


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise ValueError(f"usage: run_model.py {'|'.join(MODES)}")
    mode = argv[1]
    bench = Bench()
    say(f"{mode} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, working in {bench.folder}")
    start = cpu_seconds()
    model = {"T_CLK": [PERIOD]}
    gm = bench.transconductors(model)
    bench.integrators(model)
    idac = bench.core(model)
    figure("full_scale_v", (model["Q_ONE"][0] + model["Q_ZERO"][0]) / 2 / (PERIOD * gm), 5)
    bench.reset_state(model)
    bench.noise(model, gm, idac)
    blocks = cpu_seconds()
    figure("blocks_cpu_s", blocks - start, 4)

    bench.build(model)
    if mode == "tone":
        bench.tone()
        figure("model_cpu_s", cpu_seconds() - blocks, 4)
    else:
        model_means = bench.model_dc()
        modelled = cpu_seconds()
        figure("model_cpu_s", modelled - blocks, 4)
        transistor_means = bench.transistor_dc()
        figure("loop_cpu_s", cpu_seconds() - modelled, 4)
        figure("dc_agreement_pct_fs", measure.agreement_pct_fs(model_means, transistor_means), 6)
    figure("cpu_s", cpu_seconds() - start, 4)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
