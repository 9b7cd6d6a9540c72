import re

import pytest

from standin import CASES, CORE, KIT_TC, run_on_standin

STANDIN = CASES / "core_negres_standin.spice"


def plain_loads(text):
    """The deck's kit capacitors and IBR load as plain elements of the same size."""
    text = re.sub(r"^xfixed_(\w+) (\w+) 0 .*$", r"cfixed_\1 \2 0 10p", text, flags=re.M)
    text = re.sub(r"^xbits_(\w+) (\w+) 0 .*$", r"cbits_\1 \2 0 17.85p", text, flags=re.M)
    return re.sub(r"^xibr_load .*$", "ribr_load IBR 0 100k", text, flags=re.M)


def run_core_negres(tmp_path, gm=10e-3, rsupply=1000, vsg=1.25, vgs=0.73):
    params = {"standin_gm": gm, "standin_rsupply": rsupply, "standin_vsg": vsg, "standin_vgs": vgs}
    return run_on_standin(tmp_path, "core_negres.sp", STANDIN, params, drop=[KIT_TC, CORE, r"^\.nodeset .*\n"], edit=plain_loads)


def test_transconductance_of_a_known_core(tmp_path):
    figures, log = run_core_negres(tmp_path, gm=8e-3)
    assert figures["gm_ms"] == pytest.approx(8.0, rel=0.01), log
    assert figures["rn_ohm"] > 0
    doubled, _ = run_core_negres(tmp_path, gm=16e-3)
    assert doubled["gm_ms"] == pytest.approx(16.0, rel=0.01)


def test_no_figure_from_the_false_state_of_the_bias(tmp_path):
    figures, log = run_core_negres(tmp_path, vsg=1.8 + 0.96)
    assert "rn_ohm" not in figures and "gm_ms" not in figures, log


def test_no_figure_without_start_up_current(tmp_path):
    figures, log = run_core_negres(tmp_path, gm=1e-7, rsupply=100e3)
    assert "rn_ohm" not in figures, log
