#!/usr/bin/env python3
"""Draws doc/startup_envelope.png from the run folders of make record-startup at ss_cold and ff_hot."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURE = ROOT / "doc" / "startup_envelope.png"
CORNERS = (("ss_cold", "tab:blue"), ("ff_hot", "tab:red"))
TRANSISTOR_COLUMNS = ("time_us", "xin_amplitude_v", "drive_uw", "supply_ma")
MODEL_COLUMNS = ("time_us", "xin_amplitude_v", "drive_uw")


def read(path, columns):
    """Columns of a start-up CSV by name, after any comment line."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",") if lines else []
    if names != list(columns):
        raise ValueError(f"{path}: columns {names}, expected {list(columns)}")
    data = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: too few rows or values that are not numbers")
    return dict(zip(columns, data.T))


def main(argv):
    if len(argv) != 3:
        print("usage: startup_plot.py SS_COLD_RUN FF_HOT_RUN", file=sys.stderr)
        return 2
    figure, (amplitude, supply) = plt.subplots(1, 2, figsize=(7, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    for (corner, colour), folder in zip(CORNERS, argv[1:]):
        try:
            transistors = read(pathlib.Path(folder) / "startup.csv", TRANSISTOR_COLUMNS)
            model = read(pathlib.Path(folder) / "model_startup.csv", MODEL_COLUMNS)
        except (OSError, ValueError, IndexError) as error:
            print(f"startup_plot: {error}", file=sys.stderr)
            return 1
        end = transistors["time_us"][-1]
        shown = model["time_us"] <= end
        amplitude.plot(transistors["time_us"], transistors["xin_amplitude_v"], color=colour, linewidth=1.2,
                       label=f"{corner}, transistors")
        amplitude.plot(model["time_us"][shown], model["xin_amplitude_v"][shown], color=colour, linewidth=1,
                       linestyle="--", label=f"{corner}, model")
        supply.plot(transistors["time_us"], transistors["supply_ma"], color=colour, linewidth=1, label=corner)

    amplitude.set_xlabel("time from the kick (us)")
    amplitude.set_ylabel("XIN amplitude (V)")
    supply.set_xlabel("time from the kick (us)")
    supply.set_ylabel("supply current, transistors (mA)")
    amplitude.legend(fontsize=7, loc="lower right")
    supply.legend(fontsize=7)
    for axes in (amplitude, supply):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    figure.suptitle("Start-up from a 10 mV kick, code 255, 80 ohm (make record-startup)", fontsize=10)
    figure.tight_layout()
    figure.savefig(FIGURE)
    print(f"{FIGURE.relative_to(ROOT)}: {FIGURE.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
