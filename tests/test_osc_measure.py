import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import osc_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECAY_AT_2LM = osc_measure.RM / (2 * osc_measure.LM)


def synthetic(offset_ppm=0.0, rate=0.0, amplitude=0.40, cycles=520, steps=64, duty=0.5):
    """A crystal current and XIN sine of known frequency and envelope, with a CLK square wave locked to it."""
    frequency = osc_measure.F_RATED * (1 + offset_ppm * 1e-6)
    time = np.arange(cycles * steps) / (frequency * steps)
    phase = (frequency * time) % 1.0
    envelope = np.exp(rate * time)
    return {
        "time": time,
        "clk": np.where(phase < duty, 1.8, 0.0),
        "imot": 0.9e-3 * envelope * np.sin(2 * np.pi * frequency * time + 0.3),
        "xin": 0.45 + amplitude * envelope * np.sin(2 * np.pi * frequency * time + 0.3),
        "idd": -(0.30e-3 + 0.05e-3 * np.sin(4 * np.pi * frequency * time)),
    }


def write(path, table):
    np.savetxt(path, np.column_stack([table[name] for name in osc_measure.COLUMNS]))
    return path


# KNOWN ANSWERS
def test_sustained_oscillation_gives_its_frequency_error():
    figures = osc_measure.measure(synthetic(offset_ppm=37.0))
    assert figures["freq_error_ppm"] == pytest.approx(37.0, abs=0.2)
    assert figures["idd_ma"] == pytest.approx(0.30, rel=1e-3)
    assert figures["xin_amplitude_v"] == pytest.approx(0.40, rel=2e-3)
    assert abs(figures["envelope_rate_per_s"]) < 20
    assert osc_measure.verdict(figures) == []


def test_drive_is_rm_times_the_mean_square_current():
    figures = osc_measure.measure(synthetic())
    assert figures["drive_uw"] == pytest.approx(osc_measure.RM * 0.9e-3 ** 2 / 2 * 1e6, rel=2e-3)
    doubled = synthetic()
    doubled["imot"] = 2 * doubled["imot"]
    assert osc_measure.measure(doubled)["drive_uw"] == pytest.approx(4 * figures["drive_uw"], rel=1e-3)


def test_amplitude_ignores_a_drifting_mean():
    table = synthetic()
    table["xin"] = table["xin"] - 2e4 * table["time"]
    assert osc_measure.measure(table)["xin_amplitude_v"] == pytest.approx(0.40, rel=5e-3)


def test_error_is_a_magnitude_on_both_sides():
    above = osc_measure.measure(synthetic(offset_ppm=37.0))["freq_error_ppm"]
    below = osc_measure.measure(synthetic(offset_ppm=-37.0))["freq_error_ppm"]
    assert above == pytest.approx(below, abs=0.2)


def test_frequency_counts_rising_edges_only():
    narrow = osc_measure.measure(synthetic(offset_ppm=12.0, duty=0.3))
    assert narrow["freq_error_ppm"] == pytest.approx(12.0, abs=0.2)
    edges = osc_measure.rising_edges(np.array([0.0, 1.0, 2.0, 3.0, 4.0]), np.array([0.0, 1.0, 0.0, 1.0, 0.0]), 0.5)
    assert list(edges) == [0.5, 2.5]


def test_decay_at_rm_over_2lm_gives_no_figure():
    figures = osc_measure.measure(synthetic(rate=-DECAY_AT_2LM))
    assert figures["envelope_rate_per_s"] == pytest.approx(-DECAY_AT_2LM, rel=0.02)
    assert any("decays" in reason for reason in osc_measure.verdict(figures))


def test_growth_is_not_taken_for_regulation():
    figures = osc_measure.measure(synthetic(rate=DECAY_AT_2LM))
    assert figures["envelope_rate_per_s"] == pytest.approx(DECAY_AT_2LM, rel=0.02)
    reasons = osc_measure.verdict(figures)
    assert reasons and not any("decays" in reason for reason in reasons)


def test_slow_decay_passes_the_decay_gate_but_not_the_settling_gate():
    figures = osc_measure.measure(synthetic(rate=-1000.0))
    reasons = osc_measure.verdict(figures)
    assert not any("decays" in reason for reason in reasons)
    assert any("still moves" in reason for reason in reasons)


def test_amplitude_outside_its_window_gives_no_figure():
    for amplitude in (0.29, 0.51):
        reasons = osc_measure.verdict(osc_measure.measure(synthetic(amplitude=amplitude)))
        assert any("amplitude" in reason for reason in reasons)


def test_a_figure_that_is_not_a_number_gives_no_figure():
    figures = osc_measure.measure(synthetic())
    figures["xin_amplitude_v"] = float("nan")
    assert any("not a number" in reason for reason in osc_measure.verdict(figures))


def test_too_short_a_run_fails():
    with pytest.raises(osc_measure.MeasureError):
        osc_measure.measure(synthetic(cycles=300))


# COMMAND LINE
def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "osc_measure.py"), str(path)],
                          capture_output=True, text=True, check=False)


def test_command_prints_the_figure_for_a_good_run(tmp_path):
    result = run(write(tmp_path / "osc.dat", synthetic(offset_ppm=-25.0)))
    assert result.returncode == 0
    assert "freq_error_ppm = 25." in result.stdout


def test_command_withholds_the_figure_for_a_dying_run(tmp_path):
    result = run(write(tmp_path / "osc.dat", synthetic(rate=-DECAY_AT_2LM)))
    assert result.returncode == 0
    assert "freq_error_ppm" not in result.stdout
    assert "idd_ma" in result.stdout


def test_missing_table_fails(tmp_path):
    assert run(tmp_path / "absent.dat").returncode != 0


def test_garbled_table_fails():
    result = run(CASES / "osc_garbled.dat")
    assert result.returncode != 0
    assert "freq_error_ppm" not in result.stdout
