import math
import re

import numpy as np
import pytest

from standin import CASES, KIT_TC, CORE, run_on_standin

STANDIN = CASES / "ota_standin.spice"


# KNOWN ANSWER
def phase_margin(gain, pole2):
    """Phase margin in degrees of gain / ((1 + s/p1) (1 + s/p2)), p1 at 10 kHz."""
    def magnitude(f):
        return gain / math.sqrt((1 + (f / 10e3) ** 2) * (1 + (f / pole2) ** 2))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / 10e3) + math.atan(low / pole2)), low


# DECK
def run_ota(tmp_path, gain=100, pole2=1e6, steal=10e-6, ib=5e-6, extra=""):
    """The committed ota deck with ideal stand-ins for bias, gm and regulator, and extra lines before its control section."""
    def add_extra(text):
        assert text.count("\n.control\n") == 1, "the ota deck has no single control section"
        return text.replace("\n.control\n", f"\n{extra}\n.control\n", 1)
    params = {"standin_gain": gain, "standin_pole2": pole2, "standin_steal": steal, "standin_ib": ib}
    return run_on_standin(tmp_path, "ota.sp", STANDIN, params, drop=[KIT_TC, CORE], edit=add_extra)


@pytest.mark.parametrize("pole2", [1e6, 150e3])
def test_phase_margin_of_a_known_loop(tmp_path, pole2):
    figures, log = run_ota(tmp_path, pole2=pole2)
    expected, crossing = phase_margin(100, pole2)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5), log
    assert figures["ugf_hz"] == pytest.approx(crossing, rel=0.02), log


def test_dc_gain_of_a_known_loop(tmp_path):
    figures, log = run_ota(tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(100), abs=0.1), log


def test_tail_margin_is_vds_less_vdsat(tmp_path):
    figures, log = run_ota(tmp_path)
    assert figures["tail_margin_v"] == pytest.approx(0.2, abs=0.002), log


def test_regulation_point_gives_the_core_its_share(tmp_path):
    _, log = run_ota(tmp_path)
    share = float(re.search(r"core share (\S+) A of", log).group(1))
    reference = float(re.search(r"regulation: VREF (\S+) V", log).group(1))
    assert share == pytest.approx(1.3e-6, rel=0.01), log
    assert reference == pytest.approx(1.2, abs=0.002), log


def test_no_figure_when_the_steal_never_leaves_the_share(tmp_path):
    figures, _ = run_ota(tmp_path, steal=1e-7)
    assert "pm_deg" not in figures and "tail_margin_v" not in figures


def test_no_figure_when_the_gain_never_reaches_0_db(tmp_path):
    figures, _ = run_ota(tmp_path, gain=0.5)
    assert "pm_deg" not in figures and "tail_margin_v" not in figures


def test_a_false_sweep_point_above_the_crossing_is_passed_over(tmp_path):
    # At vshift = 0.6 V, well above the true crossing near 0.33 V, a source
    # drains the whole bias current, as a sweep point that lands on a false
    # state reads: no core share.
    false_point = "bfalse ibc 0 i = {abs(v(level) - 0.6) < 0.001 ? 5u : 0}"
    clean, _ = run_ota(tmp_path / "clean")
    planted, log = run_ota(tmp_path / "planted", extra=false_point)
    assert planted["shift_found"] == pytest.approx(clean["shift_found"], abs=1e-4), log
    assert planted["pm_deg"] == pytest.approx(clean["pm_deg"], abs=0.1), log
