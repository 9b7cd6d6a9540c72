#!/usr/bin/env python3
"""CLK gap, amplitude and frequency recovery after a load-code step, from the table that the record_code_step decks write."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure  # noqa: E402
from osc_measure import F_RATED, MeasureError, cycle_amplitudes, rising_edges  # noqa: E402

COLUMNS = ("time", "mark", "clk", "imot", "xin", "idd")
TABLE = "record_code_step.dat"
SUMMARY = "record_code_step.csv"

AMPLITUDE_BAND = 0.02          # share of the final XIN amplitude
FREQUENCY_BAND = 1e-6          # share of the final frequency
AMPLITUDE_BLOCK = 16           # cycles in one amplitude or supply point
FREQUENCY_BLOCK = 64           # cycles in one frequency point and one CSV row
FINAL_SPAN = 20e-6             # s, end span that gives the final amplitude and supply
FINAL_CYCLES = 640             # cycles at the end that give the final frequency
HOLD = 100e-6                  # s, a figure counts as recovered only if it stays in its band this long before the end
BEFORE = 10e-6                 # s, span before the step for the starting figures
CORE_OFF_SHARE = 0.10          # core current below this share of its steady value counts as off
CORE_OFF_DIP = 0.25            # the supply must fall by this share of its steady value before the core counts as off


def read_table(path):
    """Columns of the deck's table: time, step mark, CLK, crystal current, XIN and supply branch current."""
    return osc_measure.read_table(path, COLUMNS)


def step_sums(time):
    """Running sums of the table's steps to the first, third and fifth power."""
    step = np.diff(time)
    return [np.concatenate(([0.0], np.cumsum(step ** power))) for power in (1, 3, 5)]


def true_frequency(time, sums, cycles, start, stop):
    """Frequency of the continuous circuit that, integrated by the trapezoidal rule on the table's own steps, makes cycles between start and stop.

    Each step h advances a resonance at w by 2 atan(w h / 2) instead of w h,
    which reads about 2,050 ppm low at T/40. ngspice shortens the steps
    around CLK edges, and their share drifts, so a shift taken from the
    nominal step wanders by over 100 ppm. The phase is therefore summed step
    by step (series to the fifth power) and solved for w.
    """
    first, third, fifth = (np.interp(stop, time, total) - np.interp(start, time, total) for total in sums)
    target = 2 * np.pi * cycles
    omega = target / first
    for _ in range(5):
        value = omega * first - omega ** 3 * third / 12 + omega ** 5 * fifth / 80 - target
        slope = first - omega ** 2 * third / 4 + omega ** 4 * fifth / 16
        omega = omega - value / slope
    return omega / (2 * np.pi)


def block_ends(count, size):
    """Start and stop cycle indices of whole blocks of size within count cycles."""
    blocks = count // size
    starts = np.arange(blocks) * size
    return starts, starts + size


def recovery(ends, values, final, band, step_at, stop):
    """Time from the step to the end of the last block outside the band, and whether the band holds over the final HOLD."""
    outside = np.abs(values / final - 1) > band
    held = not np.any(outside[ends >= stop - HOLD])
    if not np.any(outside):
        return 0.0, held
    return float(ends[np.nonzero(outside)[0][-1]] - step_at), held


def mean_supply(time, charge, starts, stops):
    return (np.interp(stops, time, charge) - np.interp(starts, time, charge)) / (stops - starts)


def measure(table):
    time = table["time"]
    stop = float(time[-1])
    sums = step_sums(time)

    # STEP
    marks = rising_edges(time, table["mark"], 0.5)
    if len(marks) != 1:
        raise MeasureError(f"the step mark rises {len(marks)} times, expected once")
    step_at = float(marks[0])
    if stop - step_at < 2 * HOLD:
        raise MeasureError(f"the table ends {1e6 * (stop - step_at):.1f} us after the step, too short to judge recovery")

    # CRYSTAL CYCLES
    crossings = rising_edges(time, table["imot"], 0.0)
    bounds = np.searchsorted(time, crossings)
    _, swings = cycle_amplitudes(time, table["xin"], bounds)
    cycle_start, cycle_stop = crossings[:-1], crossings[1:]
    after = np.nonzero(cycle_start >= step_at)[0]
    before = np.nonzero((cycle_start >= step_at - BEFORE) & (cycle_stop <= step_at))[0]
    if len(after) < FINAL_CYCLES + 10 * FREQUENCY_BLOCK:
        raise MeasureError(f"{len(after)} crystal current cycles after the step, too few")
    if len(before) < 2 * AMPLITUDE_BLOCK:
        raise MeasureError(f"{len(before)} crystal current cycles before the step, too few")

    # AMPLITUDE
    final_span = cycle_start >= stop - FINAL_SPAN
    final_xin = float(np.mean(swings[final_span]))
    block_first, block_last = block_ends(len(after), AMPLITUDE_BLOCK)
    first = after[0]
    block_amplitude = np.array([swings[first + a:first + b].mean() for a, b in zip(block_first, block_last)])
    block_start, block_stop = cycle_start[first + block_first], cycle_stop[first + block_last - 1]
    amplitude_recovery, amplitude_held = recovery(block_stop, block_amplitude, final_xin, AMPLITUDE_BAND, step_at, stop)

    # FREQUENCY, LESS THE TRAPEZOIDAL SHIFT
    final_simulated = FINAL_CYCLES / (crossings[-1] - crossings[-1 - FINAL_CYCLES])
    final_frequency = true_frequency(time, sums, FINAL_CYCLES, crossings[-1 - FINAL_CYCLES], crossings[-1])
    shift = final_simulated / final_frequency - 1
    start_frequency = true_frequency(time, sums, len(before), cycle_start[before[0]], cycle_stop[before[-1]])
    starts, stops = block_ends(len(after), FREQUENCY_BLOCK)
    frequency_stop = crossings[first + stops]
    block_frequency = true_frequency(time, sums, FREQUENCY_BLOCK, crossings[first + starts], frequency_stop)
    frequency_recovery, frequency_held = recovery(frequency_stop, block_frequency, final_frequency, FREQUENCY_BAND, step_at, stop)

    # CLK EDGES
    clk = table["clk"]
    edges = rising_edges(time, clk, (clk.max() + clk.min()) / 2)
    late = edges[edges >= stop - FINAL_SPAN]
    if len(late) < 10:
        raise MeasureError(f"{len(late)} CLK edges in the last {1e6 * FINAL_SPAN:.0f} us")
    period = float(np.median(np.diff(late)))
    last_before = np.nonzero(edges < step_at)[0]
    if len(last_before) == 0:
        raise MeasureError("no CLK edge before the step")
    intervals = np.diff(edges[last_before[-1]:])
    missing = int(np.sum(np.maximum(np.rint(intervals / period) - 1, 0)))

    # SUPPLY AND CORE OFF TIME
    # The branch current of vsupply is negative when it supplies.
    charge = osc_measure.cumulative_charge(time, -table["idd"])
    final_supply = float(mean_supply(time, charge, stop - FINAL_SPAN, stop))
    block_supply = mean_supply(time, charge, block_start, block_stop)
    # The floor is the lowest block of the whole run, so a step from a lower, regulated current does not count as off.
    whole = np.arange(0, len(cycle_start) - AMPLITUDE_BLOCK + 1, AMPLITUDE_BLOCK)
    floor = float(mean_supply(time, charge, cycle_start[whole], cycle_stop[whole + AMPLITUDE_BLOCK - 1]).min())
    core_off = 0.0
    if floor < (1 - CORE_OFF_DIP) * final_supply:
        off = block_supply < floor + CORE_OFF_SHARE * (final_supply - floor)
        core_off = float(np.sum((block_stop - block_start)[off]))

    # SUMMARY ROWS, FROM THE STEP, WHOLE BLOCKS EACH SIDE
    rows = []
    last = np.nonzero(cycle_stop <= step_at)[0][-1]
    for index in range(last + 1 - FREQUENCY_BLOCK, -1, -FREQUENCY_BLOCK):
        rows.append(block_row(index, time, sums, crossings, swings, charge, step_at))
    rows.reverse()
    for index in range(first, len(cycle_start) - FREQUENCY_BLOCK + 1, FREQUENCY_BLOCK):
        rows.append(block_row(index, time, sums, crossings, swings, charge, step_at))

    figures = {
        "clk_gap_ns": float(intervals.max()) * 1e9,
        "clk_period_ns": period * 1e9,
        "missing_cycles": missing,
        "amplitude_recovery_us": amplitude_recovery * 1e6,
        "frequency_recovery_us": frequency_recovery * 1e6,
        "start_frequency_ppm": (start_frequency / F_RATED - 1) * 1e6,
        "final_frequency_ppm": (final_frequency / F_RATED - 1) * 1e6,
        "frequency_step_ppm": (final_frequency / start_frequency - 1) * 1e6,
        "trapezoid_shift_ppm": float(shift) * 1e6,
        "start_xin_v": float(np.mean(swings[before])),
        "final_xin_v": final_xin,
        "final_supply_ma": final_supply * 1e3,
        "core_off_us": core_off * 1e6,
        "core_off_floor_ma": floor * 1e3,
        "step_at_us": step_at * 1e6,
        "stop_at_us": stop * 1e6,
    }
    problems = []
    if not amplitude_held:
        problems.append(f"XIN amplitude is not back within {AMPLITUDE_BAND:.0%} of {final_xin:.4f} V over the last {1e6 * HOLD:.0f} us")
    if not frequency_held:
        problems.append(f"frequency is not within {1e6 * FREQUENCY_BAND:.0f} ppm of its final value over the last {1e6 * HOLD:.0f} us")
    return figures, rows, problems


def block_row(index, time, sums, crossings, swings, charge, step_at):
    """Time from the step, XIN amplitude, frequency less the trapezoidal shift and supply current of one block of cycles."""
    start, stop = crossings[index], crossings[index + FREQUENCY_BLOCK]
    frequency = true_frequency(time, sums, FREQUENCY_BLOCK, start, stop)
    return (
        1e6 * (0.5 * (start + stop) - step_at),
        float(np.mean(swings[index:index + FREQUENCY_BLOCK])),
        (frequency / F_RATED - 1) * 1e6,
        1e3 * float(mean_supply(time, charge, start, stop)),
    )


def write_summary(path, rows):
    with open(path, "w") as summary:
        summary.write("time_us,xin_amplitude_v,frequency_ppm,supply_ma\n")
        for row in rows:
            summary.write("{:.3f},{:.5f},{:.3f},{:.5f}\n".format(*row))


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, TABLE)
    try:
        figures, rows, problems = measure(read_table(path))
    except MeasureError as error:
        print(f"record_code_step_measure: {error}", file=sys.stderr)
        return 1
    write_summary(os.path.join(os.path.dirname(os.path.abspath(path)), SUMMARY), rows)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for problem in problems:
        print(f"record_code_step_measure: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
