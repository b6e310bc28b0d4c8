#!/usr/bin/env python3
# Model parameter file

# One parameter a line, NAME = value or NAME = v1 v2 ... for a table, named as in model/gyrerail.sv, with
# # starting a comment. Every parameter must appear once, with its count of values, each within its bounds.
import math
import re

# name: (count, kind); a kind says which values are allowed
SCHEMA = {
    "T_CLK": (1, "positive"),
    "GM_SPAN": (1, "positive"),
    "GM_TABLE": (121, "finite"),
    "C1": (1, "positive"),
    "G1": (1, "finite"),
    "GM2_SPAN": (1, "positive"),
    "GM2_TABLE": (61, "finite"),
    "G2": (1, "finite"),
    "CO2": (1, "non_negative"),
    "RZ": (1, "finite"),
    "C2": (1, "positive"),
    "Q_ONE": (1, "positive"),
    "Q_ZERO": (1, "positive"),
    "ONE_AFTER_ONE": (1, "finite"),
    "TD": (1, "non_negative"),
    "WINDOW": (1, "positive"),
    "DELTA": (1, "finite"),
    "TRIP_ONE": (1, "finite"),
    "TRIP_ZERO": (1, "finite"),
    "SETTLE_OVERDRIVE": (5, "positive"),
    "SETTLE_ONE": (5, "non_negative"),
    "SETTLE_ZERO": (5, "non_negative"),
    "RESET_SPAN": (1, "positive"),
    "RESET_V1": (13, "finite"),
    "RESET_V2": (13, "finite"),
    "RESET_VC": (13, "finite"),
    "NOISE_SEED": (1, "seed"),
    "NOISE_CORNERS": (8, "positive"),
    "NOISE_IN_WHITE": (1, "non_negative"),
    "NOISE_IN_SECTIONS": (8, "non_negative"),
    "NOISE_DAC_WHITE": (1, "non_negative"),
    "NOISE_DAC_SECTIONS": (8, "non_negative"),
}

LINE = re.compile(r"^([A-Z][A-Z0-9_]*)\s*=\s*(.+?)\s*$")


def check_values(name, values):
    """Raise ValueError unless a parameter's values have its count and kind."""
    count, kind = SCHEMA[name]
    if len(values) != count:
        raise ValueError(f"{name} has {len(values)} values, not {count}")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{name} holds {value}, which is not finite")
        if kind == "positive" and value <= 0:
            raise ValueError(f"{name} holds {value}, which is not positive")
        if kind == "non_negative" and value < 0:
            raise ValueError(f"{name} holds {value}, which is negative")
        if kind == "seed" and (value != int(value) or not 0 <= value < 2 ** 31):
            raise ValueError(f"{name} holds {value}, which is not a seed from 0 to 2^31 - 1")


def check_timing(params):
    """Raise ValueError unless the latch decides within the high half of the period, as the model needs,
    and the noise corners and the settling curve's overdrives rise."""
    half = params["T_CLK"][0] / 2
    if params["WINDOW"][0] > params["T_CLK"][0]:
        raise ValueError("the DAC window is longer than the clock period")
    decide = params["TD"][0] + params["WINDOW"][0] + params["DELTA"][0] - half
    if not 0 <= decide < half:
        raise ValueError(f"the latch clock falls {decide * 1e9:.3g} ns after the rising edge, outside the "
                         "high half of the period that the model steps")
    for name in ("NOISE_CORNERS", "SETTLE_OVERDRIVE"):
        values = params[name]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ValueError(f"{name} do not rise")


def parse_params(text):
    """Return {name: [values]} from the text of a parameter file, or raise ValueError."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number} is not NAME = values: {line}")
        name, words = match.groups()
        if name not in SCHEMA:
            raise ValueError(f"line {number} names an unknown parameter {name}")
        if name in params:
            raise ValueError(f"line {number} repeats {name}")
        try:
            values = [float(word) for word in words.split()]
        except ValueError:
            raise ValueError(f"line {number} holds a value that is not a number: {line}") from None
        check_values(name, values)
        params[name] = values
    missing = [name for name in SCHEMA if name not in params]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    check_timing(params)
    return params


def read_params(path):
    """Return {name: [values]} from a parameter file, or raise OSError or ValueError."""
    with open(path, encoding="utf-8") as handle:
        return parse_params(handle.read())


def format_params(params, notes=()):
    """Return the text of a parameter file, after checking every parameter as the reader does."""
    lines = [f"# {note}" for note in notes]
    for name in SCHEMA:
        if name not in params:
            raise ValueError(f"no value for {name}")
        values = [float(value) for value in params[name]]
        check_values(name, values)
        lines.append(f"{name} = " + " ".join(f"{value:.10g}" for value in values))
    unknown = set(params) - set(SCHEMA)
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(sorted(unknown))}")
    text = "\n".join(lines) + "\n"
    parse_params(text)
    return text


def write_params(params, path, notes=()):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(format_params(params, notes))


def sv_value(name, values):
    """Return a parameter's SystemVerilog literal."""
    if SCHEMA[name][1] == "seed":
        return str(int(values[0]))
    literals = [repr(float(value)) for value in values]
    if SCHEMA[name][0] == 1:
        return literals[0]
    return "'{" + ", ".join(literals) + "}"


def corner_module(params=None):
    """Return the SystemVerilog of gyrerail_corner, the model with a corner's parameters.

    With no parameters it is the model with its defaults, the ideal loop. Its NOISE parameter turns the
    noise sources on or off.
    """
    lines = [
        "// The model with one corner's parameters, written by model/params.py",
        "module gyrerail_corner #(parameter bit NOISE = 1'b1) (",
        "  input logic clk,",
        "  input logic rst,",
        "  input real vin,",
        "  output logic q",
        ");",
    ]
    overrides = ["    .NOISE(NOISE)"]
    if params is not None:
        for name in SCHEMA:
            overrides.append(f"    .{name}({sv_value(name, params[name])})")
    lines.append("  gyrerail_model #(")
    lines.append(",\n".join(overrides))
    lines.append("  ) model (.clk(clk), .rst(rst), .vin(vin), .q(q));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
