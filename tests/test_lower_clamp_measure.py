import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "steal_standin.spice"


def run_lower_clamp(tmp_path, rest, ib=5e-6):
    """The committed lower_clamp deck with ideal stand-ins for bias, gm and regulator."""
    text = (BENCHES / "lower_clamp.sp").read_text()
    text = re.sub(r"^\.include kit_tc\.spice\n", "", text, flags=re.M)
    text = re.sub(r"^\.include \.\./spice/core\.spice\n", "", text, flags=re.M)
    text = text.replace(".include xtal.spice", f".include {BENCHES / 'xtal.spice'}")
    title, rest_of_deck = text.split("\n", 1)
    params = f".param vdd=1.8 standin_ib={ib} standin_rest={rest} standin_clamp=0.98 standin_release=1"
    path = tmp_path / "lower_clamp.sp"
    path.write_text(f"{title}\n{params}\n.include {STANDIN}\n{rest_of_deck}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300, check=False)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout + result.stderr


@pytest.mark.parametrize("rest, ib", [(0.015, 5e-6), (0.0075, 5e-6), (0.015, 10e-6)])
def test_rest_steal_is_a_share_of_the_bias_current(tmp_path, rest, ib):
    figures, log = run_lower_clamp(tmp_path, rest, ib)
    assert figures["rest_steal_pct"] == pytest.approx(100 * rest, rel=0.002), log


def test_no_figure_from_a_bias_that_did_not_start(tmp_path):
    figures, log = run_lower_clamp(tmp_path, 0.015, ib=0.5e-6)
    assert "rest_steal_pct" not in figures
    assert "bias not conducting" in log
