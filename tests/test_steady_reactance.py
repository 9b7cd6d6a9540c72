import math
import re

import numpy as np
import pytest

from standin import CASES, KIT_TC, MACRO, KIT_CELLS, run_on_standin

STANDIN = CASES / "reactance_standin.spice"

F_RATED = 16.024278e6
F_SERIES = 1 / (2 * math.pi * math.sqrt(14.1e-3 * 7e-15))
OMEGA = 2 * math.pi * F_RATED


# KNOWN ANSWER
def impedance(gm, code_high, vdd, push):
    """Zc between the pins of the stand-in with benches/xtal.spice's static arm, for 1 A into XIN and out of XOUT."""
    jw = 1j * OMEGA
    bit = 9e-12 if code_high else 0.0
    y_bit = 1 / (1 + 1 / (jw * bit)) if bit else 1 / (1 + 1e12)
    y_push = 1 / (2000 + push * 1000 * (vdd - 1.8) + 1 / (jw * 5e-12))
    y_between = jw * 3.2e-12 + 1e-6
    y_in = jw * 13e-12 + y_bit
    y_out = jw * 13e-12 + y_bit + y_push
    # nodal equations: [I, -I] = Y [V1, V2], with gm V1 leaving XOUT
    matrix = np.array([[y_in + y_between, -y_between], [-y_between + gm, y_out + y_between]])
    v1, v2 = np.linalg.solve(matrix, np.array([1.0, -1.0]))
    return v1 - v2


def steady_ppm(code_high, vdd, push, gmax):
    """Pulling in ppm at the smallest transconductance whose -Re Zc is 80 ohm."""
    low, high = 0.0, gmax
    for _ in range(200):
        middle = (low + high) / 2
        if -impedance(middle, code_high, vdd, push).real > 80:
            high = middle
        else:
            low = middle
    ctotal = -1 / (OMEGA * impedance(high, code_high, vdd, push).imag)
    return (F_SERIES * (1 + 7e-15 / (2 * ctotal)) / F_RATED - 1) * 1e6


# DECKS
def run_bench(tmp_path, bench, gmax=5e-3, push=1.0, vdd=1.8, drop_cases=False):
    """The committed bench with the stand-in in place of the macro and the standard cells."""
    def without_cases(text):
        return re.sub(r"\.control\nlet case_code.*?\.endc\n", "", text, count=1, flags=re.S) if drop_cases else text
    params = {"standin_gmax": gmax, "standin_push": push}
    return run_on_standin(tmp_path, f"{bench}.sp", STANDIN, params, drop=[KIT_TC, MACRO, KIT_CELLS], edit=without_cases, vdd=vdd)


def test_trim_reads_the_pulling_at_both_codes(tmp_path):
    figures, log = run_bench(tmp_path, "trim")
    assert figures["up_ppm"] == pytest.approx(steady_ppm(False, 1.8, 1.0, 5e-3), abs=0.05), log
    assert figures["down_ppm"] == pytest.approx(-steady_ppm(True, 1.8, 1.0, 5e-3), abs=0.05), log
    assert figures["up_ppm"] > 0 and figures["down_ppm"] > 0


@pytest.mark.parametrize("push", [1.0, -1.0])
def test_pushing_is_the_spread_whichever_way_the_supply_pulls(tmp_path, push):
    figures, log = run_bench(tmp_path, "pushing", push=push)
    expected = [steady_ppm(True, vdd, push, 5e-3) for vdd in (1.62, 1.80, 1.98)]
    assert figures["pushing_ppm"] == pytest.approx(max(expected) - min(expected), abs=0.05), log
    assert figures["pushing_ppm"] > 1.0


def test_no_figure_when_the_core_never_reaches_the_crystal_loss(tmp_path):
    figures, log = run_bench(tmp_path, "trim", gmax=1e-5)
    assert "up_ppm" not in figures and "down_ppm" not in figures
    assert "never reaches" in log


def test_no_figure_without_cases(tmp_path):
    figures, _ = run_bench(tmp_path, "pushing", drop_cases=True)
    assert "pushing_ppm" not in figures
