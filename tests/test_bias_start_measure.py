import math

import pytest

from standin import CASES, KIT_TC, CORE, run_on_standin

STANDIN = CASES / "bias_start_standin.spice"
FAST_RAMP = 1e-6
SLOW_RAMP = 1000e-6
LAG = 1e-6


def expected_us(on, ramp):
    """Settling after VDD reaches 98%: the stand-in turns on at on * vdd, then its lag enters the band."""
    return max(0.0, (on - 0.98) * ramp + LAG * math.log(10)) * 1e6


def run_bias_start(tmp_path, on, tau=LAG, current=5e-6, wobble=0):
    """The committed bias_start deck with the stand-in core in place of the cells and models."""
    params = {"standin_on": on, "standin_tau": tau, "standin_current": current, "standin_wobble": wobble}
    return run_on_standin(tmp_path, "bias_start.sp", STANDIN, params, drop=[KIT_TC, CORE], timeout=600)


def test_worst_case_is_the_slow_ramp(tmp_path):
    figures, log = run_bias_start(tmp_path, on=0.99)
    assert figures["settle_fast_us"] == pytest.approx(expected_us(0.99, FAST_RAMP), abs=0.1), log
    assert figures["settle_slow_us"] == pytest.approx(expected_us(0.99, SLOW_RAMP), abs=0.1), log
    assert figures["settle_en_us"] == pytest.approx(LAG * math.log(10) * 1e6, abs=0.1), log
    assert figures["settle_us"] == figures["settle_slow_us"]


def test_worst_case_is_the_enable_toggle(tmp_path):
    figures, log = run_bias_start(tmp_path, on=0.90)
    assert figures["settle_fast_us"] == pytest.approx(expected_us(0.90, FAST_RAMP), abs=0.1), log
    assert figures["settle_slow_us"] == 0, log
    assert figures["settle_en_us"] == pytest.approx(LAG * math.log(10) * 1e6, abs=0.1), log
    assert figures["settle_us"] == figures["settle_en_us"]
    assert figures["settle_en_us"] > figures["settle_fast_us"]


def test_no_figure_from_a_current_still_moving(tmp_path):
    figures, log = run_bias_start(tmp_path, on=0.99, wobble=0.5)
    assert "settle_us" not in figures
    assert "still moving" in log


def test_no_figure_without_current(tmp_path):
    figures, _ = run_bias_start(tmp_path, on=0.99, current=0)
    assert "settle_us" not in figures
