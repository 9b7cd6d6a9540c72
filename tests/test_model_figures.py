import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_figures  # noqa: E402
import model_loop  # noqa: E402
from model_figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "model_params_standin.txt"


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    path = tmp_path_factory.mktemp("standin") / "params.txt"
    path.write_text(STANDIN.read_text())
    return path


def second_order(zeta, natural, step, stop=400e-6, every=0.5e-6):
    """Envelope of 1 before time 0 and a second-order answer to a step after it."""
    time = np.arange(-50e-6, stop, every)
    after = np.clip(time, 0.0, None)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta ** 2)
        response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    else:
        response = 1 - np.exp(-after / 20e-6)
    return time, 1e-3 * (1 + step * response)


# GROWTH FIT
def test_growth_of_a_pure_exponential():
    time = np.arange(0, 31.2e-6, 0.25e-6)
    assert model_figures.growth_rate(time + 5e-6, 34e-6 * np.exp(13000.0 * time)) == pytest.approx(13000.0, rel=1e-6)
    assert model_figures.growth_rate(time, 34e-6 * np.exp(-2837.0 * time)) == pytest.approx(-2837.0, rel=1e-6)


def test_growth_without_amplitude_fails():
    time = np.arange(0, 31.2e-6, 0.25e-6)
    with pytest.raises(FigureError):
        model_figures.growth_rate(time, np.zeros_like(time))


# STEP
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_peak_of_a_known_second_order_loop(sign):
    zeta, natural = 0.5, 2 * math.pi * 10e3
    time, level = second_order(zeta, natural, sign * 0.01)
    figures = model_figures.step_figures(time, level)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert figures["step_turn"] == 1
    assert figures["step_peak_pct"] == pytest.approx(sign * (1 + overshoot), abs=0.005)
    assert figures["step_peak_us"] == pytest.approx(math.pi / (natural * math.sqrt(1 - zeta ** 2)) * 1e6, abs=0.6)
    assert figures["step_final_pct"] == pytest.approx(sign * 1.0, abs=0.005)


def test_step_without_a_turn_reports_none():
    time, level = second_order(1.5, 0.0, 0.01)
    figures = model_figures.step_figures(time, level)
    assert figures["step_turn"] == 0 and figures["step_peak_pct"] == 0 and figures["step_peak_us"] == 0


def test_step_that_does_not_move_fails():
    time, level = second_order(0.5, 2 * math.pi * 10e3, 0.0)
    with pytest.raises(FigureError):
        model_figures.step_figures(time, level)


# START-UP
def startup_trace(bumps, rate=14000.0, final=0.41):
    """Growth from 1 uV at a known rate, then bumps of given heights that decay with 100 us."""
    time = np.arange(0, 3e-3, 1e-6)
    xin = 1e-6 * np.exp(rate * time)
    top = math.log(final / 1e-6) / rate
    xin[time >= top] = final
    for start, height in bumps:
        later = time >= start
        xin[later] += final * height * np.exp(-(time[later] - start) / 100e-6)
    return time, xin, top


def test_startup_time_overshoot_and_settling():
    time, xin, top = startup_trace([(1.0e-3, 0.10)])
    figures = model_figures.startup_figures(time, xin, 0.5 * 80 * (xin / 324.0) ** 2)
    assert figures["startup_ms"] == pytest.approx((top - math.log(1 / 0.9) / 14000.0) * 1e3, abs=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.05)
    assert figures["settle_ms"] == pytest.approx((1.0e-3 + 100e-6 * math.log(5)) * 1e3, abs=2e-3)
    assert figures["startup_peak_xin_v"] == pytest.approx(0.451, abs=1e-3)
    assert figures["startup_peak_drive_uw"] == pytest.approx(0.5 * 80 * (0.451 / 324.0) ** 2 * 1e6, rel=1e-2)


@pytest.mark.parametrize("bumps", [[(1.0e-3, 0.10), (1.6e-3, 0.05)], [(1.0e-3, 0.05), (1.6e-3, 0.10)]])
def test_startup_takes_the_higher_peak_in_either_order(bumps):
    time, xin, _ = startup_trace(bumps)
    figures = model_figures.startup_figures(time, xin, xin)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["settle_ms"] == pytest.approx((1.6e-3 + 100e-6 * math.log(bumps[1][1] / 0.02)) * 1e3, abs=5e-3)


def test_startup_that_has_not_settled_fails():
    time, xin, _ = startup_trace([(2.9e-3, 0.10)])
    with pytest.raises(FigureError):
        model_figures.startup_figures(time, xin, xin)


# PHASE MARGIN
def test_phase_margin_of_an_integrator_and_a_pole():
    pole, gain = 2 * math.pi * 20e3, 2 * math.pi * 10e3
    frequencies = np.logspace(0, 8, 4001)
    s = 2j * math.pi * frequencies
    margin, crossover = model_loop.phase_margin(frequencies, gain / (s * (1 + s / pole)))
    # |L| = 1 where w^2 (1 + w^2 / p^2) = K^2
    omega = math.sqrt((-pole ** 2 + math.sqrt(pole ** 4 + 4 * gain ** 2 * pole ** 2)) / 2)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega / pole)), abs=0.05)


def test_loop_at_the_standin_steady_point(standin):
    params = model_loop.read_params(standin)
    point = {"xin_amp": 0.4093007496, "icore": 1.432407451e-04, "vota": 0.8348269839}
    terms = model_loop.loop_terms(params, 128, point)
    assert terms["rn_ohm"] == pytest.approx(80.0, abs=0.5)
    assert terms["steer"] < 0 and terms["current_gain"] > 0 and terms["pole"] < 0
    on_clamp = dict(point, vota=params["vota_low"])
    with pytest.raises(model_loop.ParamsError):
        model_loop.loop_terms(params, 128, on_clamp)


# TESTBENCH OUTPUT
def test_output_parses():
    scalars, traces = model_figures.parse("kick_span_s 3.1e-05\nkick_motional 0 1e-5\nkick_motional 2.5e-7 1.1e-5\ndone 1\n")
    assert scalars["kick_span_s"] == 3.1e-5 and traces["kick_motional"].shape == (2, 2)


@pytest.mark.parametrize("text", [
    (CASES / "model_figures_garbled.txt").read_text(),
    "steady_xin_code0 4.1e-01\n",
    "steady_xin_code0 4.1e-01\nsteady_xin_code0 4.2e-01\ndone 1\n",
    "steady_volts_code0 4.1e-01\ndone 1\n",
    "steady_xin_code0 4.1e-01 7\ndone 1\n",
    "steady_xin_code0 nan\ndone 1\n",
    "kick_motional 1e-6 1e-5\nkick_motional 0 1e-5\ndone 1\n",
])
def test_garbled_or_short_output_fails(text):
    with pytest.raises(FigureError):
        model_figures.parse(text)


def test_missing_name_fails():
    with pytest.raises(FigureError):
        model_figures.need({"steady_xin_code0": 0.41}, "steady_xin_code128")


# PARAMETER FILE
def edited(tmp_path, edit):
    lines = (STANDIN.read_text()).splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


BAD_FILES = {
    "missing": lambda lines: [line for line in lines if not line.startswith("rm ")],
    "garbled": lambda lines: [line.replace("80", "8O") if line.startswith("rm ") else line for line in lines],
    "duplicate": lambda lines: lines + ["ota_gm 0 0 20e-6"],
    "unknown": lambda lines: lines + ["ota_gain 0 0 40"],
    "short": lambda lines: lines + ["ota_gm 0 0"],
    "missing_code": lambda lines: [line for line in lines if not line.startswith("ctot 77 ")],
    "missing_eta": lambda lines: [line for line in lines if not line.startswith("core_eta ")],
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_python_reader_rejects_a_bad_file(tmp_path, name):
    with pytest.raises(model_loop.ParamsError):
        model_loop.read_params(edited(tmp_path, BAD_FILES[name]))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in model_figures.SOURCES], check=True)
    return binary


def run_model(binary, *arguments):
    return subprocess.run(["vvp", "-n", str(binary), "+case=kick", *arguments], capture_output=True, text=True, timeout=60, check=False)


@pytest.mark.parametrize("name", ["missing", "garbled", "duplicate", "unknown", "missing_eta"])
def test_model_stops_on_a_bad_file(tmp_path, compiled, name):
    run = run_model(compiled, f"+params={edited(tmp_path, BAD_FILES[name])}")
    assert run.returncode != 0 and "FATAL" in run.stdout + run.stderr
    assert "done 1" not in run.stdout


def test_model_stops_without_params(compiled):
    run = run_model(compiled)
    assert run.returncode != 0 and "needs +params" in run.stdout + run.stderr


def test_model_runs_on_the_standin(compiled, standin):
    run = run_model(compiled, f"+params={standin}", "+start_amp=10e-3")
    assert run.returncode == 0
    _, traces = model_figures.parse(run.stdout)
    trace = traces["kick_motional"]
    assert trace[0, 1] * 324.2 == pytest.approx(10e-3, rel=0.03)
    assert model_figures.growth_rate(trace[:, 0], trace[:, 1]) == pytest.approx(20300, rel=0.05)


def test_core_eta_leaves_small_signals_alone(standin):
    params = model_loop.read_params(standin)
    current = 143e-6
    small = [model_loop.core_rn(dict(params, core_eta=eta), 128, current, 1e-4) for eta in (0.7, 1.0)]
    large = [model_loop.core_rn(dict(params, core_eta=eta), 128, current, 0.41) for eta in (0.7, 1.0)]
    assert small[0] == pytest.approx(small[1], rel=1e-3)
    assert large[0] / large[1] == pytest.approx(0.7, rel=0.05)
