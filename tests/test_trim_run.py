import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim_run.py"
sys.path.insert(0, str(ROOT / "benches"))
import trim_run  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def test_search_result():
    result = trim_run.parse_trim((CASES / "trim_search_output.txt").read_text())
    assert result == {"code": 87, "out_of_range": False, "residual_ppm": -0.4182, "test_ms": 528.445}


def test_saturated_result_says_so():
    result = trim_run.parse_trim((CASES / "trim_search_saturated.txt").read_text())
    assert result["code"] == 255 and result["out_of_range"]
    result.update(corner="tt", offset_ppm=120.0)
    text = trim_run.describe(result)
    assert text.startswith("tt: crystal +120.00 ppm, code 255, residual +19.987 ppm")
    assert "out of range" in text and "lowest frequency" in text


def test_garbled_result_fails():
    with pytest.raises(BenchError, match="garbled"):
        trim_run.parse_trim((CASES / "trim_search_garbled.txt").read_text())


def test_missing_result_fails():
    text = "\n".join(line for line in (CASES / "trim_search_output.txt").read_text().splitlines()
                     if "residual_ppm" not in line)
    with pytest.raises(BenchError, match="residual_ppm"):
        trim_run.parse_trim(text)


def test_unfinished_search_fails():
    text = (CASES / "trim_search_output.txt").read_text().replace("trim done 1", "trim done 0")
    with pytest.raises(BenchError, match="did not end"):
        trim_run.parse_trim(text)


def test_corner_from_file_name():
    assert trim_run.corner_of("build/model/params_ss_cold.txt") == "ss_cold"


def run(*arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, check=False,
                          env=environment)


def test_missing_parameter_file_fails(tmp_path):
    result = run("--ppm", "+25", str(tmp_path / "params_tt.txt"))
    assert result.returncode != 0 and "missing" in result.stderr and "make model-params" in result.stderr


def test_ppm_that_is_not_a_number_fails(tmp_path):
    result = run("--ppm", "25ppm", str(CASES / "model_params_standin.txt"))
    assert result.returncode != 0 and "number" in result.stderr


def test_missing_verilator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("iverilog", "vvp"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = run("--ppm", "+25", "--out", str(tmp_path / "run"), str(CASES / "model_params_standin.txt"), path=tools)
    assert result.returncode != 0 and "verilator is not installed" in result.stderr and result.stdout == ""
