#!/usr/bin/env python3
"""The osc bench for one corner and mismatch seed, started from the seed's own state.

Command bench osc_seed of benches/records.toml (make mc). signoff runs it once for
each corner and sample, with the seed's models in $SIGNOFF_HEADER and the leaf
cells in $SIGNOFF_NETLIST. The recorded state (benches/osc_state.spice) is the
nominal circuit's, and a seed's own offsets move its set point, so 500 cycles
from that state do not settle a seed. The macro with the seed's mismatch
therefore first runs SETTLE from the recorded state at a step of T/100; the
means of the state nodes over its last 40 cycles, with the crystal current's
amplitude for the kick, become the seed's initial conditions, and the osc deck
(benches/osc.sp, unchanged but for its state) runs from them and
benches/osc_measure.py reads its table. Both decks are built alike, so that the
seed draws the same mismatch in both.
"""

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
# ss_cold), so a seed whose set point lies 7% from the nominal one should move at
# about 120 per second after SETTLE and the osc deck's 31 us, against the 300 per
# second that osc_measure allows. A seed far off also moves XIN's mean, which
# follows the core current through the feedback resistor with about 74 us, and
# one seed needs about twice SETTLE (doc/design_notes.md). SETTLE is not longer
# because the record runs 48 seeds.
SETTLE = 100e-6                 # s, run of the seed from the recorded state
MEAN_WINDOW = 2.5e-6            # s, 40 cycles at the end of SETTLE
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


def deck(title, header, netlist, state, body):
    """One deck in the order that signoff gives its own runs: models, cells, state, harness, body."""
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        state,
        expand(HARNESS),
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


def settle_body(nodes):
    """Control block that runs SETTLE and prints each node's mean and the crystal current's amplitude."""
    start = SETTLE - MEAN_WINDOW
    saved = " ".join(f"v({node})" for node in nodes)
    lines = [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"save i(v.xxtal.vsense) {saved}",
        f"tran {STEP:.4g} {SETTLE:.4g} 0 {STEP:.4g}",
    ]
    for node in nodes:
        lines += [
            "let mean_value = -1e9",
            f"meas tran mean_value avg v({node}) from={start:.6g} to={SETTLE:.6g}",
            f'echo "state {node} $&mean_value"',
        ]
    lines += [
        "let imot_max = -1e9",
        "let imot_min = 1e9",
        f"meas tran imot_max max i(v.xxtal.vsense) from={start:.6g} to={SETTLE:.6g}",
        f"meas tran imot_min min i(v.xxtal.vsense) from={start:.6g} to={SETTLE:.6g}",
        "let imot_amplitude = (imot_max - imot_min) / 2",
        'echo "state imot_amplitude $&imot_amplitude"',
        ".endc",
    ]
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


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"osc_seed: {error.args[0]} is not set; run as a signoff command bench", file=sys.stderr)
        return 1
    try:
        recorded = STATE.read_text()
        nodes = state_nodes(recorded)
        title = "dectrimxtal osc_seed"
        log = ngspice(folder, "settle", deck(f"{title} settle: {SETTLE * 1e6:.0f} us from the recorded state", header, netlist, recorded, settle_body(nodes)))
        state = read_state(log, nodes)
        own = state_lines(state, nodes)
        (folder / "seed_state.spice").write_text(own + "\n")
        log = ngspice(folder, "osc", deck(f"{title} osc: the osc deck from the seed's own state", header, netlist, own, osc_body()))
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
    sys.exit(main())
