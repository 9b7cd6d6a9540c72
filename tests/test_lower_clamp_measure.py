import pytest

from standin import CASES, KIT_TC, CORE, run_on_standin

STANDIN = CASES / "steal_standin.spice"


def run_lower_clamp(tmp_path, rest, ib=5e-6):
    """The committed lower_clamp deck with ideal stand-ins for bias, gm and regulator."""
    params = {"standin_ib": ib, "standin_rest": rest, "standin_clamp": 0.98, "standin_release": 1}
    return run_on_standin(tmp_path, "lower_clamp.sp", STANDIN, params, drop=[KIT_TC, CORE])


@pytest.mark.parametrize("rest, ib", [(0.015, 5e-6), (0.0075, 5e-6), (0.015, 10e-6)])
def test_rest_steal_is_a_share_of_the_bias_current(tmp_path, rest, ib):
    figures, log = run_lower_clamp(tmp_path, rest, ib)
    assert figures["rest_steal_pct"] == pytest.approx(100 * rest, rel=0.002), log


def test_no_figure_from_a_bias_that_did_not_start(tmp_path):
    figures, log = run_lower_clamp(tmp_path, 0.015, ib=0.5e-6)
    assert "rest_steal_pct" not in figures
    assert "bias not conducting" in log
