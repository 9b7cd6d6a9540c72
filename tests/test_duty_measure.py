import math

import pytest

from standin import CASES, KIT_TC, KIT_CELLS, run_on_standin

STANDIN = CASES / "squarer_standin.spice"


def expected_duty(threshold):
    return 100 * (0.5 - math.asin((threshold - 0.45) / 0.40) / math.pi)


def run_duty(tmp_path, threshold, high=1.0):
    """The committed duty deck with the stand-in squarer in place of the cell and the standard cells."""
    params = {"standin_threshold": threshold, "standin_high": high}
    return run_on_standin(tmp_path, "duty.sp", STANDIN, params, drop=[KIT_TC, KIT_CELLS])


@pytest.mark.parametrize("threshold", [0.45, 0.45 + 0.40 * math.sin(0.2 * math.pi), 0.45 - 0.40 * math.sin(0.2 * math.pi)])
def test_duty_of_a_known_clock(tmp_path, threshold):
    figures, log = run_duty(tmp_path, threshold)
    assert figures["duty_pct"] == pytest.approx(expected_duty(threshold), abs=0.3), log


def test_supply_current_of_the_stand_in(tmp_path):
    figures, log = run_duty(tmp_path, 0.45)
    assert figures["idd_ua"] == pytest.approx(18.0, rel=0.02), log


def test_no_figure_from_a_stopped_clock(tmp_path):
    figures, _ = run_duty(tmp_path, 0.45, high=0.0)
    assert "duty_pct" not in figures
