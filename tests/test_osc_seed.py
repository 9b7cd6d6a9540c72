import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import osc_seed  # noqa: E402
import osc_state  # noqa: E402

NODES = ["xin", "xdut.xregulator.vf"]
GOOD = "state xin 0.4123\nstate xdut.xregulator.vf 0.8177\nstate imot_amplitude 0.0011\n"


def test_state_read_as_printed():
    state = osc_seed.read_state("noise line\n" + GOOD, NODES)
    assert state == {"xin": 0.4123, "xdut.xregulator.vf": 0.8177, "imot_amplitude": 0.0011}


@pytest.mark.parametrize("log, words", [
    (GOOD.replace("0.8177", "-1e+09"), "failed measure"),
    (GOOD.replace("0.0011", "-2e+09"), "failed measure"),
    (GOOD.replace("0.4123", "0.41x3"), "not a number"),
    (GOOD + "state xin 0.4\n", "twice"),
    (GOOD.replace("state imot_amplitude 0.0011\n", ""), "amplitude"),
    ("", "amplitude"),
])
def test_bad_state_fails(log, words):
    with pytest.raises(osc_seed.SeedError, match=words):
        osc_seed.read_state(log, NODES)


def test_node_missing_from_the_settle_run_fails():
    with pytest.raises(osc_seed.SeedError, match="no state for xdut.xbank_xin.x0"):
        osc_seed.read_state(GOOD, NODES + ["xdut.xbank_xin.x0"])


def test_nodes_of_the_committed_state():
    nodes = osc_seed.state_nodes(osc_seed.STATE.read_text())
    assert nodes[:2] == ["xin", "xout"] and len(nodes) == 20
    with pytest.raises(osc_seed.SeedError):
        osc_seed.state_nodes("* no initial conditions\n")


def test_seed_state_lines_and_kick():
    state = {"xin": 0.4123, "xdut.xregulator.vf": 0.8177, "imot_amplitude": 0.0011}
    lines = osc_seed.state_lines(state, NODES).splitlines()
    assert lines[:2] == [".ic v(xin)=0.4123", ".ic v(xdut.xregulator.vf)=0.8177"]
    charge = float(lines[2].split("=")[1])
    # A charge Q rings the motional arm to about w Q; the pulse shape adds a few percent.
    assert charge == pytest.approx(0.0011 / (2 * math.pi * 16.024278e6), rel=0.1)
    double = float(osc_seed.state_lines(dict(state, imot_amplitude=0.0022), NODES).splitlines()[2].split("=")[1])
    assert double == pytest.approx(2 * charge, rel=1e-5)


def test_harness_expanded_in_place():
    text = osc_seed.expand(osc_seed.HARNESS)
    for subckt in (".subckt dectrimxtal", ".subckt core", ".subckt xtal "):
        assert subckt in text
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert len(includes) == 1 and includes[0].endswith("sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    assert "$PDK_ROOT" not in includes[0] and "../" not in text
    assert "$ROOT" not in osc_seed.expand(osc_seed.KIT_TC)


def test_missing_include_fails():
    with pytest.raises(osc_seed.SeedError, match="no_such_file"):
        osc_seed.expand(ROOT / "tests" / "cases" / "osc_seed_bad_include.spice")


def test_osc_body_is_the_osc_deck_without_state():
    body = osc_seed.osc_body()
    assert "tran 0.156n 31.21u" in body and "wrdata osc.dat" in body
    assert ".include" not in body and "osc_state" not in body and ".end\n" not in body + "\n"


def test_osc_deck_with_another_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "osc.sp"
    deck.write_text(osc_seed.OSC_DECK.read_text().replace(".include kit_tc.spice", ".include kit_tc.spice\n.include extra.spice"))
    monkeypatch.setattr(osc_seed, "OSC_DECK", deck)
    with pytest.raises(osc_seed.SeedError, match="extra.spice"):
        osc_seed.osc_body()


def test_settle_means_of_a_known_signal(tmp_path):
    # XIN 0.45 V + 0.3 V at 16 MHz, a DC node at 0.8 V and 1 mA at 16 MHz through the crystal's
    # sense source: the means over the last 40 cycles and the current's half swing are known.
    deck = "\n".join([
        "osc_seed settle measure on a known signal",
        "vxin xin 0 sin(0.45 0.3 16e6)",
        "vvf xdut.xregulator.vf 0 0.8",
        ".subckt sense a",
        "vsense a 0 0",
        ".ends",
        "isine 0 n sin(0 1m 16e6)",
        "xxtal n sense",
        osc_seed.settle_body(NODES),
        ".end",
    ])
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300, check=False)
    state = osc_seed.read_state(result.stdout, NODES)
    assert state["xin"] == pytest.approx(0.45, abs=2e-3)
    assert state["xdut.xregulator.vf"] == pytest.approx(0.8, abs=1e-6)
    assert state["imot_amplitude"] == pytest.approx(1e-3, rel=1e-3)
    shift, rate = osc_seed.drift(result.stdout, state, osc_seed.SETTLE)
    assert abs(shift) < 2e-3 and abs(rate) < 50


def test_drift_of_a_known_growth(tmp_path):
    # XIN's mean rises by 10 mV and the current grows at 2,000/s between the early window and the end.
    rate = 2000.0
    deck = "\n".join([
        "osc_seed drift on a known signal",
        f"bxin xin 0 v = 0.40 + 0.01 * time / {(1 - osc_seed.EARLY) * osc_seed.SETTLE}",
        "vvf xdut.xregulator.vf 0 0.8",
        ".subckt sense a",
        "vsense a 0 0",
        ".ends",
        f"bgrow 0 n i = 1m * exp({rate} * time) * sin(2 * pi * 16e6 * time)",
        "xxtal n sense",
        osc_seed.settle_body(NODES),
        ".end",
    ])
    (tmp_path / "grow.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "grow.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300, check=False)
    state = osc_seed.read_state(result.stdout, NODES)
    shift, measured = osc_seed.drift(result.stdout, state, osc_seed.SETTLE)
    assert shift == pytest.approx(0.01, rel=0.05)
    assert measured == pytest.approx(rate, rel=0.05)
    assert not osc_seed.converged(shift, measured)


def test_convergence_needs_both_mean_and_envelope():
    assert osc_seed.converged(1.5e-3, -250.0)
    assert not osc_seed.converged(-2.5e-3, 10.0)
    assert not osc_seed.converged(0.1e-3, 350.0)
    assert not osc_seed.converged(0.1e-3, -350.0)


@pytest.mark.parametrize("log, words", [
    ("early xin 0.41\n", "no early"),
    ("early xin 0.41\nearly imot_amplitude -1e+09\n", "failed measure"),
    ("early xin 0.41\nearly imot_amplitude 1e-3\nearly xin 0.42\n", "twice"),
    ("early xin 0.4x\nearly imot_amplitude 1e-3\n", "not a number"),
])
def test_bad_early_values_fail(log, words):
    with pytest.raises(osc_seed.SeedError, match=words):
        osc_seed.drift(log, {"xin": 0.41, "imot_amplitude": 1e-3}, osc_seed.SETTLE)


def test_code_ties_each_pin_to_its_bit():
    harness = osc_seed.expand(osc_seed.HARNESS)
    tied = osc_seed.with_code(harness, 0b10100001)
    lines = {line.split()[0]: line.split()[1] for line in tied.splitlines() if line.startswith("rc")}
    assert [lines[f"rc{bit}"] for bit in range(8)] == ["code_high", "code_low", "code_low", "code_low", "code_low", "code_high", "code_low", "code_high"]
    with pytest.raises(osc_seed.SeedError, match="ties 0 CODE pins"):
        osc_seed.with_code("* no code pins\n", 5)


@pytest.mark.parametrize("argv", [["x", "--code"], ["x", "--code", "256"], ["x", "--code", "-1"], ["x", "--cod", "5"]])
def test_bad_code_argument_fails(argv):
    with pytest.raises(osc_seed.SeedError, match="usage"):
        osc_seed.arguments(argv)
    assert osc_seed.arguments(["x", "--code", "255"]) == 255
    assert osc_seed.arguments(["x"]) is None


def test_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert osc_seed.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_generator_rejects_a_failed_measure():
    with pytest.raises(osc_state.StateError, match="failed measure"):
        osc_state.parse_state("state xin 0.4\nstate xout -1e+09\nstate imot_amplitude 0.001\n")
