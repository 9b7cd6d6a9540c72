import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import model_loop  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "model_params_standin.txt"


def result(offset, residual, code=100, out_of_range=False):
    return {"offset_ppm": offset, "residual_ppm": residual, "code": code, "out_of_range": out_of_range, "test_ms": 528.4}


def test_untrimmed_error_follows_the_crystal_offset():
    params = model_loop.read_params(STANDIN)
    centre = model_bench.untrimmed_ppm(params, 0.0)
    assert model_bench.untrimmed_ppm(params, 40.0) == pytest.approx(centre + 40.0, abs=0.01)
    assert model_bench.untrimmed_ppm(params, -40.0) == pytest.approx(centre - 40.0, abs=0.01)
    # The stand-in's ctot is linear in code between +89.3 and -80.2 ppm, so code 128 lies near -22 ppm.
    assert centre == pytest.approx(-22.0, abs=0.2)


def test_growth_error_is_a_share_of_the_transistor_rate():
    assert model_bench.growth_error_pct(24000.0, 20000.0) == pytest.approx(20.0)
    assert model_bench.growth_error_pct(16000.0, 20000.0) == pytest.approx(20.0)
    assert model_bench.growth_error_pct(40000.0, 20000.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model_bench.growth_error_pct(20000.0, -500.0)


def test_worst_residual_in_either_order():
    first = [result(-40, 0.4), result(0, -2.1), result(40, 1.0)]
    assert model_bench.worst_residual(first) == pytest.approx(2.1)
    assert model_bench.worst_residual(list(reversed(first))) == pytest.approx(2.1)


def test_a_search_out_of_range_has_no_residual():
    with pytest.raises(ValueError, match="out of range"):
        model_bench.worst_residual([result(-40, 0.4), result(40, 0.1, code=255, out_of_range=True)])


def test_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
