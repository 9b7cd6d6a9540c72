#!/usr/bin/env python3
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_loop  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "dectrimxtal_model.sv", ROOT / "tb" / "model_figures.sv")
CASES = ("startup", "steady", "step", "kick", "codestep")
TIMEOUT = 300             # s, for one simulation
SETTLE_BAND = 0.02        # share of the final amplitude
TURN_HYSTERESIS = 0.05    # share of the largest excursion a turn must exceed, as the transistor record
CLOCK_AGREEMENT = 0.05    # ppm between the CLK edges and the model's own frequency

SCALAR_LINE = re.compile(r"(steady_(xin|motional|drive|icore|vota)_code\d+|model_freq_code\d+|clk_freq_code\d+"
                         r"|codestep\d+_gap_s|kick_span_s|done)$")
TRACE_LINE = re.compile(r"(startup_xin|startup_drive|step_motional|kick_motional|codestep\d+_xin)$")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


class FigureError(Exception):
    pass


# OUTPUT OF THE TESTBENCH
def parse(text):
    """Scalars and traces of one run; an unknown, garbled or missing line fails."""
    scalars, traces = {}, {}
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if FINISH_LINE.match(line):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise FigureError(f"line {number} garbled: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"line {number} not finite: {line!r}")
        if len(fields) == 2 and SCALAR_LINE.match(fields[0]):
            if fields[0] in scalars:
                raise FigureError(f"line {number}: {fields[0]} printed twice")
            scalars[fields[0]] = values[0]
        elif len(fields) == 3 and TRACE_LINE.match(fields[0]):
            traces.setdefault(fields[0], []).append(values)
        else:
            raise FigureError(f"line {number} garbled: {line!r}")
    if scalars.get("done") != 1:
        raise FigureError("the run did not reach its end")
    traces = {name: np.array(rows) for name, rows in traces.items()}
    for name, rows in traces.items():
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise FigureError(f"trace {name} does not run forward in time")
    return scalars, traces


def need(table, name):
    if name not in table:
        raise FigureError(f"missing {name}")
    return table[name]


# MEASUREMENTS
def final_level(values):
    """Mean of the last tenth, which must agree with the tenth before it within 0.5%."""
    tenth = max(len(values) // 10, 2)
    if len(values) < 3 * tenth:
        raise FigureError("trace too short for a final level")
    last, before = values[-tenth:].mean(), values[-2 * tenth:-tenth].mean()
    if last <= 0 or abs(before / last - 1) > 0.005:
        raise FigureError("trace not settled at its end")
    return last


def settle_time(time, values, final, band=SETTLE_BAND):
    """Time after which the trace stays within band of final (interpolated)."""
    outside = np.nonzero(np.abs(values / final - 1) > band)[0]
    if len(outside) == 0:
        return time[0]
    k = outside[-1]
    if k == len(values) - 1:
        raise FigureError("trace ends outside the settling band")
    edge = final * (1 + band * np.sign(values[k] - final))
    return time[k] + (edge - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


def startup_figures(time, xin, drive):
    final = final_level(xin)
    above = np.nonzero(xin >= 0.9 * final)[0]
    if len(above) == 0 or above[0] == 0:
        raise FigureError("XIN never crosses 90% of its final amplitude from below")
    k = above[0]
    crossing = time[k - 1] + (0.9 * final - xin[k - 1]) / (xin[k] - xin[k - 1]) * (time[k] - time[k - 1])
    return {
        "startup_ms": crossing * 1e3,
        "overshoot_pct": max(xin.max() / final - 1, 0.0) * 100,
        "settle_ms": settle_time(time, xin, final) * 1e3,
        "startup_peak_xin_v": xin.max(),
        "startup_peak_drive_uw": drive.max() * 1e6,
        "startup_final_xin_v": final,
    }


def turning_point(values, hysteresis, rising):
    """Index of the first extremum in the direction of rising that the signal leaves by more than hysteresis."""
    candidate = 0
    for index in range(1, len(values)):
        if (values[index] > values[candidate]) == rising and values[index] != values[candidate]:
            candidate = index
        elif abs(values[index] - values[candidate]) > hysteresis:
            return candidate
    return None


def step_figures(time, level):
    """First peak of the envelope after a step at time 0, relative to the level before it."""
    before = level[time < 0]
    if len(before) < 10:
        raise FigureError("too few samples before the step")
    start = before.mean()
    after = time > 0
    t_after, deviation = time[after], level[after] / start - 1
    if len(t_after) < 50:
        raise FigureError("too few samples after the step")
    final = final_level(deviation + 1) - 1
    if abs(final) < 1e-4:
        raise FigureError("the envelope does not move with the step")
    index = turning_point(deviation, TURN_HYSTERESIS * np.max(np.abs(deviation)), rising=final > 0)
    figures = {"step_final_pct": final * 100, "step_turn": 0.0, "step_peak_pct": 0.0, "step_peak_us": 0.0}
    if index is not None:
        figures.update(step_turn=1.0, step_peak_pct=deviation[index] * 100, step_peak_us=t_after[index] * 1e6)
    return figures


def growth_rate(time, amplitude):
    """Least-squares slope of the log of the amplitude against time, per second."""
    if len(time) < 3 or np.any(amplitude <= 0):
        raise FigureError("no amplitude to fit")
    return float(np.polyfit(time - time[0], np.log(amplitude), 1)[0])


# RUNS
def simulate(folder, params_path):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_figures.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                                 capture_output=True, text=True, timeout=TIMEOUT, check=False)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise FigureError(f"iverilog failed: {compile_run.stderr.strip()}")
    outputs = {}
    for case in CASES:
        arguments = ["vvp", "-n", str(binary), f"+params={params_path}", f"+case={case}"]
        if case == "kick":
            arguments.append("+start_amp=10e-3")
        run = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT, check=False)
        (folder / f"{case}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise FigureError(f"case {case} failed: {(run.stdout + run.stderr).strip().splitlines()[-1:]}")
        outputs[case] = run.stdout
    return outputs


def figures_from(outputs, params):
    figures = {}
    startup_scalars, startup = parse(need(outputs, "startup"))
    xin, drive = need(startup, "startup_xin"), need(startup, "startup_drive")
    if not np.array_equal(xin[:, 0], drive[:, 0]):
        raise FigureError("start-up traces of XIN and drive do not share their times")
    figures.update(startup_figures(xin[:, 0], xin[:, 1], drive[:, 1]))

    steady, _ = parse(need(outputs, "steady"))
    for code in (0, 128, 255):
        figures[f"drive_uw_code{code}"] = need(steady, f"steady_drive_code{code}") * 1e6
        figures[f"xin_v_code{code}"] = need(steady, f"steady_xin_code{code}")
    figures["icore_ua_code128"] = need(steady, "steady_icore_code128") * 1e6
    measured, expected = need(steady, "clk_freq_code128"), need(steady, "model_freq_code128")
    if abs(measured / expected - 1) * 1e6 > CLOCK_AGREEMENT:
        raise FigureError(f"CLK edges at {measured:.3f} Hz against the model's {expected:.3f} Hz")
    figures["freq_ppm_code128"] = (measured / params["f_rated"] - 1) * 1e6

    point = {"xin_amp": figures["xin_v_code128"], "icore": need(steady, "steady_icore_code128"),
             "vota": need(steady, "steady_vota_code128")}
    loop = model_loop.loop_figures(params, 128, point)
    figures["loop_pm_deg"], figures["loop_crossover_hz"] = loop["loop_pm_deg"], loop["loop_crossover_hz"]

    _, step = parse(need(outputs, "step"))
    trace = need(step, "step_motional")
    figures.update(step_figures(trace[:, 0], trace[:, 1]))

    kick_scalars, kick = parse(need(outputs, "kick"))
    trace = need(kick, "kick_motional")
    span = need(kick_scalars, "kick_span_s")
    window = trace[:, 0] <= trace[0, 0] + span
    figures["growth_per_s"] = growth_rate(trace[window, 0], trace[window, 1])

    codestep_scalars, codestep = parse(need(outputs, "codestep"))
    for code in (0, 64):
        trace = need(codestep, f"codestep{code}_xin")
        final = final_level(trace[:, 1])
        figures[f"codestep{code}_recovery_us"] = settle_time(trace[:, 0], trace[:, 1], final) * 1e6
        figures[f"codestep{code}_clk_gap_us"] = need(codestep_scalars, f"codestep{code}_gap_s") * 1e6
    return figures


def figures(params_path, folder):
    params = model_loop.read_params(params_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    outputs = simulate(pathlib.Path(folder), pathlib.Path(params_path).resolve())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = figures_from(outputs, params)
    result["model_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: model_figures.py PARAMS [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else str(ROOT / "build" / "model_figures")
    try:
        result = figures(argv[1], folder)
    except (FigureError, model_loop.ParamsError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if not result["step_turn"]:
        print("model_figures: no turn: the envelope approaches its final level without a peak")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
