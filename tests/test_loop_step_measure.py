import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_step_measure  # noqa: E402

SCRIPT = ROOT / "benches" / "loop_step_measure.py"
FREQUENCY = 16.0e6


def synthetic(zeta, period=30e-6, step=0.01, sign=1.0, stop=130e-6, steps=32):
    """A 16 MHz crystal current whose envelope answers a VREF step at 20 us as a second-order loop of known damping."""
    time = np.arange(int(stop * FREQUENCY * steps)) / (FREQUENCY * steps)
    after = np.clip(time - loop_step_measure.STEP_AT, 0.0, None)
    if zeta < 1:
        damped = 2 * math.pi / period
        natural = damped / math.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    else:
        response = 1 - np.exp(-after / 10e-6)
    envelope = 1.0e-3 * (1 + sign * step * response)
    vref = np.where(time < loop_step_measure.STEP_AT, 1.20, 1.20 * (1 + sign * step))
    return {"time": time, "imot": envelope * np.sin(2 * np.pi * FREQUENCY * time + 0.4), "vref": vref}


def write(path, table):
    np.savetxt(path, np.column_stack([table[name] for name in loop_step_measure.COLUMNS]))
    return path


# KNOWN ANSWERS
@pytest.mark.parametrize("zeta", [0.06, 0.2, 0.35])
def test_damping_and_period_of_a_known_ring(zeta):
    figures = loop_step_measure.measure(synthetic(zeta))
    assert figures["damping_ratio"] == pytest.approx(zeta, abs=0.02)
    assert figures["ring_period_us"] == pytest.approx(30.0, rel=0.05)
    assert figures["vref_step_pct"] == pytest.approx(1.0, rel=1e-3)
    if zeta >= 0.2:
        assert figures["final_pct"] == pytest.approx(1.0, abs=0.05)


def test_first_peak_of_a_known_ring():
    zeta = 0.2
    figures = loop_step_measure.measure(synthetic(zeta))
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["first_peak_us"] == pytest.approx(15.0, abs=1.0)
    assert figures["first_peak_pct"] == pytest.approx(1.0 + overshoot, rel=0.02)


def test_a_step_down_reads_the_same_damping_and_a_negative_peak():
    up = loop_step_measure.measure(synthetic(0.2))
    down = loop_step_measure.measure(synthetic(0.2, sign=-1.0))
    assert down["damping_ratio"] == pytest.approx(up["damping_ratio"], abs=0.01)
    assert down["first_peak_pct"] == pytest.approx(-up["first_peak_pct"], rel=0.01)
    assert down["vref_step_pct"] < 0


def test_a_shorter_period_is_read_as_shorter():
    slow = loop_step_measure.measure(synthetic(0.1, period=40e-6))
    fast = loop_step_measure.measure(synthetic(0.1, period=20e-6))
    assert slow["ring_period_us"] == pytest.approx(40.0, rel=0.05)
    assert fast["ring_period_us"] == pytest.approx(20.0, rel=0.05)


def test_a_response_without_ring_gives_no_damping_figure(tmp_path):
    figures = loop_step_measure.measure(synthetic(1.5))
    assert figures["swings"] == 0
    assert figures["ring_ratio"] == 0.0
    assert figures["final_pct"] == pytest.approx(1.0, abs=0.05)
    assert "damping_ratio" not in figures
    result = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path / "loop_step.dat", synthetic(1.5)))], capture_output=True, text=True)
    assert result.returncode == 0
    assert "damping_ratio" not in result.stdout
    assert "no damping figure" in result.stdout


def test_script_prints_the_damping(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path / "loop_step.dat", synthetic(0.2)))], capture_output=True, text=True)
    assert result.returncode == 0
    value = float(result.stdout.split("damping_ratio = ")[1].split()[0])
    assert value == pytest.approx(0.2, abs=0.02)


# INPUTS THAT MUST FAIL
def test_no_vref_step_fails():
    table = synthetic(0.2)
    table["vref"] = np.full_like(table["vref"], 1.20)
    with pytest.raises(loop_step_measure.MeasureError):
        loop_step_measure.measure(table)


def test_a_table_that_ends_before_the_settling_fails():
    with pytest.raises(loop_step_measure.MeasureError):
        loop_step_measure.measure(synthetic(0.2, stop=40e-6))


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.dat")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "damping_ratio" not in result.stdout


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "loop_step.dat"
    path.write_text("0 1e-3 1.2\n1e-9 nan\nnot a number\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 1


def test_wrong_column_count_fails(tmp_path):
    table = synthetic(0.2)
    path = tmp_path / "loop_step.dat"
    np.savetxt(path, np.column_stack([table["time"], table["imot"]]))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 1
