import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import record_code_step_measure as record  # noqa: E402
from osc_measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = 16.0e6
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 40
STEP_AT = 50e-6
STOP_AT = 400e-6
FREQUENCY_STEP = 40e-6         # share, simulated frequency after the step
FREQUENCY_TAU = 10e-6
AMPLITUDE_DIP = 0.1            # V, XIN amplitude lost at the step
AMPLITUDE_TAU = 20e-6
CORE_OFF = 30e-6
CUT_FROM, CUT_TO = 320e-6, 360e-6   # every fourth step halved here, as ngspice does around CLK edges


def table(skipped=(), decay=None, mark=True):
    """Synthetic record as the trapezoidal rule gives it: the frequency steps up and settles, XIN dips and recovers, the core is off for CORE_OFF."""
    steps = np.full(int(STOP_AT / STEP), STEP)
    uniform = np.cumsum(steps)
    cut = (uniform >= CUT_FROM) & (uniform < CUT_TO) & (np.arange(len(steps)) % 4 == 0)
    steps = np.repeat(np.where(cut, STEP / 2, STEP), np.where(cut, 2, 1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    since = np.maximum(time - STEP_AT, 0)
    after = time >= STEP_AT

    # TRAPEZOIDAL PHASE OF AN EXPONENTIAL FREQUENCY STEP
    # Each step h advances the phase by 2 atan(w h / 2) at the continuous frequency w.
    final = FREQUENCY * (1 + FREQUENCY_STEP)
    middle = 0.5 * (time[1:] + time[:-1])
    frequency = np.where(middle < STEP_AT, FREQUENCY,
                         final + (FREQUENCY - final) * np.exp(-np.maximum(middle - STEP_AT, 0) / FREQUENCY_TAU))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(np.pi * frequency * steps))))

    # XIN ENVELOPE
    if decay is None:
        amplitude = 0.4 - AMPLITUDE_DIP * np.exp(-since / AMPLITUDE_TAU) * after
    else:
        amplitude = 0.4 * np.exp(-since / decay)

    # CLK WITH WHOLE CYCLES LEFT OUT
    clk_phase = (phase + 1.0) / (2 * np.pi)
    cycle = np.floor(clk_phase)
    high = (clk_phase - cycle) < 0.5
    first = int(np.floor((STEP_AT + 5e-6) * FREQUENCY))
    for offset in skipped:
        high &= cycle != first + offset
    core = np.where((time >= STEP_AT) & (time < STEP_AT + CORE_OFF), 0.0, 0.15e-3)

    return {
        "time": time,
        "mark": (time >= STEP_AT).astype(float) if mark else np.zeros_like(time),
        "clk": 1.62 * high,
        "imot": 1e-3 * np.sin(phase),
        "xin": 0.5 + amplitude * np.sin(phase + 0.3),
        "idd": -(0.15e-3 + core),
    }


def write(path, columns):
    np.savetxt(path, np.column_stack([columns[name] for name in record.COLUMNS]), fmt="%.10e")
    return path


@pytest.mark.parametrize("skipped", [(0, 1, 80), (0, 78, 79)])
def test_gap_and_missing_cycles_in_both_orders(skipped):
    figures, _, problems = record.measure(table(skipped))
    assert problems == []
    assert figures["clk_gap_ns"] == pytest.approx(3e9 * PERIOD, abs=2.0)
    assert figures["clk_period_ns"] == pytest.approx(1e9 * PERIOD, abs=0.2)
    assert figures["missing_cycles"] == 3


def test_no_gap_reads_one_period():
    figures, _, _ = record.measure(table())
    # a square wave's edges are known to one step (1.56 ns)
    assert figures["clk_gap_ns"] == pytest.approx(1e9 * PERIOD, abs=2.0)
    assert figures["missing_cycles"] == 0


def test_recovery_frequency_and_supply():
    figures, rows, problems = record.measure(table())
    assert problems == []

    # 0.1 exp(-t / 20 us) falls below 2% of 0.4 V after 50.5 us
    assert figures["amplitude_recovery_us"] == pytest.approx(AMPLITUDE_TAU * 1e6 * math.log(AMPLITUDE_DIP / 0.008), abs=2.0)

    # a 4 us block mean of 40 ppm exp(-t / 10 us) stays below 1 ppm from 38.9 us, so the last block outside ends near 36 us
    assert 32.0 <= figures["frequency_recovery_us"] <= 40.0

    # at T/40 the trapezoidal rule reads a resonance atan(pi/40)/(pi/40) - 1 = -2048.6 ppm low, and the halved steps must not show
    assert figures["trapezoid_shift_ppm"] == pytest.approx((math.atan(math.pi / 40) / (math.pi / 40) - 1) * 1e6, abs=2.0)
    assert figures["frequency_step_ppm"] == pytest.approx(FREQUENCY_STEP * 1e6, abs=0.05)
    assert figures["final_frequency_ppm"] == pytest.approx((FREQUENCY * (1 + FREQUENCY_STEP) / record.F_RATED - 1) * 1e6, abs=0.05)
    assert figures["start_frequency_ppm"] == pytest.approx((FREQUENCY / record.F_RATED - 1) * 1e6, abs=0.05)

    assert figures["final_xin_v"] == pytest.approx(0.4, abs=0.002)
    assert figures["start_xin_v"] == pytest.approx(0.4, abs=0.002)
    assert figures["final_supply_ma"] == pytest.approx(0.30, abs=0.001)
    assert figures["core_off_us"] == pytest.approx(CORE_OFF * 1e6, abs=2.0)

    times = np.array([row[0] for row in rows])
    assert np.all(np.diff(times) > 0) and times[0] < 0 < times[-1]
    assert rows[-1][2] == pytest.approx(figures["final_frequency_ppm"], abs=0.5)


def test_envelope_that_never_recovers_fails(tmp_path):
    _, _, problems = record.measure(table(decay=350e-6))
    assert any("amplitude" in problem for problem in problems)
    assert record.main(["measure", str(write(tmp_path / "decay.dat", table(decay=350e-6)))]) == 1
    assert (tmp_path / record.SUMMARY).exists()


def test_recovered_table_passes_main(tmp_path, capsys):
    assert record.main(["measure", str(write(tmp_path / "good.dat", table()))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["missing_cycles"]) == 0
    assert (tmp_path / record.SUMMARY).read_text().startswith("time_us,xin_amplitude_v,frequency_ppm,supply_ma\n")


def test_missing_step_mark_fails():
    with pytest.raises(MeasureError):
        record.measure(table(mark=False))


def test_garbled_and_missing_tables_fail(tmp_path):
    assert record.main(["measure", str(CASES / "record_code_step_garbled.dat")]) == 1
    assert record.main(["measure", str(tmp_path / "absent.dat")]) == 1
