#!/usr/bin/env python3
"""The osc bench for one corner and mismatch seed, started from the seed's own state.

Command bench osc_seed of benches/records.toml (make mc), and osc_code of
benches/pulling.toml with --code. signoff runs it once for each corner and
sample, with the seed's models in $SIGNOFF_HEADER and the leaf cells in
$SIGNOFF_NETLIST. The recorded state (benches/osc_state.spice) is the nominal
circuit's at mid code, and a seed's own offsets (or another code) move its set
point, so 500 cycles from that state do not settle. The macro therefore first
runs SETTLE from the recorded state at a step of T/100, and then up to
EXTENSIONS more runs of EXTENSION, each from the state that the last one
reached, until XIN's mean moved less than MEAN_SHIFT and the crystal current's
envelope less than the osc bench's settled rate over the last run. The means
of the state nodes over the last 40 cycles, with the crystal current's
amplitude for the kick, become the initial conditions of the osc deck
(benches/osc.sp, unchanged but for its state), and benches/osc_measure.py
reads its table. Every deck is built alike, so that the seed draws the same
mismatch in each.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure  # noqa: E402
import osc_state  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STATE = BENCHES / "osc_state.spice"
HARNESS = BENCHES / "osc_harness.spice"
KIT_TC = BENCHES / "kit_tc.spice"
OSC_DECK = BENCHES / "osc.sp"

# The amplitude loop's slowest small-signal approach is at ss_cold: after a 1%
# step of VREF the envelope still moves as exp(-t / 53 us) (loop_step at
# ss_cold). A seed far off also moves XIN's mean, which follows the core
# current through the feedback resistor with about 74 us, so such a seed needs
# the extensions (doc/design_notes.md).
SETTLE = 100e-6                 # s, first run from the recorded state
EXTENSION = 50e-6               # s, each further run
EXTENSIONS = 4                  # most further runs
MEAN_SHIFT = 2e-3               # V, XIN mean moved less than this over the last run
MEAN_WINDOW = 2.5e-6            # s, 40 cycles
EARLY = 0.4                     # share of a run at which the envelope's first window ends
STEP = 0.624e-9                 # s, T/100

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
ERROR = re.compile(r"^\s*Error\b", re.I | re.M)


class SeedError(Exception):
    pass


def state_nodes(text):
    """Node names of the .ic lines of a state file, in their order."""
    nodes = re.findall(r"^\.ic v\(([^)]+)\)=", text, re.M)
    if not nodes:
        raise SeedError("the recorded state has no .ic lines")
    return nodes


def expand(path, seen=()):
    """A file of the project with its project includes written in place; includes outside the
    project (the kit's standard cells) stay as includes by full path."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
        target = (path.parent / name).resolve()
        if not target.is_file():
            raise SeedError(f"{path.name} includes {name}, which is not a file")
        if ROOT in target.parents and target.suffix == ".spice":
            if target in seen:
                raise SeedError(f"{target.name} includes itself")
            lines.append(expand(target, seen + (target,)))
        else:
            lines.append(f".include {target}")
    return "\n".join(lines)


def deck(title, header, netlist, state, body, code=None):
    """One deck in the order that signoff gives its own runs: models, cells, state, harness, body."""
    harness = expand(HARNESS)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        state,
        harness if code is None else with_code(harness, code),
        expand(KIT_TC),
        body,
        ".end",
        "",
    ])


def osc_body():
    """The osc deck's options and control block: every line but its title, includes and .end.
    Its includes must be the state, harness and coefficient files that deck() gives in their place."""
    lines = OSC_DECK.read_text().splitlines()[1:]
    included = sorted(INCLUDE.match(line).group(1) for line in lines if INCLUDE.match(line))
    expected = sorted(path.name for path in (STATE, HARNESS, KIT_TC))
    if included != expected:
        raise SeedError(f"{OSC_DECK.name} includes {', '.join(included)}; expected {', '.join(expected)}")
    return "\n".join(line for line in lines if not INCLUDE.match(line) and line.strip().lower() != ".end")


def settle_body(nodes, duration=SETTLE):
    """Control block that runs for duration and prints each node's mean and the crystal current's
    amplitude over its last 40 cycles, and that amplitude over 40 cycles ending at EARLY of the run."""
    start = duration - MEAN_WINDOW
    early = EARLY * duration
    saved = " ".join(f"v({node})" for node in nodes)
    lines = [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"save i(v.xxtal.vsense) {saved}",
        f"tran {STEP:.4g} {duration:.4g} 0 {STEP:.4g}",
    ]
    for node in nodes:
        lines += [
            "let mean_value = -1e9",
            f"meas tran mean_value avg v({node}) from={start:.6g} to={duration:.6g}",
            f'echo "state {node} $&mean_value"',
        ]
    lines += [
        "let mean_value = -1e9",
        f"meas tran mean_value avg v(xin) from={early - MEAN_WINDOW:.6g} to={early:.6g}",
        'echo "early xin $&mean_value"',
    ]
    for name, begin, end in (("state imot_amplitude", start, duration), ("early imot_amplitude", early - MEAN_WINDOW, early)):
        lines += [
            "let imot_max = -1e9",
            "let imot_min = 1e9",
            f"meas tran imot_max max i(v.xxtal.vsense) from={begin:.6g} to={end:.6g}",
            f"meas tran imot_min min i(v.xxtal.vsense) from={begin:.6g} to={end:.6g}",
            "let imot_amplitude = (imot_max - imot_min) / 2",
            f'echo "{name} $&imot_amplitude"',
        ]
    lines.append(".endc")
    return "\n".join(lines)


def drift(log, state, duration):
    """XIN's mean (V) and the crystal current's amplitude (1/s, as a growth rate) from the early
    window of a run to its end."""
    early = {}
    for name, value in re.findall(r"^early (\S+) (\S+)\s*$", log, re.M):
        if name in early:
            raise SeedError(f"early {name} printed twice")
        try:
            early[name] = float(value)
        except ValueError as error:
            raise SeedError(f"early {name} is not a number: {value}") from error
    if set(early) != {"xin", "imot_amplitude"}:
        raise SeedError("the settle run printed no early XIN mean or crystal current amplitude")
    if not 0 < early["imot_amplitude"] < 0.1 or not -0.5 < early["xin"] < 2.5:
        raise SeedError("an early value of the settle run is a failed measure")
    rate = math.log(state["imot_amplitude"] / early["imot_amplitude"]) / ((1 - EARLY) * duration)
    return state["xin"] - early["xin"], rate


def converged(shift, rate):
    """True once XIN's mean moved less than MEAN_SHIFT and the envelope less than the osc bench allows."""
    return abs(shift) < MEAN_SHIFT and abs(rate) < osc_measure.SETTLED_RATE


def with_code(harness, code):
    """The harness with its eight CODE pins tied to the levels of code instead of mid code."""
    lines, tied = [], 0
    for line in harness.splitlines():
        match = re.match(r"^(rc(\d) )code_(?:low|high)( CODE\2 .*)$", line)
        if match:
            bit = int(match.group(2))
            level = "code_high" if code >> bit & 1 else "code_low"
            line = f"{match.group(1)}{level}{match.group(3)}"
            tied += 1
        lines.append(line)
    if tied != 8:
        raise SeedError(f"the harness ties {tied} CODE pins, expected 8")
    return "\n".join(lines)


def read_state(log, nodes):
    """The means that the settle run printed, with every node of the recorded state."""
    try:
        state = osc_state.parse_state(log)
    except osc_state.StateError as error:
        raise SeedError(str(error)) from error
    missing = [name for name in nodes if name not in state]
    if missing:
        raise SeedError(f"the settle run printed no state for {', '.join(missing)}")
    return state


def state_lines(state, nodes):
    """The seed's own initial conditions and kick, in the form of benches/osc_state.spice."""
    lines = [f".ic v({node})={state[node]:.6g}" for node in nodes]
    lines.append(f".param kick_charge = {osc_state.kick_charge(state['imot_amplitude']):.6g}")
    return "\n".join(lines)


def ngspice(folder, name, text):
    """Runs one deck in folder; its log must hold no error line."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.out"], cwd=folder, capture_output=True, text=True, check=False)
    log = (folder / f"{name}.out").read_text(errors="replace") if (folder / f"{name}.out").exists() else ""
    log += result.stdout + result.stderr
    error = ERROR.search(log)
    if result.returncode != 0 or error:
        first = log[error.start():].splitlines()[0].strip() if error else "no error line"
        raise SeedError(f"ngspice {name}.sp failed (exit {result.returncode}): {first}")
    return log


def signoff_environment():
    """The run folder, models header and cell netlist that signoff gives a command bench."""
    try:
        return pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SeedError(f"{error.args[0]} is not set; run as a signoff command bench") from error


def arguments(argv):
    """The load code of --code N, or None for the harness's mid code."""
    if len(argv) == 1:
        return None
    if len(argv) == 3 and argv[1] == "--code" and argv[2].isdigit() and 0 <= int(argv[2]) <= 255:
        return int(argv[2])
    raise SeedError(f"usage: osc_seed.py [--code 0..255], not {' '.join(argv[1:])}")


def main(argv=("osc_seed.py",)):
    try:
        folder, header, netlist = signoff_environment()
        code = arguments(list(argv))
        recorded = STATE.read_text()
        nodes = state_nodes(recorded)
        if code is not None:
            # The banks' off nodes of the recorded state belong to mid code.
            recorded = "\n".join(line for line in recorded.splitlines() if "xbank" not in line)
            nodes = [node for node in nodes if "xbank" not in node]
        title = "dectrimxtal osc_seed" if code is None else f"dectrimxtal osc_seed at code {code}"
        log = ngspice(folder, "settle", deck(f"{title} settle: {SETTLE * 1e6:.0f} us from the recorded state", header, netlist, recorded, settle_body(nodes, SETTLE), code))
        state = read_state(log, nodes)
        shift, rate = drift(log, state, SETTLE)
        print(f"settle run 0: {SETTLE * 1e6:.0f} us, XIN mean {state['xin']:.5f} V (moved {1e3 * shift:+.2f} mV), envelope {rate:.0f}/s")
        extension = 0
        while not converged(shift, rate) and extension < EXTENSIONS:
            extension += 1
            log = ngspice(folder, f"settle{extension}", deck(f"{title} settle: {EXTENSION * 1e6:.0f} us more, run {extension}", header, netlist, state_lines(state, nodes), settle_body(nodes, EXTENSION), code))
            state = read_state(log, nodes)
            shift, rate = drift(log, state, EXTENSION)
            print(f"settle run {extension}: {EXTENSION * 1e6:.0f} us more, XIN mean {state['xin']:.5f} V (moved {1e3 * shift:+.2f} mV), envelope {rate:.0f}/s")
        if not converged(shift, rate):
            print(f"osc_seed: not converged after {EXTENSIONS} extensions; the osc deck runs from the last state")
        own = state_lines(state, nodes)
        (folder / "seed_state.spice").write_text(own + "\n")
        log = ngspice(folder, "osc", deck(f"{title} osc: the osc deck from its own state", header, netlist, own, osc_body(), code))
        scale = re.search(r"^res_tc_scale = (\S+)\s*$", log, re.M)
        if not scale:
            raise SeedError("the osc run printed no res_tc_scale")
        print(f"res_tc_scale = {scale.group(1)}")
    except (SeedError, OSError) as error:
        print(f"osc_seed: {error}", file=sys.stderr)
        return 1
    for node in nodes:
        print(f"seed state {node} {state[node]:.6g}")
    return osc_measure.main(["osc_measure", str(folder / "osc.dat")])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
