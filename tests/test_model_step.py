import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_loop  # noqa: E402
import model_step  # noqa: E402
from model_step import StepError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = 16.024278e6


def arm_table(rn, reactance, current=1.06e-3, stop=2.2e-6, points=40):
    """Motional current and pin voltages whose in-phase part across the arm is rn."""
    time = np.arange(0, stop, 1 / (F * points))
    phase = 2 * math.pi * F * time + 0.3
    imot = current * np.sin(phase)
    across = current * (rn * np.sin(phase) + reactance * np.cos(phase))
    xout = 0.42 + 0.44 * np.sin(phase + 2.9)
    return {"time": time, "imot": imot, "xin": xout + across, "xout": xout}


def write_table(path, table, columns=model_step.COLUMNS):
    np.savetxt(path, np.column_stack([table[name] for name in columns]))
    return path


# NEGATIVE RESISTANCE
@pytest.mark.parametrize("rn", [80.0, 115.0])
def test_rn_of_a_known_arm(rn):
    found = model_step.negative_resistance(arm_table(rn, -1250.0))
    assert found["rn"] == pytest.approx(rn, rel=2e-3)
    assert found["imot"] == pytest.approx(1.06e-3, rel=2e-3)


def test_swapped_pins_give_the_opposite_sign():
    table = arm_table(80.0, -1250.0)
    table["xin"], table["xout"] = table["xout"], table["xin"]
    assert model_step.negative_resistance(table)["rn"] == pytest.approx(-80.0, rel=2e-3)


def test_too_few_cycles_fail():
    with pytest.raises(StepError):
        model_step.negative_resistance(arm_table(80.0, -1250.0, stop=1.2e-6))


# TABLE AND LOG
def test_table_round_trip(tmp_path):
    table = model_step.read_table(write_table(tmp_path / "step_core.dat", arm_table(80.0, -1250.0)))
    assert model_step.negative_resistance(table)["rn"] == pytest.approx(80.0, rel=2e-3)


@pytest.mark.parametrize("damage", ["columns", "garbled", "backwards", "missing"])
def test_bad_table_fails(tmp_path, damage):
    path = tmp_path / "step_core.dat"
    table = arm_table(80.0, -1250.0)
    if damage == "columns":
        write_table(path, table, model_step.COLUMNS[:3])
    elif damage == "garbled":
        lines = write_table(path, table).read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "backwards":
        table["time"] = table["time"][::-1].copy()
        write_table(path, table)
    with pytest.raises(StepError):
        model_step.read_table(path)


def test_gate_level_is_read_once():
    assert model_step.gate_level("gate_level           =  9.565400e-01 at=  1.000000e-06\n") == pytest.approx(0.95654)
    for log in ("no measure\n", "gate_level = 0.95\ngate_level = 0.95\n", "gate_level = nan\n", "gate_level = failed\n"):
        with pytest.raises(StepError):
            model_step.gate_level(log)


def test_state_gate_takes_the_vota_line():
    expression = model_step.state_gate((CASES / "model_step_state.spice").read_text())
    assert expression == "{vdd < 1.71 ? 0.739467 : vdd > 1.89 ? 0.956542 : 0.817845}"
    with pytest.raises(StepError):
        model_step.state_gate("* no state\n.ic v(xin)=0.4\n")


# CORE COMPRESSION
@pytest.fixture(scope="module")
def params(tmp_path_factory):
    path = tmp_path_factory.mktemp("params") / "params.txt"
    path.write_text((CASES / "model_params_standin.txt").read_text())
    return model_loop.read_params(path)


@pytest.mark.parametrize("eta", [0.72, 0.81])
def test_core_eta_round_trip(params, eta):
    current, amplitude = 190e-6, 0.405
    rn = model_loop.core_rn(dict(params, core_eta=eta), 128, current, amplitude)
    assert model_step.core_eta(params, current, amplitude, rn) == pytest.approx(eta, rel=1e-4)


def test_more_compression_needs_more_current(params):
    current, amplitude = 190e-6, 0.405
    assert model_loop.core_rn(dict(params, core_eta=0.75), 128, current, amplitude) \
        < model_loop.core_rn(dict(params, core_eta=1.0), 128, current, amplitude)


def test_rn_out_of_reach_fails(params):
    with pytest.raises(StepError):
        model_step.core_eta(params, 190e-6, 0.405, 5000.0)


def test_figures_read_the_current_through_the_steering(params):
    gate = 0.83
    result = model_step.figures(params, gate, arm_table(80.0, -1250.0))
    assert result["step_icore_ua"] == pytest.approx(model_loop.steering(params, 128, gate) * 1e6)
    assert result["step_xin_v"] == pytest.approx(params["xin_gain"][128] * 1.06e-3, rel=2e-3)
    assert 0.2 < result["core_eta"] < 2.0
