#!/usr/bin/env python3
"""Frequency, supply current and envelope figures of the osc bench, from the table that its deck writes."""

import math
import os
import sys

import numpy as np

F_RATED = 16.024278e6          # Hz, crystal at its rated 10 pF load
LM = 14.1e-3                   # H, motional inductance
RM = 80.0                      # ohm, ESR of the bench crystal
VREF = 1.20                    # V, reference at the macro pin
COLUMNS = ("time", "clk", "imot", "xin", "idd")

FREQ_CYCLES = 400              # cycles for frequency, current and the decay gate
SETTLED_CYCLES = 100           # cycles for the amplitude and settling gate
DECAY_LIMIT = RM / (4 * LM)    # 1/s, slowest decay that still counts as oscillation
SETTLED_RATE = 300.0           # 1/s, envelope growth or decay allowed once regulated
AMPLITUDE_WINDOW = 0.25        # XIN amplitude within this share of VREF/3


class MeasureError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    """Columns of an ngspice wrdata table (with wr_singlescale), as a dict of arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != len(columns):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {len(columns)}")
    if data.shape[0] < 1000 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or values that are not numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(columns, data.T))


def rising_edges(time, signal, level):
    """Interpolated times at which signal crosses level upwards."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_bounds(time, reference):
    """Sample indices of the upward zero crossings of reference, which delimit whole cycles."""
    return np.searchsorted(time, rising_edges(time, reference, 0.0))


def cycle_peaks(time, signal, bounds):
    """Time and height of the interpolated positive peak of signal in each cycle."""
    times, heights = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        top = start + int(np.argmax(signal[start:stop]))
        if 0 < top < len(signal) - 1:
            left, middle, right = signal[top - 1:top + 2]
            curve = left - 2 * middle + right
            shift = 0.5 * (left - right) / curve if curve < 0 else 0.0
            times.append(time[top] + shift * (time[top + 1] - time[top - 1]) / 2)
            heights.append(middle - 0.25 * (left - right) * shift)
    return np.array(times), np.array(heights)


def cycle_amplitudes(time, signal, bounds):
    """Start time and half the peak-to-peak swing of signal in each cycle, so that a drifting mean does not count."""
    starts = time[bounds[:-1]]
    swings = [np.ptp(signal[start:stop]) / 2 for start, stop in zip(bounds[:-1], bounds[1:])]
    return starts, np.array(swings)


def cumulative_charge(time, current):
    """Running integral of current over time at each sample, by the trapezoidal rule."""
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def envelope_rate(times, heights):
    """Exponential growth rate of the peaks in 1/s (negative for decay), by a least-squares fit of their logarithm."""
    if len(heights) < 10 or np.any(heights <= 0):
        raise MeasureError("too few cycles, or a peak that is not positive, for the envelope fit")
    slope, _ = np.polyfit(times - times[0], np.log(heights), 1)
    return float(slope)


def measure(table):
    time = table["time"]

    # FREQUENCY FROM THE LAST CLK EDGES
    clk = table["clk"]
    edges = rising_edges(time, clk, (clk.max() + clk.min()) / 2)
    if len(edges) < FREQ_CYCLES + 1:
        raise MeasureError(f"{len(edges)} CLK edges, need {FREQ_CYCLES + 1}")
    window = edges[-(FREQ_CYCLES + 1):]
    frequency = FREQ_CYCLES / (window[-1] - window[0])

    # SUPPLY CURRENT OVER WHOLE CYCLES
    inside = (time >= window[0]) & (time <= window[-1])
    span_time, span_idd = time[inside], table["idd"][inside]
    charge = np.sum(0.5 * (span_idd[1:] + span_idd[:-1]) * np.diff(span_time))
    idd = charge / (span_time[-1] - span_time[0])

    # CRYSTAL CURRENT ENVELOPE
    bounds = cycle_bounds(time, table["imot"])
    peak_times, peaks = cycle_peaks(time, table["imot"], bounds)
    in_window = peak_times >= window[0]
    if np.count_nonzero(in_window) < FREQ_CYCLES - 2:
        raise MeasureError("the crystal current has fewer cycles than CLK")
    rate = envelope_rate(peak_times[in_window], peaks[in_window])
    settled = peak_times >= edges[-(SETTLED_CYCLES + 1)]
    rate_settled = envelope_rate(peak_times[settled], peaks[settled])

    # XIN AMPLITUDE OVER THE SETTLED CYCLES
    cycle_starts, swings = cycle_amplitudes(time, table["xin"], bounds)
    last = cycle_starts >= edges[-(SETTLED_CYCLES + 1)]
    if np.count_nonzero(last) < SETTLED_CYCLES - 2:
        raise MeasureError("the crystal current has fewer settled cycles than CLK")
    amplitude = float(np.mean(swings[last]))

    # CRYSTAL DRIVE OVER THE SETTLED CYCLES
    start = cycle_starts[last][0]
    settled_span = time >= start
    span_time, span_imot = time[settled_span], table["imot"][settled_span]
    square = np.sum(0.5 * (span_imot[1:] ** 2 + span_imot[:-1] ** 2) * np.diff(span_time))
    drive = RM * square / (span_time[-1] - span_time[0])

    return {
        "frequency_hz": frequency,
        "freq_error_ppm": abs(frequency / F_RATED - 1) * 1e6,
        "idd_ma": abs(idd) * 1e3,
        "envelope_rate_per_s": rate,
        "settled_rate_per_s": rate_settled,
        "xin_amplitude_v": amplitude,
        "drive_uw": drive * 1e6,
    }


def verdict(figures):
    """Reasons to withhold the frequency figure; empty when the run shows a sustained, regulated oscillation."""
    reasons = [f"{name} is not a number" for name, value in figures.items() if not math.isfinite(value)]
    if figures["envelope_rate_per_s"] <= -DECAY_LIMIT:
        reasons.append(f"envelope decays at {-figures['envelope_rate_per_s']:.0f}/s, limit {DECAY_LIMIT:.0f}/s")
    if abs(figures["settled_rate_per_s"]) >= SETTLED_RATE:
        reasons.append(f"envelope still moves at {figures['settled_rate_per_s']:.0f}/s over the last {SETTLED_CYCLES} cycles")
    target = VREF / 3
    if abs(figures["xin_amplitude_v"] / target - 1) > AMPLITUDE_WINDOW:
        reasons.append(f"XIN amplitude {figures['xin_amplitude_v']:.3f} V is not within {AMPLITUDE_WINDOW:.0%} of {target:.3f} V")
    return reasons


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "osc.dat")
    try:
        figures = measure(read_table(path))
    except MeasureError as error:
        print(f"osc_measure: {error}", file=sys.stderr)
        return 1

    print(f"frequency_hz = {figures['frequency_hz']:.3f}")
    print(f"idd_ma = {figures['idd_ma']:.5f}")
    print(f"envelope_rate_per_s = {figures['envelope_rate_per_s']:.1f}")
    print(f"settled_rate_per_s = {figures['settled_rate_per_s']:.1f}")
    print(f"xin_amplitude_v = {figures['xin_amplitude_v']:.4f}")
    print(f"drive_uw = {figures['drive_uw']:.2f}")
    reasons = verdict(figures)
    for reason in reasons:
        print(f"osc_measure: no frequency figure: {reason}")
    if not reasons:
        print(f"freq_error_ppm = {figures['freq_error_ppm']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
