import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = model_params.PERIOD
OMEGA = 2 * math.pi * model_params.F_RATED


# CODE TABLE
def codes_log(skip=None, extra="", steal="1.5e-4"):
    lines = [f"full_steal isupply {steal}"]
    for code in (0, 128, 255):
        lines.append(f"anchor {code} gate {0.88 - code * 1e-5:.6g} rn 80.001 isupply {1.6e-4 + code * 1e-7:.6g} searches 1")
    for code in range(256):
        if code == skip:
            continue
        reactance = -1 / (OMEGA * (10e-12 + code * 35e-15))
        lines.append(f"code {code} gate {0.88 - code * 1e-5:.6g} rn {80 + code % 3 * 0.5} reactance {reactance:.9g} "
                     f"xin {700 - code:.6g} isupply {1.6e-4 + code * 1e-7:.6g}")
    return "\n".join(lines) + "\n" + extra


def test_code_table_known_answer():
    rows, anchors, steal = model_params.parse_codes("ngspice noise\n" + codes_log())
    table = model_params.code_table(rows, steal)
    assert table["ctot"][0] == pytest.approx(10e-12, rel=1e-6)
    assert table["ctot"][255] == pytest.approx(10e-12 + 255 * 35e-15, rel=1e-6)
    assert table["icore_code"][100] == pytest.approx((1.7e-4 - 1.5e-4) * 30 / 31, rel=1e-5)
    assert table["vg_code"][200] == pytest.approx(0.878)
    assert table["rn_code"][2] == 81.0
    assert table["xin_gain"][5] == 695
    assert [anchor[0] for anchor in anchors] == [0, 128, 255]


def test_pulling_falls_with_capacitance():
    assert model_params.pulling_ppm(10e-12) > model_params.pulling_ppm(20e-12)
    assert model_params.pulling_ppm(13.2e-12) == pytest.approx(0.0, abs=25)


@pytest.mark.parametrize("log, words", [
    (codes_log(skip=77), "codes missing"),
    (codes_log(extra="code 3 gate 0.88 rn 80 reactance -600 xin 500 isupply 1.6e-4\n"), "twice"),
    (codes_log(steal="1.5e-4x"), "unparsed line"),
    (codes_log().replace("full_steal isupply 1.5e-4\n", ""), "single full-steal"),
    (codes_log().replace("anchor 255", "anchor 254"), "anchors"),
    (codes_log().replace("gate 0.88 rn 80.0 reactance", "gate 0.88 rn nan reactance"), "unparsed line"),
    (codes_log().replace("gate 0.88 rn 80.0 reactance", "gate 0.88 rn 8e999 reactance"), "finite"),
])
def test_bad_code_table_fails(log, words):
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.parse_codes(log)


def test_inductive_code_or_reversed_current_fails():
    rows, _, steal = model_params.parse_codes(codes_log())
    gate, rn, reactance, xin, isupply = rows[9]
    rows[9] = (gate, rn, -reactance, xin, isupply)
    with pytest.raises(model_params.ParamsError, match="capacitive"):
        model_params.code_table(rows, steal)
    rows[9] = (gate, rn, reactance, xin, steal / 2)
    with pytest.raises(model_params.ParamsError, match="not positive"):
        model_params.code_table(rows, steal)


# SWEEPS
def sweep_log(codes=(0, 128, 255), points=6, swap=None):
    lines = []
    for slot, code in enumerate(codes):
        for point in range(points):
            current = 1e-4 * point ** 2
            if swap is not None and point in swap:
                current = 1e-4 * (sum(swap) - point) ** 2
            lines.append(f"sweep {slot} {point} code {code} gate {1.8 - 0.1 * point:.3g} icore {current:.6g} rn {100 * point} gm {1e-3 * point:.6g}")
    return "\n".join(lines) + "\n"


def test_sweep_known_answer():
    slots = model_params.parse_sweep(sweep_log())
    assert [code for code, _ in slots] == [0, 128, 255]
    code, points = slots[1]
    assert points[3] == (1.5, 9e-4, 300.0, 3e-3)


@pytest.mark.parametrize("log, words", [
    (sweep_log(swap=(2, 3)), "does not increase"),
    (sweep_log(codes=(0, 128)), "0 to 255"),
    (sweep_log(codes=(255, 128, 0)), "0 to 255"),
    (sweep_log().replace("sweep 1 4 ", "sweep 1 9 "), "misses a point"),
    (sweep_log().replace("sweep 2 5 code 255", "sweep 2 5 code 254"), "another code"),
    (sweep_log().replace("gm 0.003\n", "gm 0.0o3\n", 1), "unparsed line"),
    ("", "no slots"),
])
def test_bad_sweep_fails(log, words):
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.parse_sweep(log)


# OTA
def test_ota_known_answer():
    figures = model_params.parse_ota((CASES / "model_params_ota.log").read_text())
    assert figures["gm"] == pytest.approx(3.10405e-06)
    assert figures["isink"] == pytest.approx(3.73698e-07)
    assert figures["filter_r"] == pytest.approx(944150)
    assert figures["vota_low"] < figures["vota_high"]


@pytest.mark.parametrize("old, new, words", [
    (" filter_c 4.46946E-11", "", "missing: filter_c"),
    ("gm 3.10405E-06", "gm -3.10405E-06", "not positive"),
    ("vota_high 1.10213", "vota_high 0.3", "clamp"),
    ("isink 3.73698E-07", "isink 3.7e-07x", "not a number"),
])
def test_bad_ota_fails(old, new, words):
    log = (CASES / "model_params_ota.log").read_text()
    assert old in log
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.parse_ota(log.replace(old, new))


# DETECTOR
def detector_table(levels=(0.0, 0.1, 0.2, 0.38, 0.40, 0.6), level_time=1.6e-6, tau=200e-9, gain=0.8):
    """A staircase of XIN amplitudes whose detector output is gain times the amplitude less 0.3 V, following each level with tau."""
    steps = 50
    time = np.arange(int(len(levels) * level_time / PERIOD * steps)) * PERIOD / steps
    index = np.minimum((time / level_time).astype(int), len(levels) - 1)
    amplitude = np.array(levels)[index]
    xin = 0.45 + amplitude * np.sin(2 * np.pi * time / PERIOD)
    output = np.empty_like(time)
    state = gain * levels[0] - 0.3
    for position in range(len(time)):
        if position:
            state += (gain * amplitude[position] - 0.3 - state) * (1 - math.exp(-(time[position] - time[position - 1]) / tau))
        output[position] = state
    return {"time": time, "xin": xin, "vpk": 0.5 + output, "vrf": np.full_like(time, 0.5), "amplitude": amplitude}


def test_detector_known_answer():
    amplitudes, outputs, tau = model_params.detector(detector_table())
    assert amplitudes == pytest.approx([0.0, 0.1, 0.2, 0.38, 0.40, 0.6], abs=2e-3)
    assert outputs == pytest.approx([0.8 * level - 0.3 for level in (0.0, 0.1, 0.2, 0.38, 0.40, 0.6)], abs=2e-3)
    assert tau == pytest.approx(200e-9, rel=0.05)


def test_detector_time_constant_scales():
    _, _, tau = model_params.detector(detector_table(tau=100e-9))
    assert tau == pytest.approx(100e-9, rel=0.08)


def test_detector_without_small_step_fails():
    with pytest.raises(model_params.ParamsError, match="small amplitude step"):
        model_params.detector(detector_table(levels=(0.0, 0.2, 0.4, 0.6)))


def test_detector_falling_amplitudes_fail():
    with pytest.raises(model_params.ParamsError, match="does not rise"):
        model_params.detector(detector_table(levels=(0.6, 0.40, 0.38, 0.2)))


# SQUARER
def squarer_table(levels=(0.40, 0.20, 0.10, 0.05, 0.025), follows=0.08, missing=3, vdd=1.8):
    """CLK follows every level of at least follows volts, and drops missing cycles after bit 7 rises in a last, nominal level."""
    steps = 40
    level_time = 0.6e-6
    levels = tuple(levels) + (0.40,) * 4
    time = np.arange(int(len(levels) * level_time / PERIOD * steps)) * PERIOD / steps
    index = np.minimum((time / level_time).astype(int), len(levels) - 1)
    amplitude = np.array(levels)[index]
    phase = (time / PERIOD) % 1.0
    clk = np.where((phase < 0.5) & (amplitude >= follows), vdd, 0.0)
    step = (len(levels) - 4 + 0.3) * level_time
    cycle = np.floor(time / PERIOD)
    first_missing = np.ceil(step / PERIOD)
    clk[(cycle >= first_missing) & (cycle < first_missing + missing)] = 0.0
    return {"time": time, "xin": 0.45 + amplitude * np.sin(2 * np.pi * phase), "clk": clk,
            "amplitude": amplitude, "code7": np.where(time >= step, vdd, 0.0)}


def test_squarer_known_answer():
    smallest, gap = model_params.squarer(squarer_table(), 1.8)
    assert smallest == pytest.approx(0.10, abs=2e-3)
    assert gap == pytest.approx(3 * PERIOD, rel=0.02)


def test_squarer_without_missing_cycles_has_no_gap():
    smallest, gap = model_params.squarer(squarer_table(follows=0.03, missing=0), 1.8)
    assert smallest == pytest.approx(0.05, abs=2e-3)
    assert gap < 0.05 * PERIOD


def test_squarer_order_of_levels_does_not_matter():
    smallest, _ = model_params.squarer(squarer_table(levels=(0.025, 0.10, 0.05, 0.20, 0.30)), 1.8)
    assert smallest == pytest.approx(0.10, abs=2e-3)


@pytest.mark.parametrize("follows, words", [(0.5, "does not follow"), (0.01, "still follows")])
def test_squarer_without_a_limit_fails(follows, words):
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.squarer(squarer_table(follows=follows), 1.8)


def test_squarer_that_stops_fails():
    with pytest.raises(model_params.ParamsError, match="both sides"):
        model_params.squarer(squarer_table(missing=100), 1.8)


# KICK RUN
def kick_table(rate=6000.0, cycles=500, steps=50):
    time = np.arange(cycles * steps) / (model_params.F_RATED * steps)
    envelope = np.exp(rate * time)
    return {
        "time": time,
        "imot": 34e-6 * envelope * np.sin(2 * np.pi * model_params.F_RATED * time + 0.4),
        "xin": 0.6 + 0.01 * envelope * np.sin(2 * np.pi * model_params.F_RATED * time + 0.4),
        "idd": np.full_like(time, -1.1e-3),
    }


@pytest.mark.parametrize("rate", [6000.0, -2000.0, 15000.0])
def test_growth_known_answer(rate):
    figures = model_params.growth(kick_table(rate=rate))
    assert figures["growth_per_s"] == pytest.approx(rate, rel=0.01)
    assert figures["xin_end_v"] / figures["xin_start_v"] == pytest.approx(math.exp(rate * 490 * PERIOD), rel=0.02)
    assert figures["idd_a"] == pytest.approx(1.1e-3)


def test_short_kick_run_fails():
    with pytest.raises(model_params.ParamsError, match="cycles after the kick"):
        model_params.growth(kick_table(cycles=60))


def test_kick_table_with_missing_column_fails(tmp_path):
    table = kick_table()
    path = tmp_path / "kick.dat"
    np.savetxt(path, np.column_stack([table["time"], table["imot"], table["xin"]]))
    with pytest.raises(model_params.ParamsError, match="columns"):
        model_params.read_table(path, ("time", "imot", "xin", "idd"))


# PARAMETER FILE
def complete_values():
    values = {name: 1.0 for name in model_params.NAMES}
    values["ctot"] = {(code, 0): 10e-12 + code * 35e-15 for code in range(256)}
    return values


def test_parameter_lines():
    text = model_params.format_params(complete_values())
    lines = text.splitlines()
    assert "ctot 255 0 1.8925e-11" in lines
    assert lines[0] == "vdd 0 0 1"
    assert len(lines) == len(model_params.NAMES) - 1 + 256


@pytest.mark.parametrize("change, words", [
    (lambda values: values.pop("clk_gap"), "missing"),
    (lambda values: values.update(clk_delay=1.0), "unknown"),
    (lambda values: values.update(det_tau=float("nan")), "not finite"),
    (lambda values: values.update(det_amp={}), "no values"),
])
def test_bad_parameters_fail(change, words):
    values = complete_values()
    change(values)
    with pytest.raises(model_params.ParamsError, match=words):
        model_params.format_params(values)


# CODE SEARCH DECK ON THE REACTANCE STAND-IN
def standin_impedance(gm, code_high):
    """Zc of tests/cases/reactance_standin.spice at 1.8 V with the static crystal arm, as its own test computes it."""
    jw = 1j * OMEGA
    y_bit = 1 / (1 + 1 / (jw * 9e-12)) if code_high else 1 / (1 + 1e12)
    y_push = 1 / (2000 + 1 / (jw * 5e-12))
    y_between = jw * 3.2e-12 + 1e-6
    matrix = np.array([[jw * 13e-12 + y_bit + y_between, -y_between],
                       [-y_between + gm, jw * 13e-12 + y_bit + y_push + y_between]])
    v1, v2 = np.linalg.solve(matrix, np.array([1.0, -1.0]))
    return v1 - v2


def standin_gate(code_high, gmax=5e-3):
    """ATEST level at which -Re Zc is 80 ohm on the low-gm side; the stand-in's gm is gmax (1 - ATEST / 1.2)."""
    low, high = 0.0, gmax
    for _ in range(100):
        middle = (low + high) / 2
        if -standin_impedance(middle, code_high).real > 80:
            high = middle
        else:
            low = middle
    return 1.2 * (1 - high / gmax)


def test_code_search_deck_on_standin(tmp_path):
    from standin import CASES as STANDIN_CASES, KIT_TC, MACRO, KIT_CELLS, run_on_standin
    _, log = run_on_standin(tmp_path, "model_codes.sp", STANDIN_CASES / "reactance_standin.spice",
                            {"standin_gmax": 5e-3, "standin_push": 1.0}, drop=[KIT_TC, MACRO, KIT_CELLS])
    rows, anchors, _ = model_params.parse_codes(log)
    low, high = standin_gate(False), standin_gate(True)
    assert abs(low - high) > 0.01
    for code, gate, rn, _ in anchors:
        assert gate == pytest.approx(high if code >= 128 else low, abs=2e-4), log
        assert rn == pytest.approx(80, abs=0.02)
    assert rows[100][0] == pytest.approx(low + (high - low) * 4 / 32, abs=2e-4)
    assert rows[200][0] == pytest.approx(high, abs=2e-4)
    gm = 5e-3 * (1 - rows[100][0] / 1.2)
    assert rows[100][2] == pytest.approx(standin_impedance(gm, False).imag, rel=1e-3)
    assert rows[100][1] == pytest.approx(-standin_impedance(gm, False).real, rel=1e-3)


def test_detector_output_extrapolates_an_unsettled_level():
    table = detector_table(level_time=0.8e-6, tau=300e-9)
    _, outputs, _ = model_params.detector(table)
    window = (table["time"] > 0.8e-6 * 6 - PERIOD) & (table["time"] <= 0.8e-6 * 6 - PERIOD / 50)
    last_cycle = float(np.mean(table["vpk"][window] - 0.5))
    assert abs(last_cycle - (0.8 * 0.6 - 0.3)) > 0.01
    assert outputs[-1] == pytest.approx(0.8 * 0.6 - 0.3, abs=1e-3)
