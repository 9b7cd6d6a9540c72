#!/usr/bin/env python3
"""Overshoot, ring and damping of the amplitude loop, from the table that benches/loop_step.sp writes.

The crystal current's amplitude is taken cycle by cycle (half the swing
between upward zero crossings) and averaged over blocks of 16 cycles. After
the VREF step the envelope turns at a series of extrema; successive swings
between them shrink by a ratio M each half period, and for a second-order
loop M = exp(-pi zeta / sqrt(1 - zeta^2)). The first swing also carries the
filter zero's overshoot, so M is taken from the later swings when there are
three or more.
"""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure  # noqa: E402
from osc_measure import MeasureError, cycle_amplitudes, cycle_bounds  # noqa: E402

COLUMNS = ("time", "imot", "vref")
STEP_AT = 20e-6        # s, time of the VREF step in the deck
BEFORE = 8e-6          # s, pre-step window for the starting level
FINAL = 10e-6          # s, window at the end for the final level
BLOCK = 16             # cycles averaged into one envelope point
MIN_STEP = 0.005       # smallest relative VREF step that counts as a step
HYSTERESIS = 0.05      # share of the largest excursion a turn must exceed


def read_table(path):
    """Time, crystal current and VREF columns of the deck's table."""
    return osc_measure.read_table(path, COLUMNS)


def envelope(time, imot):
    """Block-mean times and amplitudes of the crystal current."""
    bounds = cycle_bounds(time, imot)
    starts, swings = cycle_amplitudes(time, imot, bounds)
    blocks = len(swings) // BLOCK
    if blocks < 20:
        raise MeasureError(f"{len(swings)} crystal current cycles, too few for the envelope")
    times = starts[:blocks * BLOCK].reshape(blocks, BLOCK).mean(axis=1)
    levels = swings[:blocks * BLOCK].reshape(blocks, BLOCK).mean(axis=1)
    return times, levels


def turning_points(values, hysteresis, rising):
    """Indices of alternating extrema: a candidate counts once the signal has turned back by more than hysteresis."""
    points = []
    candidate = 0
    for index in range(1, len(values)):
        if (values[index] > values[candidate]) == rising and values[index] != values[candidate]:
            candidate = index
        elif abs(values[index] - values[candidate]) > hysteresis:
            points.append(candidate)
            rising = not rising
            candidate = index
    return points


def measure(table):
    time, vref = table["time"], table["vref"]
    if time[0] > STEP_AT - BEFORE or time[-1] < STEP_AT + 5 * FINAL:
        raise MeasureError("the table does not span the step and the settling after it")
    before = vref[(time >= STEP_AT - BEFORE) & (time < STEP_AT)]
    after = vref[time >= time[-1] - FINAL]
    step = after.mean() / before.mean() - 1
    if abs(step) < MIN_STEP:
        raise MeasureError(f"VREF moved by {step:.2%}, no step")

    times, levels = envelope(time, table["imot"])
    pre = (times >= STEP_AT - BEFORE) & (times < STEP_AT)
    if np.count_nonzero(pre) < 5:
        raise MeasureError("too few envelope points before the step")
    start = levels[pre].mean()
    late = times > STEP_AT + 1e-6
    t_after, deviation = times[late] - STEP_AT, levels[late] / start - 1
    final = deviation[t_after >= t_after[-1] - FINAL].mean()

    largest = np.max(np.abs(deviation))
    points = turning_points(deviation, HYSTERESIS * largest, rising=step > 0)
    extrema = [0.0] + [deviation[index] for index in points]
    swings = np.abs(np.diff(extrema))
    if len(swings) >= 3:
        ratio = float(np.exp(np.mean(np.log(swings[2:] / swings[1:-1]))))
    elif len(swings) == 2:
        ratio = float(swings[1] / swings[0])
    else:
        ratio = 0.0
    figures = {
        "vref_step_pct": step * 100,
        "final_pct": final * 100,
        "swings": len(swings),
        "ring_ratio": ratio,
    }
    if points:
        figures["first_peak_us"] = t_after[points[0]] * 1e6
        figures["first_peak_pct"] = deviation[points[0]] * 100
    if len(points) >= 2:
        figures["ring_period_us"] = 2 * float(np.mean(np.diff(t_after[points]))) * 1e6
    if 0 < ratio < 1:
        figures["damping_ratio"] = -math.log(ratio) / math.sqrt(math.pi ** 2 + math.log(ratio) ** 2)
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "loop_step.dat")
    try:
        figures = measure(read_table(path))
    except MeasureError as error:
        print(f"loop_step_measure: {error}", file=sys.stderr)
        return 1
    print(f"vref_step_pct = {figures['vref_step_pct']:.3f}")
    if "first_peak_us" in figures:
        print(f"first_peak_us = {figures['first_peak_us']:.2f}")
        print(f"first_peak_pct = {figures['first_peak_pct']:.4f}")
    print(f"final_pct = {figures['final_pct']:.4f}")
    print(f"swings = {figures['swings']}")
    print(f"ring_ratio = {figures['ring_ratio']:.4f}")
    if "ring_period_us" in figures:
        print(f"ring_period_us = {figures['ring_period_us']:.2f}")
    if "damping_ratio" in figures:
        print(f"damping_ratio = {figures['damping_ratio']:.4f}")
    elif figures["swings"] == 0:
        print("loop_step_measure: no damping figure: the envelope approaches its final level without a turn")
    elif figures["ring_ratio"] == 0:
        print("loop_step_measure: no damping figure: the envelope turns once and does not swing back")
    else:
        print(f"loop_step_measure: no damping figure: swings grow (ratio {figures['ring_ratio']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
