import math

import pytest

from standin import CASES, KIT_TC, CORE, run_on_standin

STANDIN = CASES / "steal_standin.spice"


TAU = 100e-9


def expected_recovery(rest):
    """Time after EN rises until the stand-in's diode current stays within 10% of its start-up value.

    The bias current follows EN through a 100 ns RC that was low for 1 us, and
    the steal device keeps its rest share, so the diode carries
    I_B (f - rest) against I_B (1 - rest) at start-up.
    """
    start = math.exp(-1e-6 / TAU)
    target = rest + 0.9 * (1 - rest)
    return TAU * math.log((1 - start) / (1 - target))


def run_en_reset(tmp_path, rest=0.0, clamp=0.99, release=1):
    """The committed en_reset deck with ideal stand-ins for bias, gm and regulator."""
    params = {"standin_ib": "5u", "standin_rest": rest, "standin_clamp": clamp, "standin_release": release}
    return run_on_standin(tmp_path, "en_reset.sp", STANDIN, params, drop=[KIT_TC, CORE])


@pytest.mark.parametrize("rest", [0.0, 0.5])
def test_recovery_from_the_rising_edge(tmp_path, rest):
    figures, log = run_en_reset(tmp_path, rest=rest)
    assert figures["recover_us"] == pytest.approx(1e6 * expected_recovery(rest), abs=0.005), log


def test_no_figure_when_the_steal_never_lets_go(tmp_path):
    figures, log = run_en_reset(tmp_path, release=0)
    assert "recover_us" not in figures
    assert "did not return" in log


def test_no_figure_when_the_loop_was_never_clamped(tmp_path):
    figures, log = run_en_reset(tmp_path, clamp=0.0)
    assert "recover_us" not in figures
    assert "did not return" in log
