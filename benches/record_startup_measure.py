#!/usr/bin/env python3
"""Start-up figures of the macro from the table that benches/record_startup.sp writes, or of the model from
the log of tb/model_startup_trace.sv (--model LOG)."""

import csv
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_figures  # noqa: E402
from osc_measure import MeasureError, cumulative_charge, cycle_amplitudes, cycle_bounds, read_table  # noqa: E402

COLUMNS = ("time", "imot", "xin", "idd")
RM = 80.0                      # ohm, ESR of the bench crystal
LM = 14.1e-3                   # H, motional inductance
FASTEST_DECAY = RM / (2 * LM)  # 1/s, envelope decay of the crystal with the core fully stolen
BLOCK = 16                     # cycles in one envelope point, about 1 us
CSV_POINTS = 4                 # envelope points in one row of the CSV
START_SPAN = 20e-6             # s, supply current average after the kick
FINAL_SPAN = 100e-6            # s, end of the run that gives the final level
DRIFT_SPAN = 200e-6            # s, end of the run over which the envelope must be still
BAND = 0.02                    # share of the final amplitude that counts as settled


class NotSettled(MeasureError):
    pass


# ENVELOPE
def block_means(values, size):
    blocks = len(values) // size
    return values[:blocks * size].reshape(blocks, size).mean(axis=1)


def transistor_envelope(table):
    """Envelope points (about 1 us each): time, XIN amplitude, crystal drive and supply current."""
    time = table["time"]
    bounds = cycle_bounds(time, table["imot"])
    if len(bounds) < 40 * BLOCK:
        raise MeasureError(f"{max(len(bounds) - 1, 0)} crystal current cycles, too few for a start-up")
    starts, imot = cycle_amplitudes(time, table["imot"], bounds)
    _, xin = cycle_amplitudes(time, table["xin"], bounds)
    blocks = len(starts) // BLOCK
    edges = bounds[::BLOCK][:blocks + 1]
    supply = -table["idd"]
    charge = cumulative_charge(time, supply)
    return {
        "time": block_means(starts, BLOCK),
        "xin": block_means(xin, BLOCK),
        "drive": block_means(0.5 * RM * imot ** 2, BLOCK),
        "supply": np.diff(charge[edges]) / np.diff(time[edges]),
    }


def model_envelope(text):
    """Envelope points of the model's trace: time, XIN amplitude and crystal drive."""
    try:
        _, traces = model_figures.parse(text)
        xin = model_figures.need(traces, "startup_xin")
        drive = model_figures.need(traces, "startup_drive")
    except model_figures.FigureError as error:
        raise MeasureError(f"model trace: {error}") from error
    if not np.array_equal(xin[:, 0], drive[:, 0]) or len(xin) < 100:
        raise MeasureError("model trace: XIN and drive do not share their times, or are too short")
    return {"time": xin[:, 0], "xin": xin[:, 1], "drive": drive[:, 1]}


# FIGURES
def final_level(time, values):
    """Mean over the end of the run, the log slope of the envelope there, and the nearest level it can approach.

    No envelope decays faster than the crystal with the core fully stolen, so
    a constant less an exponential at FASTEST_DECAY, fitted to the end of the
    run, gives the least movement still to come. A slower approach moves
    further, which this check cannot see.
    """
    end = time[-1]
    if end - time[0] < 2 * DRIFT_SPAN:
        raise MeasureError("the run is too short for a final level")
    final = float(values[time >= end - FINAL_SPAN].mean())
    if not final > 0:
        raise MeasureError("no amplitude at the end of the run")
    tail = time >= end - DRIFT_SPAN
    rate = np.polyfit(time[tail] - end, np.log(np.maximum(values[tail], 1e-12)), 1)[0]
    basis = np.column_stack([np.ones(np.count_nonzero(tail)), np.exp(-FASTEST_DECAY * (time[tail] - end))])
    approached = np.linalg.lstsq(basis, values[tail], rcond=None)[0][0]
    return final, float(rate), float(approached)


def crossing_up(time, values, level):
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError("the amplitude never rises through 90% of its final value")
    k = above[0]
    return time[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (time[k] - time[k - 1])


def settle_time(time, values, final):
    """Time after which the envelope stays within BAND of final, interpolated at its last exit."""
    outside = np.nonzero(np.abs(values / final - 1) > BAND)[0]
    if len(outside) == 0:
        return float(time[0])
    k = outside[-1]
    if time[k] >= time[-1] - FINAL_SPAN:
        raise NotSettled(f"the amplitude is {100 * (values[k] / final - 1):+.1f}% off its final value "
                         f"at {time[k] * 1e6:.0f} us, within the last {FINAL_SPAN * 1e6:.0f} us of the run")
    edge = final * (1 + BAND * np.sign(values[k] - final))
    return float(time[k] + (edge - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))


def figures(envelope):
    """Start-up figures of an envelope, and the reason why it has not settled within BAND by the end (or None).
    An envelope that has not settled gets no settle_us."""
    time, xin, drive = envelope["time"], envelope["xin"], envelope["drive"]
    if not np.all(np.isfinite(xin)) or not np.all(np.isfinite(drive)):
        raise MeasureError("the envelope has values that are not numbers")
    final, rate, projected = final_level(time, xin)
    result = {
        "startup_us": crossing_up(time, xin, 0.9 * final) * 1e6,
        "peak_xin_v": float(xin.max()),
        "final_xin_v": final,
        "overshoot_pct": max(float(xin.max()) / final - 1, 0.0) * 100,
        "peak_drive_uw": float(drive.max()) * 1e6,
        "final_drive_uw": float(drive[time >= time[-1] - FINAL_SPAN].mean()) * 1e6,
        "end_rate_per_s": rate,
    }
    if "supply" in envelope:
        supply = envelope["supply"]
        result["supply_startup_ma"] = float(supply[time < START_SPAN].mean()) * 1e3
        result["supply_final_ma"] = float(supply[time >= time[-1] - FINAL_SPAN].mean()) * 1e3

    # The envelope must also lie within BAND of the nearest level it can approach.
    if abs(projected / final - 1) > BAND:
        return result, (f"the amplitude still moves at {rate:.0f} per second over the last "
                        f"{DRIFT_SPAN * 1e6:.0f} us, towards {100 * (projected / final - 1):+.1f}% of its last level")
    try:
        result["settle_us"] = max(settle_time(time, xin, final), settle_time(time, xin, projected)) * 1e6
    except NotSettled as error:
        return result, str(error)
    return result, None


# OUTPUT
def write_csv(path, envelope):
    """One row per CSV_POINTS envelope points."""
    names = ["time_us", "xin_amplitude_v", "drive_uw"] + (["supply_ma"] if "supply" in envelope else [])
    columns = [block_means(envelope["time"], CSV_POINTS) * 1e6, block_means(envelope["xin"], CSV_POINTS),
               block_means(envelope["drive"], CSV_POINTS) * 1e6]
    if "supply" in envelope:
        columns.append(block_means(envelope["supply"], CSV_POINTS) * 1e3)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow([f"{value:.6g}" for value in row])


ORDER = ("startup_us", "peak_xin_v", "final_xin_v", "overshoot_pct", "settle_us", "peak_drive_uw",
         "final_drive_uw", "supply_startup_ma", "supply_final_ma", "end_rate_per_s")


def report(result):
    for name in ORDER:
        if name in result:
            print(f"{name} = {result[name]:.6g}")


def main(argv):
    if len(argv) >= 2 and argv[1] == "--model":
        if len(argv) != 3:
            print("usage: record_startup_measure.py --model LOG", file=sys.stderr)
            return 2
        source = pathlib.Path(argv[2])
        output = source.parent / "model_startup.csv"
    else:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        source = pathlib.Path(argv[1]) if len(argv) > 1 else folder / "record_startup.dat"
        output = source.parent / "startup.csv"
    try:
        if argv[1:2] == ["--model"]:
            envelope = model_envelope(source.read_text())
        else:
            envelope = transistor_envelope(read_table(source, COLUMNS))
        write_csv(output, envelope)
        result, problem = figures(envelope)
    except (MeasureError, OSError) as error:
        print(f"record_startup_measure: {error}", file=sys.stderr)
        return 1
    report(result)
    if problem:
        print(f"record_startup_measure: not settled within {BAND:.0%} by the end of the run, no settle figure: "
              f"{problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
