import math

import pytest

from standin import CASES, KIT_TC, MACRO, KIT_CELLS, run_on_standin

STANDIN = CASES / "negres_standin.spice"
OMEGA = 2 * math.pi * 16.024278e6


def expected_rn(rn):
    """-Re Zc of the stand-in with the crystal's shunt and pin capacitance, from the nodal equations."""
    between = 1 / (-rn + 1 / (1j * OMEGA * 10e-12)) + 1j * OMEGA * 3.2e-12
    to_ground = 1j * OMEGA * 2.0e-12 + 2 / 1e6
    matrix = [[between + to_ground, -between], [-between, between + to_ground]]
    determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    v_in = (matrix[1][1] * 1 - matrix[0][1] * -1) / determinant
    v_out = (matrix[0][0] * -1 - matrix[1][0] * 1) / determinant
    return -(v_in - v_out).real


def run_negres(tmp_path, rn, rsupply=4000, vsg=1.25, vgs=0.73):
    """The committed negres deck with the stand-in impedance in place of the macro."""
    params = {"standin_rn": rn, "standin_rsupply": rsupply, "standin_vsg": vsg, "standin_vgs": vgs}
    return run_on_standin(tmp_path, "negres.sp", STANDIN, params, drop=[KIT_TC, MACRO, KIT_CELLS, r"^\.nodeset .*\n"])


@pytest.mark.parametrize("rn", [200, 600])
def test_negative_resistance_of_a_known_impedance(tmp_path, rn):
    figures, log = run_negres(tmp_path, rn)
    assert figures["rn_ohm"] == pytest.approx(expected_rn(rn), rel=0.01), log
    assert figures["rn_ohm"] > 0


def test_a_positive_resistor_reads_negative(tmp_path):
    figures, log = run_negres(tmp_path, -300)
    assert figures["rn_ohm"] == pytest.approx(expected_rn(-300), rel=0.01), log
    assert figures["rn_ohm"] < 0


def test_supply_current_of_the_stand_in(tmp_path):
    figures, log = run_negres(tmp_path, 400, rsupply=4000)
    assert figures["isupply_ua"] == pytest.approx(1.8 / (4000 + 10) * 1e6, rel=0.01), log


def test_no_figure_without_start_up_current(tmp_path):
    figures, _ = run_negres(tmp_path, 400, rsupply=100e3)
    assert "rn_ohm" not in figures


def test_no_figure_from_the_false_state_of_the_bias(tmp_path):
    # PG at -0.96 V with current drawn and XIN lifted: the state recorded in the design notes.
    figures, log = run_negres(tmp_path, 400, vsg=1.8 + 0.96)
    assert "rn_ohm" not in figures, log
    assert figures["bias_vsg_v"] == pytest.approx(2.76, abs=1e-3)


@pytest.mark.parametrize("vsg, vgs", [(0.05, 0.73), (1.25, 0.02), (1.25, 1.3)])
def test_no_figure_with_a_bias_diode_outside_its_window(tmp_path, vsg, vgs):
    figures, log = run_negres(tmp_path, 400, vsg=vsg, vgs=vgs)
    assert "rn_ohm" not in figures, log
