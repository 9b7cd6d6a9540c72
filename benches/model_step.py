import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_loop  # noqa: E402
import osc_measure  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
DECK = "model_step_core"
TABLE = "step_core.dat"
STATE = BENCHES / "osc_state.spice"
CODE = 128                     # the state's code
WINDOW = (1.0e-6, 2.0e-6)      # s, whole motional cycles judged
ETA_RANGE = (0.2, 2.0)
ETA_STEPS = 60
COLUMNS = ("time", "imot", "xin", "xout")
GATE_LINE = re.compile(r"^gate_level\s*=\s*(\S+)", re.M)
STATE_GATE = re.compile(r"^\.ic v\(xdut\.xregulator\.vota\)=(\{[^}\n]*\})[ \t]*$", re.M)


class StepError(Exception):
    pass


# DECK
def state_gate(text):
    """The recorded state's VOTA, as the expression that the state file gives it."""
    found = STATE_GATE.findall(text)
    if len(found) != 1:
        raise StepError(f"the state file gives VOTA {len(found)} times, not once")
    return found[0]


def prefix(state_text):
    """The deck's gate level, set to the recorded state's VOTA."""
    return f".param gate_level = {state_gate(state_text)}"


# TABLE
def read_table(path):
    try:
        return osc_measure.read_table(path, COLUMNS)
    except osc_measure.MeasureError as error:
        raise StepError(str(error)) from error


def gate_level(log):
    found = GATE_LINE.findall(log)
    if len(found) != 1:
        raise StepError(f"{DECK} printed gate_level {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise StepError(f"gate_level {found[0]} is not a number") from error
    if not math.isfinite(value):
        raise StepError(f"gate_level {found[0]} is not finite")
    return value


def negative_resistance(table, start=WINDOW[0], stop=WINDOW[1]):
    """Motional amplitude and Rn over the whole motional cycles between start and stop.

    The power into the motional arm feeds its Rm and the growth of its stored energy, so Rn = 2 P / Im^2.
    """
    time, imot = table["time"], table["imot"]
    rising = np.nonzero((imot[:-1] < 0) & (imot[1:] >= 0))[0] + 1
    rising = rising[(time[rising] >= start) & (time[rising] <= stop)]
    if len(rising) < 6:
        raise StepError(f"{max(len(rising) - 1, 0)} motional cycles between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    first, last = rising[0], rising[-1]
    span = time[first:last + 1]
    power = np.trapezoid(((table["xin"] - table["xout"]) * imot)[first:last + 1], span)
    square = np.trapezoid((imot * imot)[first:last + 1], span)
    if square <= 0:
        raise StepError("no motional current")
    return {"imot": math.sqrt(2 * square / (span[-1] - span[0])), "rn": power / square}


# CORE COMPRESSION
def core_eta(params, current, amplitude, rn, code=CODE):
    """core_eta at which the model gives rn at this core current and XIN amplitude, by bisection."""
    def rn_at(eta):
        return model_loop.core_rn(dict(params, core_eta=eta), code, current, amplitude)
    low, high = ETA_RANGE
    if not rn_at(low) < rn < rn_at(high):
        raise StepError(f"Rn {rn:.2f} ohm at {current * 1e6:.1f} uA and {amplitude:.4f} V lies outside the model's reach")
    for _ in range(ETA_STEPS):
        middle = 0.5 * (low + high)
        if rn_at(middle) < rn:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def figures(params, gate, table):
    """core_eta from the simulated Rn, the core current that the model's own steering gives at the gate,
    and the model's XIN amplitude for the simulated motional current."""
    found = negative_resistance(table)
    current = model_loop.steering(params, CODE, gate)
    amplitude = params["xin_gain"][CODE] * found["imot"]
    return {"core_eta": core_eta(params, current, amplitude, found["rn"]), "step_rn_ohm": found["rn"],
            "step_icore_ua": current * 1e6, "step_gate_v": gate, "step_xin_v": amplitude}
