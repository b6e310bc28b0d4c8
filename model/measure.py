#!/usr/bin/env python3
# Model bench readings
import math
import re

import numpy as np

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation interrupted|.*\baborted\b|.*doanalyses: )",
                     re.IGNORECASE)


def check_log(text, deck):
    """Raise ValueError when an ngspice log reports an error or has no analysis time at its end."""
    for line in text.splitlines():
        if FAILURE.match(line):
            raise ValueError(f"{deck}: ngspice reported '{line.strip()}'")
    if "Total analysis time" not in text:
        raise ValueError(f"{deck}: the log has no 'Total analysis time' line, so the deck did not finish")


def read_figures(text, names, source):
    """Return {name: value} for each name, from 'name = number' lines; raise ValueError if one is missing,
    repeated or not a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"{source}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{source}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: {name} = {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    return found


def read_points(text, name, width, source):
    """Return the rows of 'name = v1 v2 ...' lines, each of width numbers, in order."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != name or words[1] != "=":
            continue
        try:
            row = [float(word) for word in words[2:]]
        except ValueError:
            raise ValueError(f"{source}: unreadable line '{line.strip()}'") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{source}: line '{line.strip()}' does not hold {width} finite numbers")
        rows.append(row)
    if not rows:
        raise ValueError(f"{source}: no {name} lines")
    return np.array(rows)


def read_table(path, vectors, rows):
    """Return an ngspice wrdata file of vectors against one scale (scale and value pairs) as an array of
    shape (rows, 1 + vectors): the scale, then each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (rows, 2 * vectors):
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} numbers, "
                         f"not {rows} of {2 * vectors}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    for vector in range(1, vectors):
        if not np.allclose(data[:, 2 * vector], scale):
            raise ValueError(f"{path}: the vectors do not share one scale")
    return np.column_stack([scale] + [data[:, 2 * vector + 1] for vector in range(vectors)])


def check_uniform(scale, span, path):
    """Raise ValueError unless a table's scale runs evenly from -span to +span."""
    expected = np.linspace(-span, span, len(scale))
    if not np.allclose(scale, expected, atol=1e-9 * span):
        raise ValueError(f"{path}: the sweep does not run evenly from {-span} to {span}")


# ---- noise

def read_raw(path):
    """Return (names, data) from an ngspice ASCII raw file of one real plot, data[point, variable]."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = handle.read().splitlines()
    count = points = None
    names = []
    for number, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path} holds a complex plot")
        elif line.startswith("Variables:"):
            if count is None:
                raise ValueError(f"{path} gives no variable count before its variables")
            names = [entry.split()[1] for entry in lines[number + 1:number + 1 + count]]
        elif line.startswith("Values:"):
            if points is None or len(names) != count:
                raise ValueError(f"{path} has no complete header")
            words = " ".join(lines[number + 1:]).split()
            if len(words) != points * (count + 1):
                raise ValueError(f"{path} holds {len(words)} numbers, not {points * (count + 1)}")
            data = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
            if not np.all(np.isfinite(data)):
                raise ValueError(f"{path} holds a value that is not finite")
            return names, data
    raise ValueError(f"{path} is not an ngspice raw file")


def core_devices(netlist_text):
    """Return {instance: (model, channel nodes, gate nodes)} of the core subcircuit in a netlist.

    A MOS has its drain and source as its channel and its gate apart, a resistor its two ends as its
    channel; capacitors carry no noise and are left out.
    """
    devices = {}
    inside = False
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "core":
            inside = True
            continue
        if inside and words[0].startswith(".ends"):
            return devices
        if not inside or not words[0].startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            raise ValueError(f"core instance {words[0]} names no kit device")
        model = words[models[0]]
        nodes = words[1:models[0]]
        if "fet" in model and len(nodes) == 4:
            devices[words[0]] = (model, {nodes[0], nodes[2]}, {nodes[1]})
        elif "res_" in model and len(nodes) == 3:
            devices[words[0]] = (model, {nodes[0], nodes[1]}, set())
        elif "cap_" in model:
            continue
        else:
            raise ValueError(f"core instance {words[0]} is a {model} with {len(nodes)} nodes, not understood")
    raise ValueError("the netlist holds no complete subcircuit core")


RAILS = {"vss", "vdd", "0"}


def reference_chain(devices, start="ibias"):
    """Return the core instances of the DAC reference chain: every device whose channel reaches the
    reference node through other channels, short of the rails, and the MOS capacitors on those nodes."""
    nodes = {start}
    grown = True
    while grown:
        grown = False
        for model, channel, gate in devices.values():
            if channel & nodes:
                fresh = channel - nodes - RAILS
                if fresh:
                    nodes |= fresh
                    grown = True
    chain = set()
    for name, (model, channel, gate) in devices.items():
        if channel & nodes or (gate & nodes and channel <= RAILS):
            chain.add(name)
    if not chain:
        raise ValueError(f"no core device reaches {start}")
    return chain


def noise_device(name, prefix):
    """Map one noise entry to its device path, or None for a part of a device.

    MOS devices are listed whole as PREFIX.m.PATH.msky130_... and then part by part; a kit resistor lists
    its body and heads as PREFIX_r.BLOCK.INSTANCE.rbody and .rhead, one level deeper in the drawn core;
    a plain resistor of the deck is PREFIX_NAME.
    """
    if name.startswith(prefix + ".m."):
        parts = name[len(prefix) + 3:].split(".")
        if not parts[-1].startswith("msky130"):
            return None
        return ".".join(parts[:-1])
    if name.startswith(prefix + "_r."):
        path = name[len(prefix) + 3:]
        if path.endswith(".rbody") or path.endswith(".rhead"):
            # the block and the instance; the drawn core's resistors sit one level deeper
            return ".".join(path.split(".")[:2])
        return None
    if name.startswith(prefix + "_"):
        device = name[len(prefix) + 1:]
        if device.endswith("_1overf") or device.endswith("_thermal"):
            return None
        return device
    raise ValueError(f"unknown noise entry {name}")


def is_reference(device, chain):
    """True for a device of the DAC reference: the bias block, the reference's source resistor, and the
    core's reference chain."""
    if device.startswith("xbias.") or device == "rref_source":
        return True
    if device.startswith("xcore."):
        return device.split(".")[1] in chain
    return False


def reference_spectrum(names, data, chain):
    """Return (frequency, input total, input reference share) as densities in V/sqrt(Hz), from the
    per-device output spectra of a noise run."""
    index = {name: column for column, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise ValueError(f"the noise spectra have no {needed}")
    frequency = data[:, index["frequency"]]
    total_in = data[:, index["inoise_spectrum"]]
    total_out = data[:, index["onoise_spectrum"]]
    every = np.zeros(len(frequency))
    share = np.zeros(len(frequency))
    for name, column in index.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        device = noise_device(name, "onoise")
        if device is None:
            continue
        power = data[:, column] ** 2
        every += power
        if is_reference(device, chain):
            share += power
    if np.any(np.abs(np.sqrt(every) - total_out) > 0.01 * total_out):
        raise ValueError("the devices' output spectra do not add up to onoise_spectrum")
    gain = total_out / total_in
    return frequency, total_in, np.sqrt(share) / gain


def reference_band(text, chain):
    """Return (total, reference share) in V rms from the integrated plot of a noise run, 'print all'."""
    total = None
    every = 0.0
    share = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("inoise_total"):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"unreadable summary line '{line.strip()}'") from None
        if words[0] == "inoise_total":
            total = value
            continue
        device = noise_device(words[0], "inoise_total")
        if device is None:
            continue
        every += value ** 2
        if is_reference(device, chain):
            share += value ** 2
    if total is None:
        raise ValueError("the noise summary has no inoise_total")
    if abs(math.sqrt(every) - total) > 0.01 * total:
        raise ValueError(f"the devices add up to {math.sqrt(every):.4g} V, not to inoise_total {total:.4g} V")
    return total, math.sqrt(share)


def band_power(frequency, density, low, high):
    """Return the integral of density^2 from low to high, each interval between the given points taken as
    a power law, as ngspice integrates its noise; the band's edges are interpolated the same way."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(power <= 0):
        raise ValueError("the noise points are not at rising positive frequencies with positive densities")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise ValueError(f"the band from {low} to {high} Hz is not within the noise points")
    edges = np.log([low, high])
    log_f = np.log(frequency)
    inner = (log_f > edges[0]) & (log_f < edges[1])
    f = np.exp(np.concatenate([[edges[0]], log_f[inner], [edges[1]]]))
    p = np.exp(np.interp(np.log(f), log_f, np.log(power)))
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        ratio = math.log(f2 / f1)
        exponent = math.log(p2 / p1) / ratio + 1.0
        if abs(exponent) < 1e-9:
            total += p1 * f1 * ratio
        else:
            total += p1 * f1 / exponent * ((f2 / f1) ** exponent - 1.0)
    return total


def nonnegative_least_squares(matrix, target, rounds=200):
    """Return x >= 0 that minimises |matrix x - target|, by the active-set method of Lawson and Hanson."""
    rows, columns = matrix.shape
    tolerance = 10 * np.finfo(float).eps * np.abs(matrix).sum(axis=0).max() * max(rows, columns)
    x = np.zeros(columns)
    passive = np.zeros(columns, dtype=bool)
    for _ in range(rounds):
        gradient = matrix.T @ (target - matrix @ x)
        free = np.where(passive, -np.inf, gradient)
        if passive.all() or np.max(free) <= tolerance:
            return x
        passive[int(np.argmax(free))] = True
        while True:
            trial = np.zeros(columns)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if np.all(trial[passive] > tolerance):
                x = trial
                break
            blocked = passive & (trial <= tolerance)
            step = np.min(x[blocked] / (x[blocked] - trial[blocked]))
            x = x + step * (trial - x)
            passive &= x > tolerance
    raise ValueError("the noise fit did not settle")


def fit_sections(frequency, density, corners):
    """Return (white, sections) of one-sided densities, each section A/(1 + (f/corner)^2), whose sum with
    the white part fits density^2 with the least relative error."""
    power = density ** 2
    if np.any(power <= 0):
        raise ValueError("a noise density to fit is not positive")
    basis = np.column_stack([np.ones_like(frequency)] +
                            [1.0 / (1.0 + (frequency / corner) ** 2) for corner in corners])
    weighted = basis / power[:, None]
    scale = np.max(weighted, axis=0)
    solution = nonnegative_least_squares(weighted / scale, np.ones_like(frequency)) / scale
    return float(solution[0]), [float(value) for value in solution[1:]]


def section_density(frequency, white, sections, corners):
    """Return the density in V/sqrt(Hz) of a white part and first-order sections."""
    power = np.full_like(frequency, white, dtype=float)
    for value, corner in zip(sections, corners):
        power = power + value / (1.0 + (frequency / corner) ** 2)
    return np.sqrt(power)


# ---- quantizer chain

def read_trip(figures, kind, source):
    """Return the trip point in V of one kind ("one" or "zero") from its coarse part in whole microvolts
    and its fine part in nanovolts, as the late-decision deck prints them."""
    coarse = figures[f"trip_{kind}_coarse_uv"]
    fine = figures[f"trip_{kind}_fine_nv"]
    if coarse != round(coarse):
        raise ValueError(f"{source}: trip_{kind}_coarse_uv = {coarse} is not a whole number of microvolts")
    if not 0 <= fine <= 1000:
        raise ValueError(f"{source}: trip_{kind}_fine_nv = {fine} lies outside 0 to 1000 nV")
    return coarse * 1e-6 + fine * 1e-9


def read_settle_curve(text, overdrives, source):
    """Return (ones, zeros), the settling times of q in s at each of the given overdrives, from the
    'settle_point = <signed overdrive> <time>' lines of a log. A positive overdrive is a one after a zero
    over its trip point, a negative one a zero after a one under its own; each must appear exactly once."""
    rows = read_points(text, "settle_point", 2, source)
    found = {1: {}, -1: {}}
    for signed, time in rows:
        places = [k for k, value in enumerate(overdrives) if abs(abs(signed) - value) <= 1e-6 * value]
        if signed == 0 or len(places) != 1:
            raise ValueError(f"{source}: settle_point at {signed} V is not one of the expected overdrives")
        table = found[1 if signed > 0 else -1]
        if places[0] in table:
            raise ValueError(f"{source}: settle_point at {signed} V is printed twice")
        if time <= 0:
            raise ValueError(f"{source}: settle_point at {signed} V has a settling time of {time} s")
        table[places[0]] = time
    for sign, table in found.items():
        missing = [overdrives[k] * sign for k in range(len(overdrives)) if k not in table]
        if missing:
            raise ValueError(f"{source}: no settle_point at {', '.join(f'{value:g}' for value in missing)} V")
    return ([found[1][k] for k in range(len(overdrives))], [found[-1][k] for k in range(len(overdrives))])


def late_band(overdrives, times, opening):
    """Return the overdrive below which q settles after the window opens, on the model's curve: linear in
    ln(overdrive) between points and held beyond them. Zero when every point settles before the opening,
    and the last overdrive when none does."""
    if times[0] <= opening:
        return 0.0
    for k in range(1, len(overdrives)):
        if times[k] <= opening:
            x0, x1 = np.log(overdrives[k - 1]), np.log(overdrives[k])
            fraction = (times[k - 1] - opening) / (times[k - 1] - times[k])
            return float(np.exp(x0 + fraction * (x1 - x0)))
    return float(overdrives[-1])


# ---- bitstreams

def dc_mean(bits):
    """Return the mean of a bitstream of 0 and 1 counted as -1 and +1: (2 ones - count)/count."""
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("a bit is neither 0 nor 1")
    ones = sum(bits)
    return (2 * ones - len(bits)) / len(bits)


def printed_mean(value, count):
    """Return the exact bitstream mean (2 ones - count)/count that a printed mean, rounded to a few digits,
    stands for; raise ValueError when the value lies near no count of ones."""
    if not math.isfinite(value):
        raise ValueError(f"mean {value} is not finite")
    ones = round((value + 1.0) * count / 2.0)
    exact = (2 * ones - count) / count
    if not 0 <= ones <= count or abs(exact - value) > 1e-5:
        raise ValueError(f"mean {value} is not the mean of {count} bits")
    return exact


def read_bit_file(path, count):
    """Return the bits of a file of 0 and 1, one a line, which must hold count of them."""
    with open(path, encoding="utf-8") as handle:
        words = handle.read().split()
    if len(words) != count:
        raise ValueError(f"{path} holds {len(words)} bits, not {count}")
    if any(word not in ("0", "1") for word in words):
        raise ValueError(f"{path} holds a word that is not a bit")
    return [int(word) for word in words]


def agreement_pct_fs(model_means, transistor_means):
    """Return the largest |model mean - transistor mean| over the inputs, in percent of full scale."""
    if set(model_means) != set(transistor_means) or not model_means:
        raise ValueError("the model and the transistor loop were not run at the same inputs")
    worst = 0.0
    for level, mean in model_means.items():
        other = transistor_means[level]
        for value in (mean, other):
            if not math.isfinite(value) or not -1.0 <= value <= 1.0:
                raise ValueError(f"mean {value} at {level} V is not a bitstream mean")
        worst = max(worst, abs(mean - other) * 100.0)
    return worst
