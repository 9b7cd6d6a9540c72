#!/usr/bin/env python3
"""Block simulations that give the envelope model its parameters at one corner, and the transistor kick run."""

import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure  # noqa: E402
import osc_seed  # noqa: E402
import osc_state  # noqa: E402
import model_loop  # noqa: E402
import model_step  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent

# BENCH CRYSTAL AND REFERENCE
LM = 14.1e-3
CM = 7e-15
C0 = 3e-12
RM = 80.0
F_RATED = 16.024278e6
VREF = 1.20
PERIOD = 1 / F_RATED

KICK_CURRENT = 34e-6           # A, motional current after the kick
KICK_STEP = PERIOD / 40        # s, coarse step of the growth run
KICK_SKIP = 2                  # cycles of the kick itself, left out of the fit
MIRROR_SHARE = 30 / 31         # core share of the supply current change, gm pfet mirror 60:2
SMALL_STEP = (1.02, 1.10)      # amplitude ratio of the detector's step
CLK_WINDOW = 0.4e-6            # s, end of each squarer level that is judged
PLATEAU_CYCLES = 5             # cycles at the end of a detector level
SWEEP_CODES = (0, 128, 255)    # load codes of the Rn sweep
MATRIX_OHM = 0.02              # ohm, largest gap between a simulated Zc and the one built from the matrices

NAMES = (
    "vdd", "temp", "lm", "cm", "c0", "rm", "f_rated", "vref",
    "ctot", "rn_code", "xin_gain", "vg_code", "icore_code",
    "sweep_code", "sweep_vg", "sweep_icore", "sweep_rn", "sweep_gm",
    "det_amp", "det_dv", "det_tau",
    "ota_gm", "ota_gout", "ota_isource", "ota_isink", "vota_low", "vota_high",
    "filter_r", "filter_c", "clk_min_amp", "clk_gap", "core_eta",
)

NUMBER = r"([-+0-9.eE]+)"
MATRIX = " ".join([NUMBER] * 8)
BANK_LINE = re.compile(rf"^bank (\d+) {NUMBER} {NUMBER}\s*$", re.M)
ANCHOR_LINE = re.compile(rf"^anchor (\d+) gate {NUMBER} rn {NUMBER} isupply {NUMBER} searches \d+\s*$", re.M)
ADMITTANCE_LINE = re.compile(rf"^admittance (\d+) {MATRIX}\s*$", re.M)
CHECK_LINE = re.compile(rf"^check (\d+) anchor (\d+) rn {NUMBER} reactance {NUMBER} xin {NUMBER}\s*$", re.M)
STEAL_LINE = re.compile(rf"^full_steal isupply {NUMBER}\s*$", re.M)
SWEEP_LINE = re.compile(rf"^sweep (\d+) code (\d+) gate {NUMBER} icore {NUMBER} admittance {MATRIX}\s*$", re.M)
OTA_FIELDS = ("peak_zero", "gm", "gout", "isource", "isink", "vota_low", "vota_high", "filter_r", "filter_c")


class ParamsError(Exception):
    pass


def number(text):
    """A printed value as a finite float; anything else fails."""
    try:
        value = float(text)
    except ValueError as error:
        raise ParamsError(f"'{text}' is not a number") from error
    if not math.isfinite(value):
        raise ParamsError(f"'{text}' is not a finite number")
    return value


def pulling_ppm(ctot):
    """Frequency against f_rated of the bench crystal with total capacitance ctot across its motional arm."""
    f_series = 1 / (2 * math.pi * math.sqrt(LM * CM))
    return (f_series * (1 + CM / (2 * ctot)) / F_RATED - 1) * 1e6


# DECKS

def build_deck(name, header, netlist, prefix=""):
    """A model deck with the corner's models and cells after its title, and its project includes in place."""
    text = osc_seed.expand(BENCHES / f"{name}.sp")
    title, body = text.split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", prefix, body, ""])


CPU_SECONDS = {}


def run(folder, name, header, netlist, prefix=""):
    """Runs one model deck; its log must end the control block. Its CPU time is kept in CPU_SECONDS."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = osc_seed.ngspice(folder, name, build_deck(name, header, netlist, prefix))
    except (osc_seed.SeedError, OSError) as error:
        raise ParamsError(str(error)) from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if f"{name} done" not in log:
        first = next((line for line in log.splitlines() if line.startswith(f"{name}:")), "no reason printed")
        raise ParamsError(f"{name} did not finish: {first}")
    return log


# CODE TABLE

def check_lines(log, words, patterns):
    """Fails on a line that starts with one of words and matches none of the patterns."""
    for line in log.splitlines():
        if line.split(" ", 1)[0] in words and not any(pattern.match(line) for pattern in patterns):
            raise ParamsError(f"unparsed line: {line}")


def matrix(values):
    """The 2x2 complex matrix whose entries 11, 12, 21 and 22 have the real and imaginary parts in values."""
    return np.array([complex(values[index], values[index + 1]) for index in range(0, 8, 2)]).reshape(2, 2)


def between_pins(admittance):
    """Zc and V(XIN) for a unit current from XOUT into XIN, from the admittance matrix of XIN and XOUT to ground."""
    try:
        voltages = np.linalg.solve(admittance, np.array([1.0, -1.0]))
    except np.linalg.LinAlgError as error:
        raise ParamsError("an admittance matrix is singular") from error
    return complex(voltages[0] - voltages[1]), complex(voltages[0])


def with_arrays(core, bank, code):
    """The macro's admittance matrix at code: the core's with one load array on each pin."""
    return core + np.diag([bank[code], bank[code]])


def parse_bank(log):
    """The admittance of one load array at each of the 256 codes, as model_bank prints it."""
    check_lines(log, ("bank",), (BANK_LINE,))
    bank = {}
    for match in BANK_LINE.finditer(log):
        code = int(match.group(1))
        if code in bank:
            raise ParamsError(f"array code {code} printed twice")
        bank[code] = complex(number(match.group(2)), number(match.group(3)))
    missing = [code for code in range(256) if code not in bank]
    if missing:
        raise ParamsError(f"{len(missing)} codes missing from the array table, first {missing[0]}")
    if any(bank[code].imag <= 0 for code in range(256)):
        raise ParamsError("the array is not capacitive at every code")
    return [bank[code] for code in range(256)]


def parse_codes(log):
    """The anchors (code, gate, Rn, supply current, admittance matrix), the check line and the
    full-steal supply current that model_codes prints."""
    check_lines(log, ("anchor", "admittance", "check", "full_steal"), (ANCHOR_LINE, ADMITTANCE_LINE, CHECK_LINE, STEAL_LINE))
    matrices = {}
    for match in ADMITTANCE_LINE.finditer(log):
        code = int(match.group(1))
        if code in matrices:
            raise ParamsError(f"anchor {code} has two admittance matrices")
        matrices[code] = matrix([number(value) for value in match.groups()[1:]])
    anchors = []
    for match in ANCHOR_LINE.finditer(log):
        code = int(match.group(1))
        if code not in matrices:
            raise ParamsError(f"anchor {code} has no admittance matrix")
        anchors.append((code,) + tuple(number(value) for value in match.groups()[1:]) + (matrices.pop(code),))
    if matrices:
        raise ParamsError(f"admittance matrix of code {min(matrices)} belongs to no anchor")
    codes = [anchor[0] for anchor in anchors]
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != 255 or codes != sorted(set(codes)):
        raise ParamsError("the anchors do not rise from code 0 to code 255")
    checks = CHECK_LINE.findall(log)
    if len(checks) != 1 or int(checks[0][1]) not in codes:
        raise ParamsError("the code table printed no single check line at an anchor")
    check = (int(checks[0][0]), int(checks[0][1])) + tuple(number(value) for value in checks[0][2:])
    steal = STEAL_LINE.findall(log)
    if len(steal) != 1:
        raise ParamsError("the code table printed no single full-steal supply current")
    return anchors, check, number(steal[0])


def code_rows(anchors, check, bank):
    """(gate, Rn, reactance, XIN gain, supply current) at every code. The core's admittance matrix is the
    macro's at each anchor less its two arrays; between anchors it is interpolated in code, as the gate and
    the supply current are, and the code's own arrays are added back."""
    cores = {}
    for code, gate, rn, isupply, admittance in anchors:
        cores[code] = admittance - np.diag([bank[code], bank[code]])
        impedance, _ = between_pins(admittance)
        if abs(-impedance.real - rn) > MATRIX_OHM:
            raise ParamsError(f"anchor {code}: the matrix gives Rn {-impedance.real:.4f} ohm, the search {rn:.4f} ohm")

    # The check code is simulated at its anchor's gate, so its Zc tests that the arrays add to the core unchanged.
    check_code, check_anchor, check_rn, check_reactance, check_xin = check
    impedance, xin = between_pins(with_arrays(cores[check_anchor], bank, check_code))
    for name, built, simulated in (("Rn", -impedance.real, check_rn), ("reactance", impedance.imag, check_reactance), ("XIN gain", abs(xin), check_xin)):
        if abs(built - simulated) > MATRIX_OHM:
            raise ParamsError(f"check code {check_code}: {name} {built:.4f} ohm from the matrices, {simulated:.4f} ohm simulated")

    rows = {}
    for (low, low_gate, _, low_isupply, _), (high, high_gate, _, high_isupply, _) in zip(anchors, anchors[1:]):
        for code in range(low, high + 1):
            fraction = (code - low) / (high - low)
            core = cores[low] + fraction * (cores[high] - cores[low])
            impedance, xin = between_pins(with_arrays(core, bank, code))
            rows[code] = (low_gate + fraction * (high_gate - low_gate), -impedance.real, impedance.imag, abs(xin),
                          low_isupply + fraction * (high_isupply - low_isupply))
    return rows


def code_table(rows, isupply_steal):
    """ctot, rn_code, xin_gain, vg_code and icore_code for every code."""
    omega = 2 * math.pi * F_RATED
    table = {name: [] for name in ("ctot", "rn_code", "xin_gain", "vg_code", "icore_code")}
    for code in range(256):
        gate, rn, reactance, xin, isupply = rows[code]
        if reactance >= 0:
            raise ParamsError(f"code {code}: reactance {reactance} ohm is not capacitive")
        # the steal current returns to ground inside the macro; the gm block's own diode takes 1/31 of the rest
        icore = (isupply - isupply_steal) * MIRROR_SHARE
        if icore <= 0 or xin <= 0:
            raise ParamsError(f"code {code}: core current {icore} A or XIN gain {xin} ohm is not positive")
        table["ctot"].append(-1 / (omega * reactance))
        table["rn_code"].append(rn)
        table["xin_gain"].append(xin)
        table["vg_code"].append(gate)
        table["icore_code"].append(icore)
    return table


# SWEEPS

def parse_sweep(log):
    """The sweep's code and its points (gate, core current, admittance matrix) by increasing current."""
    check_lines(log, ("sweep",), (SWEEP_LINE,))
    points, codes = {}, set()
    for match in SWEEP_LINE.finditer(log):
        point, code = int(match.group(1)), int(match.group(2))
        if point in points:
            raise ParamsError(f"sweep point {point} printed twice")
        values = [number(value) for value in match.groups()[2:]]
        points[point] = (values[0], values[1], matrix(values[2:]))
        codes.add(code)
    if len(points) < 5:
        raise ParamsError(f"the sweep printed {len(points)} points, need 5")
    if sorted(points) != list(range(len(points))):
        raise ParamsError("the sweep misses a point")
    if len(codes) != 1 or not 0 <= min(codes) <= 255:
        raise ParamsError(f"the sweep points are at codes {sorted(codes)}, not at one code")
    ordered = [points[index] for index in range(len(points))]
    if any(later[1] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
        raise ParamsError("sweep: core current does not increase")
    if any(later[0] >= earlier[0] for earlier, later in zip(ordered, ordered[1:])):
        raise ParamsError("sweep: the gate does not fall as the core current rises")
    return codes.pop(), ordered


def sweep_slots(code, points, bank, codes=SWEEP_CODES):
    """For each code of codes, the points (gate, core current, Rn, gm); gm is Re Y21, which the arrays
    do not reach, and Rn comes from the core's matrix with that code's arrays."""
    cores = [admittance - np.diag([bank[code], bank[code]]) for _, _, admittance in points]
    slots = []
    for slot_code in codes:
        rows = []
        for (gate, current, admittance), core in zip(points, cores):
            impedance, _ = between_pins(with_arrays(core, bank, slot_code))
            rows.append((gate, current, -impedance.real, admittance[1, 0].real))
        slots.append((slot_code, rows))
    return slots


# OTA

def parse_ota(log):
    """The figures that model_ota prints on its two 'ota' lines."""
    figures = {}
    for line in re.findall(r"^ota (peak_zero .*|vota_low .*)$", log, re.M):
        words = line.split()
        if len(words) % 2:
            raise ParamsError(f"unparsed ota line: {line}")
        for name, value in zip(words[::2], words[1::2]):
            if name in figures:
                raise ParamsError(f"ota figure {name} printed twice")
            figures[name] = number(value)
    missing = [name for name in OTA_FIELDS if name not in figures]
    if missing:
        raise ParamsError(f"ota figures missing: {', '.join(missing)}")
    for name in ("gm", "gout", "isource", "isink", "filter_r", "filter_c"):
        if figures[name] <= 0:
            raise ParamsError(f"ota figure {name} = {figures[name]} is not positive")
    if not figures["vota_low"] < figures["vota_high"]:
        raise ParamsError("the lower clamp of VOTA is not below the upper one")
    return figures


# TABLES OF THE TRANSIENT DECKS

def plateaus(time, level, cycles):
    """(start, stop, value) of each stretch where level holds still for at least cycles periods."""
    edges = np.nonzero(np.abs(np.diff(level)) > 1e-9)[0]
    starts = np.concatenate(([0], edges + 1))
    stops = np.concatenate((edges, [len(level) - 1]))
    result = []
    for start, stop in zip(starts, stops):
        if time[stop] - time[start] >= cycles * PERIOD:
            result.append((time[start], time[stop], float(level[start])))
    return result


def detector(table):
    """det_amp, det_dv and det_tau from the staircase of model_detector."""
    time, xin, dv = table["time"], table["xin"], table["vpk"] - table["vrf"]
    levels = plateaus(time, table["amplitude"], 2 * PLATEAU_CYCLES)
    if len(levels) < 4:
        raise ParamsError(f"the detector table has {len(levels)} amplitude levels, need 4")
    amplitudes, outputs, step = [], [], None
    for index, (start, stop, value) in enumerate(levels):
        window = (time >= stop - PLATEAU_CYCLES * PERIOD) & (time <= stop)
        amplitudes.append(float(np.ptp(xin[window]) / 2))
        outputs.append(settled_mean(time, dv, stop))
        if step is None and index > 0 and levels[index - 1][2] > 0:
            ratio = value / levels[index - 1][2]
            if SMALL_STEP[0] <= ratio <= SMALL_STEP[1]:
                step = index
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise ParamsError("the XIN amplitude does not rise from level to level")
    if step is None:
        raise ParamsError("the detector table has no small amplitude step")
    start = levels[step][0]
    tau = step_time_constant(time, dv, start, levels[step][1], outputs[step - 1], outputs[step])
    return amplitudes, outputs, tau


def settled_mean(time, signal, stop):
    """Final value of a per-cycle mean that still approaches it geometrically, by Aitken's extrapolation
    from three means spaced PLATEAU_CYCLES apart that end at stop."""
    means = []
    for back in (2, 1, 0):
        end = stop - back * PLATEAU_CYCLES * PERIOD
        window = (time > end - PERIOD) & (time <= end)
        means.append(float(np.mean(signal[window])))
    first, second = means[1] - means[0], means[2] - means[1]
    if first == second or second / first <= 0 or second / first >= 0.9:
        return means[2]
    return means[2] - second * second / (second - first)


def step_time_constant(time, signal, start, stop, initial, final):
    """Time from start for the per-cycle mean of signal to cover 63.2% of its change."""
    if abs(final - initial) < 1e-6:
        raise ParamsError("the detector output does not move at the amplitude step")
    target = initial + (1 - math.exp(-1)) * (final - initial)
    cycles = int((stop - start) / PERIOD)
    previous_time, previous_mean = start, initial
    for cycle in range(cycles):
        window = (time >= start + cycle * PERIOD) & (time < start + (cycle + 1) * PERIOD)
        mean = float(np.mean(signal[window]))
        middle = start + (cycle + 0.5) * PERIOD
        if (mean - target) * (final - initial) >= 0:
            fraction = (target - previous_mean) / (mean - previous_mean)
            return previous_time + fraction * (middle - previous_time) - start
        previous_time, previous_mean = middle, mean
    raise ParamsError("the detector output does not reach 63% of its step")


def squarer(table, vdd):
    """clk_min_amp and clk_gap from model_squarer."""
    time, xin, clk = table["time"], table["xin"], table["clk"]
    levels = plateaus(time, table["amplitude"], 8)
    if len(levels) < 3:
        raise ParamsError(f"the squarer table has {len(levels)} amplitude levels, need 3")
    step_edges = osc_measure.rising_edges(time, table["code7"], vdd / 2)
    if len(step_edges) != 1:
        raise ParamsError(f"bit 7 rises {len(step_edges)} times in the squarer table")
    bit_step = float(step_edges[0])

    # SMALLEST AMPLITUDE THAT CLK FOLLOWS
    judged = []
    for start, stop, _ in levels[:-1]:
        window = (time >= stop - CLK_WINDOW) & (time <= stop)
        cycles = CLK_WINDOW / PERIOD
        edges = osc_measure.rising_edges(time[window], clk[window], vdd / 2)
        full = clk[window].min() < 0.1 * vdd and clk[window].max() > 0.9 * vdd and len(edges) >= cycles - 1.5
        judged.append((float(np.ptp(xin[window]) / 2), full))
    judged.sort(reverse=True)
    if not judged[0][1]:
        raise ParamsError(f"CLK does not follow even {judged[0][0]:.3f} V at XIN")
    smallest = judged[0][0]
    for amplitude, full in judged:
        if not full:
            break
        smallest = amplitude
    if judged[-1][1]:
        raise ParamsError(f"CLK still follows the smallest level, {judged[-1][0]:.3f} V; the staircase does not reach its limit")

    # GAP AT THE BIT 7 STEP
    edges = osc_measure.rising_edges(time, clk, vdd / 2)
    before = edges[edges < bit_step]
    after = edges[edges >= bit_step]
    if len(before) < 2 or len(after) < 20:
        raise ParamsError("CLK does not run on both sides of the bit 7 step")
    intervals = np.diff(np.concatenate((before[-1:], after)))
    gap = max(0.0, float(intervals.max()) - PERIOD)
    return smallest, gap


def read_table(path, columns):
    try:
        return osc_measure.read_table(path, columns)
    except osc_measure.MeasureError as error:
        raise ParamsError(str(error)) from error


# PARAMETER FILE

def format_params(values):
    """Parameter file lines from {name: value, or {(i, j): value}}; every name must be present, finite and known."""
    unknown = sorted(set(values) - set(NAMES))
    missing = [name for name in NAMES if name not in values]
    if unknown or missing:
        raise ParamsError(f"parameter names unknown {unknown}, missing {missing}")
    lines = []
    for name in NAMES:
        entries = values[name] if isinstance(values[name], dict) else {(0, 0): values[name]}
        if not entries:
            raise ParamsError(f"parameter {name} has no values")
        for (first, second), value in sorted(entries.items()):
            if not math.isfinite(value):
                raise ParamsError(f"parameter {name} {first} {second} is not finite")
            lines.append(f"{name} {first} {second} {value:.9g}")
    return "\n".join(lines) + "\n"


def indexed(sequence):
    return {(index, 0): value for index, value in enumerate(sequence)}


def make_params(folder, header, netlist):
    """Runs the block simulations in folder and writes model_params.txt there; returns its path."""
    folder = pathlib.Path(folder)
    vdd = number(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = number(os.environ.get("SIGNOFF_TEMP", "nan"))

    bank = parse_bank(run(folder, "model_bank", header, netlist))
    anchors, check, isupply_steal = parse_codes(run(folder, "model_codes", header, netlist))
    codes = code_table(code_rows(anchors, check, bank), isupply_steal)
    sweeps = sweep_slots(*parse_sweep(run(folder, "model_sweep", header, netlist)), bank)
    ota = parse_ota(run(folder, "model_ota", header, netlist, f".control\nlet vota_level = {codes['vg_code'][128]:.6g}\n.endc"))
    run(folder, "model_detector", header, netlist)
    det_amp, det_dv, det_tau = detector(read_table(folder / "detector.dat", ("time", "xin", "vpk", "vrf", "amplitude")))
    run(folder, "model_squarer", header, netlist)
    clk_min_amp, clk_gap = squarer(read_table(folder / "squarer.dat", ("time", "xin", "clk", "amplitude", "code7")), vdd)

    values = {
        "vdd": vdd, "temp": temp, "lm": LM, "cm": CM, "c0": C0, "rm": RM, "f_rated": F_RATED, "vref": VREF,
        "sweep_code": indexed([code for code, _ in sweeps]),
        "det_amp": {(0, index): value for index, value in enumerate(det_amp)},
        "det_dv": {(0, index): value for index, value in enumerate(det_dv)},
        "det_tau": det_tau,
        "ota_gm": ota["gm"], "ota_gout": ota["gout"], "ota_isource": ota["isource"], "ota_isink": ota["isink"],
        "vota_low": ota["vota_low"], "vota_high": ota["vota_high"],
        "filter_r": ota["filter_r"], "filter_c": ota["filter_c"],
        "clk_min_amp": clk_min_amp, "clk_gap": clk_gap,
    }
    for name, column in codes.items():
        values[name] = indexed(column)
    for name, column in (("sweep_vg", 0), ("sweep_icore", 1), ("sweep_rn", 2), ("sweep_gm", 3)):
        values[name] = {(slot, point): values_[column] for slot, (_, points) in enumerate(sweeps) for point, values_ in enumerate(points)}

    # CORE COMPRESSION IN OSCILLATION
    tables = {
        "sweep_code": np.array([code for code, _ in sweeps], dtype=float),
        "ctot": np.array(codes["ctot"]), "xin_gain": np.array(codes["xin_gain"]),
        "vota_low": ota["vota_low"], "vota_high": ota["vota_high"],
    }
    for name, column in (("sweep_vg", 0), ("sweep_icore", 1), ("sweep_rn", 2), ("sweep_gm", 3)):
        tables[name] = np.array([[values_[column] for values_ in points] for _, points in sweeps])
    try:
        log = run(folder, model_step.DECK, header, netlist, model_step.prefix(model_step.STATE.read_text()))
        step = model_step.figures(tables, model_step.gate_level(log), model_step.read_table(folder / model_step.TABLE))
    except (model_step.StepError, model_loop.ParamsError) as error:
        raise ParamsError(f"{model_step.DECK}: {error}") from error
    values["core_eta"] = step["core_eta"]

    path = folder / "model_params.txt"
    path.write_text(f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, from benches/model_params.py\n" + format_params(values))

    print(f"code0_ppm = {pulling_ppm(codes['ctot'][0]):.3f}")
    print(f"code255_ppm = {pulling_ppm(codes['ctot'][255]):.3f}")
    print(f"rn_code_deviation_ohm = {max(abs(rn - RM) for rn in codes['rn_code']):.3f}")
    print(f"vg_code128_v = {codes['vg_code'][128]:.5f}")
    print(f"icore_code128_ua = {codes['icore_code'][128] * 1e6:.3f}")
    print(f"icore_startup_ua = {sweeps[0][1][-1][1] * 1e6:.2f}")
    print(f"ota_gm_us = {ota['gm'] * 1e6:.4f}")
    print(f"det_tau_ns = {det_tau * 1e9:.2f}")
    print(f"clk_min_amp_v = {clk_min_amp:.4f}")
    print(f"clk_gap_ns = {clk_gap * 1e9:.2f}")
    print(f"core_eta = {step['core_eta']:.4f}")
    print(f"step_rn_ohm = {step['step_rn_ohm']:.2f}")
    print(f"step_icore_ua = {step['step_icore_ua']:.1f}")
    return path


# KICK RUN

def growth(table):
    """Envelope growth of the crystal current after the kick, XIN amplitude at both ends and mean supply current."""
    time = table["time"]
    bounds = osc_measure.cycle_bounds(time, table["imot"])
    peak_times, peaks = osc_measure.cycle_peaks(time, table["imot"], bounds)
    kept = peak_times >= KICK_SKIP * PERIOD
    try:
        rate = osc_measure.envelope_rate(peak_times[kept], peaks[kept])
    except osc_measure.MeasureError as error:
        raise ParamsError(str(error)) from error
    starts, swings = osc_measure.cycle_amplitudes(time, table["xin"], bounds)
    swings = swings[starts >= KICK_SKIP * PERIOD]
    if len(swings) < 100:
        raise ParamsError(f"the kick run has {len(swings)} cycles after the kick, need 100")
    charge = np.sum(0.5 * (table["idd"][1:] + table["idd"][:-1]) * np.diff(time))
    return {
        "growth_per_s": rate,
        "xin_start_v": float(np.mean(swings[:10])),
        "xin_end_v": float(np.mean(swings[-10:])),
        "idd_a": abs(float(charge / (time[-1] - time[0]))),
    }


def transistor_growth(folder, header, netlist, step=KICK_STEP):
    """The macro at code 255 and start-up current, 500 cycles from a kick, and its envelope growth."""
    folder = pathlib.Path(folder)
    prefix = f".param kick_charge={osc_state.kick_charge(KICK_CURRENT):.6g}\n.control\nlet kick_step = {step:.6g}\n.endc"
    run(folder, "model_kick", header, netlist, prefix)
    return growth(read_table(folder / "kick.dat", ("time", "imot", "xin", "idd")))


def main():
    try:
        folder, header, netlist = osc_seed.signoff_environment()
    except osc_seed.SeedError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    try:
        make_params(folder, header, netlist)
        figures = transistor_growth(folder, header, netlist)
    except (ParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(f"kick_growth_per_s = {figures['growth_per_s']:.1f}")
    print(f"kick_xin_start_v = {figures['xin_start_v']:.5f}")
    print(f"kick_xin_end_v = {figures['xin_end_v']:.5f}")
    print(f"kick_idd_ma = {figures['idd_a'] * 1e3:.4f}")
    for name, seconds in CPU_SECONDS.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
