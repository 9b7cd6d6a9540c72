import pytest

from standin import CASES, KIT_TC, CORE, run_on_standin

STANDIN = CASES / "steal_standin.spice"


def run_clamp(tmp_path, rest=0.0, clamp=0.98, ib=5e-6):
    """The committed clamp deck with ideal stand-ins for bias, gm and regulator."""
    params = {"standin_ib": ib, "standin_rest": rest, "standin_clamp": clamp, "standin_release": 1}
    return run_on_standin(tmp_path, "clamp.sp", STANDIN, params, drop=[KIT_TC, CORE])


@pytest.mark.parametrize("rest, clamp", [(0.0, 0.98), (0.0, 0.96), (0.5, 0.98)])
def test_residual_is_the_clamped_share_of_the_idle_current(tmp_path, rest, clamp):
    figures, log = run_clamp(tmp_path, rest=rest, clamp=clamp)
    assert figures["residual_pct"] == pytest.approx(100 * (1 - clamp) / (1 - rest), rel=0.005), log


def test_no_figure_from_a_bias_that_did_not_start(tmp_path):
    figures, log = run_clamp(tmp_path, ib=0.5e-6)
    assert "residual_pct" not in figures
    assert "bias not conducting" in log
