import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "steal_standin.spice"


def run_clamp(tmp_path, rest=0.0, clamp=0.98, ib=5e-6):
    """The committed clamp deck with ideal stand-ins for bias, gm and regulator."""
    text = (BENCHES / "clamp.sp").read_text()
    text = re.sub(r"^\.include kit_tc\.spice\n", "", text, flags=re.M)
    text = re.sub(r"^\.include \.\./spice/core\.spice\n", "", text, flags=re.M)
    text = text.replace(".include xtal.spice", f".include {BENCHES / 'xtal.spice'}")
    title, rest_of_deck = text.split("\n", 1)
    params = f".param vdd=1.8 standin_ib={ib} standin_rest={rest} standin_clamp={clamp} standin_release=1"
    path = tmp_path / "clamp.sp"
    path.write_text(f"{title}\n{params}\n.include {STANDIN}\n{rest_of_deck}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300, check=False)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout + result.stderr


@pytest.mark.parametrize("rest, clamp", [(0.0, 0.98), (0.0, 0.96), (0.5, 0.98)])
def test_residual_is_the_clamped_share_of_the_idle_current(tmp_path, rest, clamp):
    figures, log = run_clamp(tmp_path, rest=rest, clamp=clamp)
    assert figures["residual_pct"] == pytest.approx(100 * (1 - clamp) / (1 - rest), rel=0.005), log


def test_no_figure_from_a_bias_that_did_not_start(tmp_path):
    figures, log = run_clamp(tmp_path, ib=0.5e-6)
    assert "residual_pct" not in figures
    assert "bias not conducting" in log
