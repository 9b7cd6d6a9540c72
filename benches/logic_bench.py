#!/usr/bin/env python3

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dectrimxtal_trim.sv"
MODEL = ROOT / "model" / "dectrimxtal_model.sv"
TRIM_TB = ROOT / "tb" / "trim_tb.sv"
RESET_TB = ROOT / "tb" / "trim_reset_tb.sv"

# The logic bench has no corner, so the model runs on the stand-in parameters.
PARAMS = ROOT / "tests" / "cases" / "model_params_standin.txt"

# The trim testbench runs on Verilator and the reset test on Icarus, which sees
# an unknown where two-state Verilator cannot. Neither falls back on the other.
VERILATOR_OLDEST = (5, 46)   # 5.032 cannot index a string array element of the model
VERILATOR_FLAGS = [
    "--binary", "--timing", "--top-module", "trim_tb", "-o", "trim_tb",
    "--x-assign", "0", "--x-initial", "0",
    "--no-sched-zero-delay",   # every delay of the testbench and the model is positive
    "--unroll-count", "1",     # unrolled table checks of the model cost 30 s of compile
    "-Wno-WIDTH", "-j", "2",
    "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O1 OBJCACHE=",
]

CASES = ["rated", "nearer_lower", "nearer_upper", "slow_crystal", "fast_crystal",
         "dead_crystal", "reset_restart"]
PLANNED = ["nearer_lower", "nearer_upper", "slow_crystal", "fast_crystal"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# PARSING
def parse_counts(text, names):
    """Each name must stand on exactly one line as 'name N'."""
    counts = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if line.strip().split(" ")[0] == name]
        if not lines:
            raise BenchError(f"no '{name}' line")
        if len(lines) > 1:
            raise BenchError(f"'{name}' printed {len(lines)} times")
        match = re.fullmatch(rf"{name} (\d+)", lines[0])
        if not match:
            raise BenchError(f"garbled line '{lines[0]}'")
        counts[name] = int(match.group(1))
    return counts


def parse_plan(text):
    offsets = {}
    for line in text.splitlines():
        if not line.startswith("offset"):
            continue
        match = re.fullmatch(rf"offset (\w+) ({NUMBER})", line.strip())
        if not match:
            raise BenchError(f"garbled plan line '{line.strip()}'")
        if match.group(1) in offsets:
            raise BenchError(f"offset {match.group(1)} printed twice")
        offsets[match.group(1)] = float(match.group(2))
    for name in PLANNED:
        if name not in offsets:
            raise BenchError(f"the plan gives no offset for {name}")
    return offsets


# SIMULATION
def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{tail}")
    return text


def verilator_version(text):
    match = re.match(r"Verilator (\d+)\.(\d+)\b", text.strip())
    if not match:
        raise BenchError(f"unreadable Verilator version '{text.strip()}'")
    version = (int(match.group(1)), int(match.group(2)))
    if version < VERILATOR_OLDEST:
        raise BenchError(f"Verilator {version[0]}.{version[1]:03d} is older than "
                         f"{VERILATOR_OLDEST[0]}.{VERILATOR_OLDEST[1]:03d}")
    return version


def compile_trim_tb(folder):
    for source in (RTL, MODEL, TRIM_TB):
        if not source.is_file():
            raise BenchError(f"missing {source}")
    verilator_version(run(["verilator", "--version"], folder, "verilator.version.log"))

    # A fresh build every time, so no object survives from an older source.
    build = folder / "trim_tb.obj"
    if build.exists():
        shutil.rmtree(build)
    run(["verilator", *VERILATOR_FLAGS, "--Mdir", str(build), str(TRIM_TB), str(RTL), str(MODEL)],
        folder, "trim_tb.compile.log")
    image = build / "trim_tb"
    if not image.is_file():
        raise BenchError(f"Verilator left no {image}")
    return image


def run_trim_tb(image, folder, params, case, offset_ppm=None):
    command = [str(image), f"+params={params}", f"+case={case}"]
    if offset_ppm is not None:
        command.append(f"+offset_ppm={offset_ppm:.6f}")
    return run(command, folder, f"trim_tb.{case}.log")


def logic_figures(folder, cases):
    image = compile_trim_tb(folder)
    offsets = parse_plan(run_trim_tb(image, folder, PARAMS, "plan"))
    failures = 0
    checks = 0
    for case in cases:
        text = run_trim_tb(image, folder, PARAMS, case, offsets.get(case))
        counts = parse_counts(text, ["failures", "checks"])
        if counts["checks"] == 0:
            raise BenchError(f"case {case} made no check")
        failures += counts["failures"]
        checks += counts["checks"]
    return failures, checks


def reset_figure(folder):
    for source in (RTL, RESET_TB):
        if not source.is_file():
            raise BenchError(f"missing {source}")
    image = folder / "trim_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_TB), str(RTL)], folder, "trim_reset_tb.compile.log")
    # The reset test exits non-zero on an unknown output, so its count is read
    # from the log before that exit is reported.
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "trim_reset_tb.log").write_text(text)
    unknowns = parse_counts(text, ["reset_unknowns"])["reset_unknowns"]
    if result.returncode != 0 and unknowns == 0:
        raise BenchError(f"reset test exited with {result.returncode} and no unknown output")
    return unknowns, result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim logic bench: testbench on Verilator, reset test on Icarus")
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only these cases of the trim testbench")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures, checks = logic_figures(folder, args.case or CASES)
        unknowns, reset_code = reset_figure(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    if reset_code != 0:
        print(f"logic bench: reset test exited with {reset_code}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
