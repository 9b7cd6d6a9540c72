import re

import pytest

from standin import CASES, KIT_TC, run_on_standin

STANDIN = CASES / "capbank_standin.spice"


def expected_stress(levels):
    """Largest of |node| and |VB - node| over the stand-in's nodes, each swinging 0.5 V around its level."""
    return max(max(abs(level) + 0.5, abs(0.6 - level) + 0.5) for level in levels)


def run_stress(tmp_path, levels, drop_node=None):
    """The committed stress deck with the ideal stand-in bank, optionally without one of its nodes."""
    standin = STANDIN.read_text()
    if drop_node is not None:
        standin = re.sub(rf"^bx{drop_node} .*\n", "", standin, flags=re.M)
    standin_path = tmp_path / "capbank_standin.spice"
    standin_path.write_text(standin)
    params = {f"standin_level{k}": level for k, level in enumerate(levels)}
    return run_on_standin(tmp_path, "stress.sp", standin_path, params, drop=[KIT_TC])


CASES = {
    "switch worst on the last node": [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.9],
    "switch worst on the first node": [0.9, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.7],
    "clamp worst on a middle node": [0.5, 0.5, 0.5, -0.4, 0.5, 0.5, 0.5, 0.9],
}


@pytest.mark.parametrize("levels", CASES.values(), ids=CASES.keys())
def test_stress_is_the_worst_node_and_side(tmp_path, levels):
    figures, log = run_stress(tmp_path, levels)
    assert figures["stress_v"] == pytest.approx(expected_stress(levels), abs=0.002), log
    assert figures["off_node_min_v"] == pytest.approx(levels[0] - 0.5, abs=0.002), log


def test_no_figure_with_a_node_missing(tmp_path):
    figures, log = run_stress(tmp_path, [0.5] * 8, drop_node=5)
    assert "stress_v" not in figures
    assert "2 node voltages missing" in log
