#!/usr/bin/env python3
"""Prints the osc bench's figures of every run under a signoff sim folder as one table."""

import pathlib
import re
import sys

COLUMNS = ("freq_error_ppm", "idd_ma", "xin_amplitude_v")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def run_key(name):
    corner, _, sample = name.partition("_sample_")
    return (corner, int(sample) if sample.isdigit() else 0)


def figures(run):
    found = {}
    for log in sorted(run.glob("*.log")):
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            try:
                found[name] = float(value)
            except ValueError:
                continue
    return found


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: osc_table.py RUN_FOLDER")
    runs = sorted((path for path in pathlib.Path(argv[1]).iterdir() if path.is_dir()), key=lambda path: run_key(path.name)) if pathlib.Path(argv[1]).is_dir() else []
    if not runs:
        raise SystemExit(f"osc_table: no runs under {argv[1]}")
    print("| Run | " + " | ".join(COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    missing = []
    for run in runs:
        values = figures(run)
        cells = [f"{values[name]:.4g}" if name in values else "none" for name in COLUMNS]
        if "freq_error_ppm" not in values:
            missing.append(run.name)
        print(f"| {run.name} | " + " | ".join(cells) + " |")
    print(f"runs without a frequency figure: {', '.join(missing) if missing else 'none'}")


if __name__ == "__main__":
    main(sys.argv)
