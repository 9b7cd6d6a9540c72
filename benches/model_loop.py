#!/usr/bin/env python3
import math
import re
import sys

import numpy as np

SCALARS = (
    "vdd", "temp", "lm", "cm", "c0", "rm", "f_rated", "vref", "det_tau", "ota_gm", "ota_gout",
    "ota_isource", "ota_isink", "vota_low", "vota_high", "filter_r", "filter_c", "clk_min_amp", "clk_gap",
    "core_eta",
)
PER_CODE = ("ctot", "rn_code", "xin_gain", "vg_code", "icore_code")
PER_POINT = ("sweep_vg", "sweep_icore", "sweep_rn", "sweep_gm")
DETECTOR = ("det_amp", "det_dv")
NUMBER = r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?"


class ParamsError(Exception):
    pass


def read_params(path):
    """Scalars as floats, per-code names as arrays of 256, sweeps as (slots, points) arrays."""
    number = re.compile(NUMBER + r"$")
    index = re.compile(r"\d+$")
    entries = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    for count, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{count}"
        if len(fields) != 4:
            raise ParamsError(f"{where}: expected NAME I J VALUE")
        name, i, j, value = fields
        if name not in SCALARS + PER_CODE + PER_POINT + DETECTOR + ("sweep_code",):
            raise ParamsError(f"{where}: unknown name {name}")
        if not index.match(i) or not index.match(j) or not number.match(value):
            raise ParamsError(f"{where}: does not parse")
        i, j, value = int(i), int(j), float(value)
        if not math.isfinite(value):
            raise ParamsError(f"{where}: value not finite")
        if name not in PER_POINT + DETECTOR and j != 0 or name in SCALARS + DETECTOR and i != 0:
            raise ParamsError(f"{where}: index out of place for {name}")
        if name in PER_CODE and i > 255:
            raise ParamsError(f"{where}: code {i} out of range")
        if (name, i, j) in entries:
            raise ParamsError(f"{where}: duplicate {name} {i} {j}")
        entries[(name, i, j)] = value

    params = {}
    for name in SCALARS:
        if (name, 0, 0) not in entries:
            raise ParamsError(f"{path}: missing {name}")
        params[name] = entries[(name, 0, 0)]
    for name in PER_CODE:
        missing = [code for code in range(256) if (name, code, 0) not in entries]
        if missing:
            raise ParamsError(f"{path}: missing {name} {missing[0]}")
        params[name] = np.array([entries[(name, code, 0)] for code in range(256)])
    slots = sorted(i for (name, i, _) in entries if name == "sweep_code")
    if slots != list(range(len(slots))) or len(slots) < 2:
        raise ParamsError(f"{path}: sweep_code slots missing or not numbered from 0")
    points = sorted(j for (name, i, j) in entries if name == "sweep_vg" and i == 0)
    if points != list(range(len(points))) or len(points) < 2:
        raise ParamsError(f"{path}: sweep points missing or not numbered from 0")
    for name in PER_POINT:
        keys = {(i, j) for (entry, i, j) in entries if entry == name}
        if keys != {(i, j) for i in slots for j in points}:
            raise ParamsError(f"{path}: {name} does not cover every slot and point")
        params[name] = np.array([[entries[(name, i, j)] for j in points] for i in slots])
    params["sweep_code"] = np.array([entries[("sweep_code", i, 0)] for i in slots])
    detector = sorted(j for (name, _, j) in entries if name == "det_amp")
    for name in DETECTOR:
        keys = sorted(j for (entry, _, j) in entries if entry == name)
        if keys != list(range(len(detector))) or len(keys) < 2:
            raise ParamsError(f"{path}: {name} missing or not numbered from 0")
        params[name] = np.array([entries[(name, 0, j)] for j in keys])

    if params["sweep_code"][0] != 0 or params["sweep_code"][-1] != 255 or np.any(np.diff(params["sweep_code"]) <= 0):
        raise ParamsError(f"{path}: sweep slots must rise from code 0 to 255")
    if np.any(np.diff(params["sweep_icore"]) <= 0) or np.any(np.diff(params["sweep_gm"]) <= 0) \
            or np.any(np.diff(params["sweep_vg"]) >= 0):
        raise ParamsError(f"{path}: sweep not monotonic")
    if np.any(np.diff(params["det_amp"]) <= 0):
        raise ParamsError(f"{path}: det_amp not increasing")
    return params


# TABLES AS THE MODEL READS THEM
# These repeat the lookups of model/dectrimxtal_model.sv step for step, so that the
# loop below is the linearisation of the model's own equations.
def detector_target(params, amplitude):
    amp, dv = params["det_amp"], params["det_dv"]
    low = int(np.clip(np.searchsorted(amp, amplitude, side="right") - 1, 0, len(amp) - 2))
    return dv[low] + (dv[low + 1] - dv[low]) * (amplitude - amp[low]) / (amp[low + 1] - amp[low])


def slot_icore(params, slot, gate):
    gates, currents = params["sweep_vg"][slot], params["sweep_icore"][slot]
    return float(np.interp(-gate, -gates, currents))


def describing_ratio(x):
    """2 I1(x) / (x I0(x)) with the polynomials the model uses."""
    if x < 1e-6:
        return 1.0
    if x < 3.75:
        t = (x / 3.75) ** 2
        i0 = 1 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492 + t * (0.2659732 + t * (0.0360768 + t * 0.0045813)))))
        i1 = x * (0.5 + t * (0.87890594 + t * (0.51498869 + t * (0.15084934 + t * (0.02658733 + t * (0.00301532 + t * 0.00032411))))))
        return 2 * i1 / (x * i0)
    t = 3.75 / x
    i0 = 0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565 + t * (0.00916281
         + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633 + t * 0.00392377)))))))
    i1 = 0.39894228 + t * (-0.03988024 + t * (-0.00362018 + t * (0.00163801 + t * (-0.01031555
         + t * (0.02282967 + t * (-0.02895312 + t * (0.01787654 - t * 0.00420059)))))))
    return 2 * i1 / (x * i0)


def slot_rn(params, slot, current, amplitude):
    currents, gms, rns = params["sweep_icore"][slot], params["sweep_gm"][slot], params["sweep_rn"][slot]
    if current <= currents[0]:
        gm = gms[0] * current / currents[0]
    else:
        gm = float(np.interp(current, currents, gms))
    if current <= 0 or gm <= 0:
        return 0.0
    fundamental = gm * describing_ratio(amplitude * gm / (params["core_eta"] * current))
    if fundamental <= gms[0]:
        return rns[0] * fundamental / gms[0]
    return float(np.interp(fundamental, gms, rns))


def code_slots(params, code):
    """Lower slot, share towards the next and the ctot-squared scales, as the model's set_code."""
    codes = params["sweep_code"]
    low = 0
    while low < len(codes) - 2 and code >= codes[low + 1]:
        low += 1
    share = (code - codes[low]) / (codes[low + 1] - codes[low])
    ctot = params["ctot"]
    scales = ((ctot[int(codes[low])] / ctot[code]) ** 2, (ctot[int(codes[low + 1])] / ctot[code]) ** 2)
    return low, share, scales


def steering(params, code, gate):
    low, share, _ = code_slots(params, code)
    return (1 - share) * slot_icore(params, low, gate) + share * slot_icore(params, low + 1, gate)


def core_rn(params, code, current, amplitude):
    low, share, (scale_low, scale_high) = code_slots(params, code)
    return (1 - share) * scale_low * slot_rn(params, low, current, amplitude) \
        + share * scale_high * slot_rn(params, low + 1, current, amplitude)


# LINEAR LOOP
def loop_terms(params, code, point):
    """Small-signal coefficients at a steady point (xin_amp, icore, vota) from the model."""
    amplitude, current, gate = point["xin_amp"], point["icore"], point["vota"]
    if not params["vota_low"] < gate < params["vota_high"]:
        raise ParamsError(f"steady VOTA {gate:.4f} V sits on a clamp, the loop is open")
    gain = params["xin_gain"][code]
    motional = amplitude / gain
    rn_now = core_rn(params, code, current, amplitude)
    d_current, d_amplitude, d_gate = 1e-3 * current, 1e-3 * amplitude, 1e-4
    rn_current = (core_rn(params, code, current + d_current, amplitude)
                  - core_rn(params, code, current - d_current, amplitude)) / (2 * d_current)
    rn_amplitude = (core_rn(params, code, current, amplitude + d_amplitude)
                    - core_rn(params, code, current, amplitude - d_amplitude)) / (2 * d_amplitude)
    steer = (steering(params, code, gate + d_gate) - steering(params, code, gate - d_gate)) / (2 * d_gate)
    detector = (detector_target(params, amplitude + d_amplitude)
                - detector_target(params, amplitude - d_amplitude)) / (2 * d_amplitude)
    lm, rm = params["lm"], params["rm"]
    return {
        "rn_ohm": rn_now,
        "pole": (rn_now - rm) / (2 * lm) + motional * gain * rn_amplitude / (2 * lm),
        "current_gain": motional * rn_current / (2 * lm),
        "steer": steer,
        "detector": detector,
        "gain": gain,
    }


def loop_gain(params, terms, frequencies):
    """Return ratio around the loop broken at VOTA; positive at DC for negative feedback."""
    s = 2j * np.pi * np.asarray(frequencies)
    r, c, gm, gout = params["filter_r"], params["filter_c"], params["ota_gm"], params["ota_gout"]
    ota = gm * (1 + s * r * c) / (s * c * (1 + gout * r) + gout)
    detector = terms["detector"] / (1 + s * params["det_tau"])
    envelope = terms["current_gain"] * terms["steer"] * terms["gain"] / (s - terms["pole"])
    return -ota * detector * envelope


def phase_margin(frequencies, values):
    """Phase margin (deg) and crossover (Hz) at the last fall of |L| through 1."""
    magnitude = np.abs(values)
    phase = np.unwrap(np.angle(values))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise ParamsError("the loop gain never falls through 1 in the swept range")
    k = falls[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = math.exp(math.log(frequencies[k]) + share * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    margin = 180 + math.degrees(angle)
    margin = (margin + 180) % 360 - 180
    return margin, crossover


def loop_figures(params, code, point):
    terms = loop_terms(params, code, point)
    frequencies = np.logspace(0, 8, 4001)
    margin, crossover = phase_margin(frequencies, loop_gain(params, terms, frequencies))
    return {"loop_pm_deg": margin, "loop_crossover_hz": crossover, "loop_rn_ohm": terms["rn_ohm"],
            "loop_envelope_pole_hz": terms["pole"] / (2 * math.pi)}


def main(argv):
    if len(argv) != 5:
        print("usage: model_loop.py PARAMS XIN_AMP ICORE VOTA (steady point at code 128)", file=sys.stderr)
        return 2
    try:
        params = read_params(argv[1])
        figures = loop_figures(params, 128, {"xin_amp": float(argv[2]), "icore": float(argv[3]), "vota": float(argv[4])})
    except (ParamsError, ValueError) as error:
        print(f"model_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
