import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import record_startup_measure  # noqa: E402

SCRIPT = ROOT / "benches" / "record_startup_measure.py"
FREQUENCY = 4.0e6          # lower than the crystal's, to keep the tables small
POINTS = 32                # samples per cycle
XIN_FINAL = 0.40           # V
IMOT_FINAL = 1.3e-3        # A
PEAK_AT = 100e-6           # s


def envelope_shape(time, overshoot, decay, ring=0.0):
    """Linear rise from 10% to the peak, then an exponential fall to 1 with an optional lasting ring."""
    rise = 0.1 + (1 + overshoot - 0.1) * time / PEAK_AT
    fall = 1 + overshoot * np.exp(-(time - PEAK_AT) / decay)
    return np.where(time < PEAK_AT, rise, fall) * (1 + ring * np.sin(2 * np.pi * time / 50e-6))


def approach_shape(time, overshoot, decay, ring=0.0):
    """Exponential approach from below at the fastest decay rate, 20% short at the start."""
    return 1 - 0.2 * np.exp(-time * record_startup_measure.FASTEST_DECAY)


def synthetic(overshoot=0.25, decay=100e-6, stop=1.0e-3, ring=0.0, shape_of=envelope_shape):
    time = np.arange(int(stop * FREQUENCY * POINTS)) / (FREQUENCY * POINTS)
    shape = shape_of(time, overshoot, decay, ring)
    phase = 2 * np.pi * FREQUENCY * time
    supply = 0.5e-3 + 2.0e-3 * np.exp(-time / 10e-6)
    return {
        "time": time,
        "imot": IMOT_FINAL * shape * np.sin(phase + 0.3),
        "xin": 0.7 - 0.05 * time / stop + XIN_FINAL * shape * np.sin(phase - 1.2),
        "idd": -supply,
    }


def write(path, table):
    np.savetxt(path, np.column_stack([table[name] for name in record_startup_measure.COLUMNS]))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def expected(overshoot, decay):
    return {
        "startup_us": PEAK_AT * (0.9 - 0.1) / (1 + overshoot - 0.1) * 1e6,
        "settle_us": (PEAK_AT + decay * math.log(overshoot / record_startup_measure.BAND)) * 1e6,
        "peak_xin_v": XIN_FINAL * (1 + overshoot),
        "peak_drive_uw": 0.5 * 80 * (IMOT_FINAL * (1 + overshoot)) ** 2 * 1e6,
    }


# KNOWN ANSWERS
@pytest.mark.parametrize("overshoot,decay", [(0.25, 100e-6), (0.06, 60e-6), (0.50, 50e-6)])
def test_known_overshoot_and_settling(overshoot, decay):
    envelope = record_startup_measure.transistor_envelope(synthetic(overshoot, decay))
    figures, problem = record_startup_measure.figures(envelope)
    answer = expected(overshoot, decay)
    assert problem is None
    assert figures["overshoot_pct"] == pytest.approx(100 * overshoot, abs=0.05 * 100 * overshoot)
    assert figures["final_xin_v"] == pytest.approx(XIN_FINAL, rel=0.005)
    assert figures["peak_xin_v"] == pytest.approx(answer["peak_xin_v"], rel=0.02)
    assert figures["settle_us"] == pytest.approx(answer["settle_us"], abs=5.0)
    assert figures["startup_us"] == pytest.approx(answer["startup_us"], abs=2.0)
    assert figures["peak_drive_uw"] == pytest.approx(answer["peak_drive_uw"], rel=0.05)
    assert figures["final_drive_uw"] == pytest.approx(0.5 * 80 * IMOT_FINAL ** 2 * 1e6, rel=0.01)


def test_supply_current_at_start_and_end_and_its_sign():
    figures, _ = record_startup_measure.figures(record_startup_measure.transistor_envelope(synthetic()))
    start = 0.5 + 2.0 * (10 / 20) * (1 - math.exp(-2))
    assert figures["supply_startup_ma"] == pytest.approx(start, rel=0.02)
    assert figures["supply_final_ma"] == pytest.approx(0.5, rel=0.01)


def test_a_slower_decay_settles_later():
    fast, _ = record_startup_measure.figures(record_startup_measure.transistor_envelope(synthetic(decay=50e-6)))
    slow, _ = record_startup_measure.figures(record_startup_measure.transistor_envelope(synthetic(decay=100e-6)))
    assert slow["settle_us"] - PEAK_AT * 1e6 == pytest.approx(2 * (fast["settle_us"] - PEAK_AT * 1e6), rel=0.05)


def test_a_slow_approach_is_timed_against_the_level_it_approaches():
    envelope = record_startup_measure.transistor_envelope(synthetic(shape_of=approach_shape))
    figures, problem = record_startup_measure.figures(envelope)
    assert problem is None
    assert figures["final_xin_v"] < 0.99 * XIN_FINAL
    settle = math.log(0.2 / record_startup_measure.BAND) / record_startup_measure.FASTEST_DECAY
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=20.0)


def test_script_prints_figures_and_writes_a_small_csv(tmp_path):
    result = run(write(tmp_path / "record_startup.dat", synthetic()))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["overshoot_pct"] == pytest.approx(25.0, abs=1.0)
    assert figures["settle_us"] == pytest.approx(expected(0.25, 100e-6)["settle_us"], abs=5.0)
    rows = np.loadtxt(tmp_path / "startup.csv", delimiter=",", skiprows=1, ndmin=2)
    header = (tmp_path / "startup.csv").read_text().splitlines()[0]
    assert header == "time_us,xin_amplitude_v,drive_uw,supply_ma"
    cycles = int(1.0e-3 * FREQUENCY)
    assert len(rows) == cycles // (record_startup_measure.BLOCK * record_startup_measure.CSV_POINTS)
    assert rows[-1, 1] == pytest.approx(XIN_FINAL, rel=0.01)
    assert np.all(np.diff(rows[:, 0]) > 0)


# RUNS THAT DO NOT SETTLE
def test_a_decay_still_running_at_the_end_fails_without_a_settle_figure(tmp_path):
    result = run(write(tmp_path / "record_startup.dat", synthetic(decay=400e-6)))
    assert result.returncode != 0
    assert "not settled" in result.stderr
    assert "settle_us" not in result.stdout
    assert "overshoot_pct" in result.stdout
    assert (tmp_path / "startup.csv").exists()


def test_a_lasting_ring_fails_without_a_settle_figure():
    envelope = record_startup_measure.transistor_envelope(synthetic(ring=0.05))
    figures, problem = record_startup_measure.figures(envelope)
    assert problem and "last" in problem
    assert "settle_us" not in figures


def test_a_run_shorter_than_the_final_span_fails():
    with pytest.raises(record_startup_measure.MeasureError):
        record_startup_measure.figures(record_startup_measure.transistor_envelope(synthetic(stop=0.3e-3)))


# BROKEN INPUTS
def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "record_startup.dat", synthetic())
    lines = path.read_text().splitlines()
    lines[5000] = "1.2e-06 nan 0.7 -0.0005"
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "not numbers" in result.stderr


def test_table_with_a_missing_column_fails(tmp_path):
    table = synthetic()
    path = tmp_path / "record_startup.dat"
    np.savetxt(path, np.column_stack([table["time"], table["imot"], table["xin"]]))
    result = run(path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_table_cut_short_fails(tmp_path):
    path = write(tmp_path / "record_startup.dat", synthetic(stop=50e-6))
    result = run(path)
    assert result.returncode != 0


# MODEL TRACE
def model_log(overshoot=0.25, decay=100e-6, stop=2e-3, finished=True):
    time = np.arange(0.0, stop + 0.5e-6, 1e-6)
    shape = envelope_shape(time, overshoot, decay)
    lines = []
    for instant, value in zip(time, shape):
        lines.append(f"startup_xin {instant:.6e} {XIN_FINAL * value:.9e}")
        lines.append(f"startup_drive {instant:.6e} {0.5 * 80 * (IMOT_FINAL * value) ** 2:.9e}")
    if finished:
        lines.append("done 1")
    return "\n".join(lines) + "\n"


def test_model_trace_known_answers(tmp_path):
    path = tmp_path / "model_startup.log"
    path.write_text(model_log())
    result = run("--model", path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    answer = expected(0.25, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(25.0, abs=0.2)
    assert figures["settle_us"] == pytest.approx(answer["settle_us"], abs=2.0)
    assert figures["startup_us"] == pytest.approx(answer["startup_us"], abs=1.0)
    assert "supply_final_ma" not in figures
    assert (tmp_path / "model_startup.csv").read_text().startswith("time_us,xin_amplitude_v,drive_uw\n")


def test_model_trace_cut_short_fails(tmp_path):
    path = tmp_path / "model_startup.log"
    path.write_text(model_log(finished=False))
    result = run("--model", path)
    assert result.returncode != 0
    assert "did not reach its end" in result.stderr


def test_model_trace_garbled_fails(tmp_path):
    path = tmp_path / "model_startup.log"
    path.write_text(model_log().replace("startup_xin 1.000000e-05", "startup_xin 1.0e-05 x", 1))
    result = run("--model", path)
    assert result.returncode != 0
    assert "garbled" in result.stderr
