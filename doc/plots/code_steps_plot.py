#!/usr/bin/env python3
"""Draws doc/code_steps.png from the committed code-step records (make record-code-steps)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = (("0_128", "0 to 128"), ("128_64", "128 to 64"), ("0_64", "0 to 64"))
FIGURE = ROOT / "doc" / "code_steps.png"
COLUMNS = ("time_us", "xin_amplitude_v", "frequency_ppm", "supply_ma")


def read(path):
    """Columns of a record's CSV by name, after its comment line."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",") if lines else []
    if names != list(COLUMNS):
        raise ValueError(f"{path}: columns {names}, expected {list(COLUMNS)}")
    data = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few rows or values that are not numbers")
    return dict(zip(COLUMNS, data.T))


def main():
    figure, (amplitude, frequency) = plt.subplots(1, 2, figsize=(7, 4), dpi=100)
    for run, label in RUNS:
        path = ROOT / "doc" / "records" / f"code_step_{run}.csv"
        try:
            data = read(path)
        except (OSError, ValueError, IndexError) as error:
            print(f"code_steps_plot: {error}", file=sys.stderr)
            return 1
        amplitude.plot(data["time_us"], data["xin_amplitude_v"], label=label, linewidth=1)
        frequency.plot(data["time_us"], data["frequency_ppm"], label=label, linewidth=1)

    amplitude.set_xlabel("time from the step (us)")
    amplitude.set_ylabel("XIN amplitude (V)")
    frequency.set_xlabel("time from the step (us)")
    frequency.set_ylabel("frequency less trapezoidal shift (ppm)")
    amplitude.legend(fontsize=8)
    for axes in (amplitude, frequency):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    figure.suptitle("Load-code steps on transistors (make record-code-steps, ss_cold)", fontsize=10)
    figure.tight_layout()
    figure.savefig(FIGURE)
    print(f"{FIGURE.relative_to(ROOT)}: {FIGURE.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
