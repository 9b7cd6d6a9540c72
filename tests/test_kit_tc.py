import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "kit_tc.py"
LISTING = ROOT / "tests" / "cases" / "kit_tc_listing.txt"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, check=False)


def test_bodies_of_the_listing():
    result = run("bodies", LISTING)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["b.xa.x0.brbody", "b.xb.x0.brbody"]


@pytest.mark.parametrize("celsius, scale", [(-40, 1.181708), (125, 0.765), (25, 1.0)])
def test_scale_at_known_temperatures(celsius, scale):
    result = run("values", LISTING, celsius)
    assert result.returncode == 0, result.stderr
    tc1, tc2, dtemp, found, count = (float(word) for word in result.stdout.split())
    assert (tc1, tc2, dtemp, count) == (-2.62e-3, 2.7e-6, 2.0, 2)
    assert found == pytest.approx(scale, abs=1e-5)


def test_cold_and_hot_are_not_swapped():
    cold = float(run("values", LISTING, -40).stdout.split()[3])
    hot = float(run("values", LISTING, 125).stdout.split()[3])
    assert cold > 1.15 and hot < 0.8


def write(tmp_path, text):
    path = tmp_path / "listing.txt"
    path.write_text(text)
    return path


def test_two_coefficient_sets_fail(tmp_path):
    text = LISTING.read_text().replace("tc1=   -2.620000000000000e-03     tc2=2.7e-6 tnom=25\n", "tc1= -1.8e-03 tc2=2.7e-6 tnom=25\n", 1)
    result = run("values", write(tmp_path, text), 27)
    assert result.returncode != 0 and result.stdout == ""


def test_a_model_without_its_source_fails(tmp_path):
    text = "\n".join(line for line in LISTING.read_text().splitlines() if "b.xb.x0.brbody" not in line)
    result = run("bodies", write(tmp_path, text))
    assert result.returncode != 0 and result.stdout == ""


def test_a_source_without_its_model_fails(tmp_path):
    text = "\n".join(line for line in LISTING.read_text().splitlines() if "xb.x0:resbody" not in line)
    result = run("values", write(tmp_path, text), 27)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_coefficient_fails(tmp_path):
    text = LISTING.read_text().replace("tc2=2.7e-6 tnom=25", "tc2=two tnom=25")
    result = run("values", write(tmp_path, text), 27)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "no listing here\n"])
def test_listing_without_bodies_fails(tmp_path, text):
    result = run("bodies", write(tmp_path, text))
    assert result.returncode != 0 and result.stdout == ""


def test_missing_listing_fails(tmp_path):
    result = run("values", tmp_path / "absent.txt", 27)
    assert result.returncode != 0 and result.stdout == ""


def test_temperature_that_is_no_number_fails():
    result = run("values", LISTING, "cold")
    assert result.returncode != 0 and result.stdout == ""
