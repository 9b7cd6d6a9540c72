import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


def test_counts_of_a_failing_run():
    text = (CASES / "trim_tb_output.txt").read_text()
    assert logic_bench.parse_counts(text, ["failures", "checks"]) == {"failures": 2, "checks": 23}


def test_garbled_count_fails():
    text = (CASES / "trim_tb_garbled.txt").read_text()
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_counts(text, ["failures", "checks"])


def test_missing_count_fails():
    text = (CASES / "trim_tb_missing.txt").read_text()
    with pytest.raises(BenchError, match="no 'checks' line"):
        logic_bench.parse_counts(text, ["failures", "checks"])


def test_repeated_count_fails():
    with pytest.raises(BenchError, match="2 times"):
        logic_bench.parse_counts("reset_unknowns 0\nreset_unknowns 3\n", ["reset_unknowns"])


def test_count_with_an_equals_sign_fails():
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_counts("reset_unknowns = 0\n", ["reset_unknowns"])


def test_plan_offsets():
    offsets = logic_bench.parse_plan((CASES / "trim_plan_output.txt").read_text())
    assert offsets["nearer_lower"] == pytest.approx(-83.062187)
    assert offsets["fast_crystal"] == pytest.approx(100.213415)
    assert offsets["slow_crystal"] < offsets["nearer_lower"] < offsets["nearer_upper"]


def test_plan_without_a_case_fails():
    text = "\n".join(line for line in (CASES / "trim_plan_output.txt").read_text().splitlines()
                     if "fast_crystal" not in line)
    with pytest.raises(BenchError, match="fast_crystal"):
        logic_bench.parse_plan(text)


def test_garbled_plan_fails():
    text = (CASES / "trim_plan_output.txt").read_text().replace("-83.062187", "-83.06x")
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_plan(text)


def test_verilator_version():
    assert logic_bench.verilator_version("Verilator 5.046 2026-02-28 rev conda-forge build 0\n") == (5, 46)
    assert logic_bench.verilator_version("Verilator 6.000") == (6, 0)


def test_old_verilator_fails():
    with pytest.raises(BenchError, match="older than 5.046"):
        logic_bench.verilator_version("Verilator 5.032 2025-01-01 rev (Debian 5.032-1+b2)")
    with pytest.raises(BenchError, match="older"):
        logic_bench.verilator_version("Verilator 4.228 2022-10-01")
    with pytest.raises(BenchError, match="older"):
        logic_bench.verilator_version("Verilator 5.5")


def test_garbled_verilator_version_fails():
    with pytest.raises(BenchError, match="unreadable"):
        logic_bench.verilator_version("verilator: command not understood")


# PLANTED FAULT
# The dead-crystal case is the shortest search; it runs on a copy with and
# without the patch, so the failures come from the patch alone.
def copy_project(destination):
    for folder in ("rtl", "tb", "model", "benches"):
        shutil.copytree(ROOT / folder, destination / folder)
    (destination / "tests" / "cases").mkdir(parents=True)
    shutil.copy(CASES / "model_params_standin.txt", destination / "tests" / "cases")


def bench_on_copy(copy, run_folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, str(copy / "benches" / "logic_bench.py"), "--case", "dead_crystal"],
                          cwd=copy, env=environment, capture_output=True, text=True, check=False)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = int(value)
    return values


def test_bench_catches_keep_below_target(tmp_path):
    patch = ROOT / "tests" / "faults" / "trim_keep_below_target.patch"
    assert patch.read_text().startswith("# Deliberate test bug")

    clean = tmp_path / "clean"
    copy_project(clean)
    result = bench_on_copy(clean, tmp_path / "clean_run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == 0

    faulty = tmp_path / "faulty"
    copy_project(faulty)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=faulty, check=True, capture_output=True)
    assert "measured < TARGET" in (faulty / "rtl" / "dectrimxtal_trim.sv").read_text()
    result = bench_on_copy(faulty, tmp_path / "faulty_run")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0 and values["checks"] > 0 and values["reset_unknowns"] == 0


def test_missing_model_fails(tmp_path):
    copy_project(tmp_path / "copy")
    (tmp_path / "copy" / "model" / "dectrimxtal_model.sv").unlink()
    result = bench_on_copy(tmp_path / "copy", tmp_path / "run")
    assert result.returncode != 0
    assert "missing" in result.stderr and result.stdout == ""


def icarus_only(folder):
    """A PATH with Icarus on it and no Verilator."""
    folder.mkdir()
    for tool in ("iverilog", "vvp"):
        (folder / tool).symlink_to(shutil.which(tool))
    return folder


def test_missing_verilator_fails_without_icarus_fallback(tmp_path):
    copy_project(tmp_path / "copy")
    result = bench_on_copy(tmp_path / "copy", tmp_path / "run", icarus_only(tmp_path / "bin"))
    assert result.returncode != 0
    assert "verilator is not installed" in result.stderr and result.stdout == ""
    assert not list((tmp_path / "run").glob("*.vvp"))


def test_compile_error_fails(tmp_path):
    copy_project(tmp_path / "copy")
    with open(tmp_path / "copy" / "model" / "dectrimxtal_model.sv", "a") as model:
        model.write("module broken (input logic a;\n")
    result = bench_on_copy(tmp_path / "copy", tmp_path / "run")
    assert result.returncode != 0
    assert "verilator" in result.stderr and "exited with" in result.stderr and result.stdout == ""
