#!/usr/bin/env python3
"""Draws doc/pulling.png and doc/rn_core_current.png from the model parameters of `make model-params`."""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model_loop  # noqa: E402
from model_params import pulling_ppm  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def load(corner):
    path = ROOT / "build" / "model" / f"params_{corner}.txt"
    if not path.exists():
        raise SystemExit(f"no {path}: run make model-params first")
    return model_loop.read_params(path)


def main():
    params = {corner: load(corner) for corner in CORNERS}

    # PULLING AGAINST CODE
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    codes = np.arange(256)
    for corner in CORNERS:
        ppm = [pulling_ppm(params[corner]["ctot"][code]) for code in codes]
        axis.plot(codes, ppm, color=COLOURS[corner], label=corner)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("load code")
    axis.set_ylabel("frequency against f_rated (ppm)")
    axis.set_title("Pulling, small-signal at the steady core current (make model-params)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "pulling.png")

    # RN AGAINST CORE CURRENT
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in CORNERS:
        table = params[corner]
        for slot, style in zip(range(len(table["sweep_code"])), ("-", "--", ":")):
            current = table["sweep_icore"][slot] * 1e6
            rn = table["sweep_rn"][slot]
            code = int(table["sweep_code"][slot])
            axis.plot(current, rn, style, color=COLOURS[corner], label=f"{corner}, code {code}")
    axis.axhline(80, color="black", linewidth=0.6)
    axis.set_xscale("log")
    axis.set_xlabel("core DC current (uA)")
    axis.set_ylabel("negative resistance Rn (ohm)")
    axis.set_title("Rn against core current, small-signal (make model-params)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "rn_core_current.png")


if __name__ == "__main__":
    main()
