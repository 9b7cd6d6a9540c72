import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "osc_table.py"


def table(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, check=False)


def test_rows_in_corner_and_seed_order(tmp_path):
    runs = {
        "tt_sample_10": "freq_error_ppm = 35.5\nidd_ma = 0.27\nxin_amplitude_v = 0.41\n",
        "tt_sample_2": "freq_error_ppm = 31.25\nidd_ma = 0.25\nxin_amplitude_v = 0.43\n",
        "ss_cold": "idd_ma = 0.22\nxin_amplitude_v = 0.39\n",
    }
    for name, log in runs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(log)
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ") and "Run" not in line]
    assert rows == [
        "| ss_cold | none | 0.22 | 0.39 |",
        "| tt_sample_2 | 31.25 | 0.25 | 0.43 |",
        "| tt_sample_10 | 35.5 | 0.27 | 0.41 |",
    ]
    assert result.stdout.splitlines()[-1] == "runs without a frequency figure: ss_cold"


def test_missing_folder_fails(tmp_path):
    result = table(tmp_path / "absent")
    assert result.returncode != 0 and "no runs" in result.stderr


def test_garbled_value_gives_no_figure(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("freq_error_ppm = nan-ish\n")
    result = table(tmp_path)
    assert "| tt | none | none | none |" in result.stdout
