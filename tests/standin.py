"""Runs a committed bench deck on an ideal stand-in, so that the measurement inside the deck meets a known answer."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$", re.M)
LOCAL_INCLUDE = re.compile(r"^\.include (\S+)$", re.M)

# Lines that the tests take out of a deck: the kit's coefficient step, the drawn
# cells, the macro and the standard-cell library, for which the stand-ins stand.
KIT_TC = r"^\.include kit_tc\.spice\n"
CORE = r"^\.include \.\./spice/core\.spice\n"
MACRO = r"^\.include \.\./spice/dectrimxtal\.spice\n"
KIT_CELLS = r"^\.include \$PDK_ROOT\S*\n"


def strip(pattern, text):
    """Removes every line that pattern matches; a deck in which it matches nothing fails the test."""
    text, count = re.subn(pattern, "", text, flags=re.M)
    assert count >= 1, f"the deck has no line matching {pattern}"
    return text


def figures_of(stdout):
    """The 'name = value' lines that a deck prints, as numbers; a value that is not a number fails the test."""
    return {name: float(value) for name, value in FIGURE.findall(stdout)}


def run_on_standin(tmp_path, deck, standin, params, drop=(), edit=None, vdd=1.8, timeout=300):
    """The committed deck with the lines matched by drop removed, its local includes by full path, and
    the stand-in with its parameters after the title line. Returns the printed figures and the log."""
    text = (BENCHES / deck).read_text()
    for pattern in drop:
        text = strip(pattern, text)
    text = LOCAL_INCLUDE.sub(lambda match: f".include {BENCHES / match.group(1)}" if (BENCHES / match.group(1)).is_file() else match.group(0), text)
    if edit is not None:
        text = edit(text)
    title, rest = text.split("\n", 1)
    values = " ".join(f"{name}={value}" for name, value in params.items())
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / deck
    path.write_text(f"{title}\n.param vdd={vdd} {values}\n.include {standin}\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=timeout, check=False)
    return figures_of(result.stdout), result.stdout + result.stderr
