import cmath
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "negres_standin.spice"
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


def run_negres(tmp_path, rn, rsupply=4000):
    text = (BENCHES / "negres.sp").read_text()
    text = text.replace(".include ../spice/dectrimxtal.spice", f".include {STANDIN}")
    text = re.sub(r"^\.include \$PDK_ROOT\S*\n", "", text, flags=re.M)
    text = text.replace(".include xtal.spice", f".include {BENCHES / 'xtal.spice'}")
    text = text.replace(".include kit_tc.spice\n", "")
    text = re.sub(r"^\.nodeset .*\n", "", text, flags=re.M)
    title, rest = text.split("\n", 1)
    deck = f"{title}\n.param vdd=1.8 standin_rn={rn} standin_rsupply={rsupply}\n{rest}"
    path = tmp_path / "negres.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300, check=False)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout + result.stderr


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
