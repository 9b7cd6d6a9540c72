import math
import re

import pytest

from standin import CASES, KIT_TC, MACRO, KIT_CELLS, run_on_standin

STANDIN = CASES / "xin_settle_standin.spice"


EDGE = 1.0005e-6


def expected_settling(tau):
    """Time from the EN edge until the stand-in's current stays within 10% of the deck's final value.

    The final value is the mean over the last 10 us of the record, which an
    exponential with a long tau has not quite reached.
    """
    start, stop = 190e-6 - EDGE, 200e-6 - EDGE
    reached = 1 - tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    return -tau * math.log(1 - 0.9 * reached), reached


def run_xin_settle(tmp_path, tau, core, idle=0.0, deck_edit=None):
    """The committed xin_settle deck on an ideal macro whose supply current rises with time constant tau."""
    params = {"standin_idle": idle, "standin_core": core, "standin_tau": tau}
    return run_on_standin(tmp_path, "xin_settle.sp", STANDIN, params, drop=[KIT_TC, MACRO, KIT_CELLS], edit=deck_edit, timeout=120)


@pytest.mark.parametrize("tau, core", [(10e-6, 1e-3), (25e-6, 2.5e-3)])
def test_settling_from_the_edge(tmp_path, tau, core):
    figures, log = run_xin_settle(tmp_path, tau, core)
    settling, reached = expected_settling(tau)
    assert figures["xin_settle_us"] == pytest.approx(1e6 * settling, abs=0.06), log
    assert figures["core_ua"] == pytest.approx(1e6 * core * reached, rel=1e-3), log


def test_no_figure_while_the_current_still_moves(tmp_path):
    figures, log = run_xin_settle(tmp_path, 100e-6, 1e-3)
    assert "xin_settle_us" not in figures
    assert "core_ua" not in figures
    assert "still moving" in log


def test_no_figure_when_the_core_never_starts(tmp_path):
    figures, log = run_xin_settle(tmp_path, 10e-6, 50e-6)
    assert "xin_settle_us" not in figures
    assert "did not start" in log


def test_no_figure_when_en_changes_nothing(tmp_path):
    figures, log = run_xin_settle(tmp_path, 10e-6, 0.0, idle=1e-3)
    assert "xin_settle_us" not in figures
    assert "never left" in log


def test_no_figure_without_an_en_edge(tmp_path):
    def hold_en_low(text):
        text, count = re.subn(r"^ven en_src 0 .*$", "ven en_src 0 dc 0", text, flags=re.M)
        assert count == 1
        return text

    figures, log = run_xin_settle(tmp_path, 10e-6, 1e-3, deck_edit=hold_en_low)
    assert "xin_settle_us" not in figures
    assert "no EN edge" in log
