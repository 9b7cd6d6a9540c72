#!/usr/bin/env python3
"""Draws doc/duty.png from the values.csv files of signoff runs of the duty bench with its mismatch seeds
(make datasheet-runs runs one for each corner)."""

import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ("ss_cold", "tt", "ff_hot")


def read_duty(paths):
    """Nominal duty and the seeds' duties for each corner."""
    nominal, seeds = {}, {corner: [] for corner in CORNERS}
    for path in paths:
        read_file(path, nominal, seeds)
    for corner in CORNERS:
        if corner not in nominal or not seeds[corner]:
            raise SystemExit(f"no nominal duty or no seeds at {corner} in {', '.join(map(str, paths))}")
    return nominal, seeds


def read_file(path, nominal, seeds):
    if not pathlib.Path(path).exists():
        raise SystemExit(f"no {path}")
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            where = row["where"].split()
            if row["row"] == "duty" and len(where) == 1:
                nominal[where[0]] = float(row["value"])
            elif row["row"] == "duty_mismatch_corners" and len(where) == 3 and where[1] == "sample":
                seeds[where[0]].append(float(row["value"]))


def main(argv):
    paths = argv[1:] or [ROOT / f"build/signoff/duty_mc.{corner}/spec/values.csv" for corner in CORNERS]
    nominal, seeds = read_duty(paths)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for place, corner in enumerate(CORNERS):
        axis.scatter([place] * len(seeds[corner]), seeds[corner], color="tab:blue", s=12,
                     label="16 mismatch seeds" if place == 0 else None)
        axis.scatter([place], [nominal[corner]], color="black", marker="_", s=400,
                     label="nominal" if place == 0 else None)
    axis.axhspan(45, 55, color="tab:green", alpha=0.08)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylim(44, 56)
    axis.set_ylabel("CLK duty cycle (%)")
    axis.set_title("Duty cycle, schematic squarer (make datasheet-runs, duty bench)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "duty.png")


if __name__ == "__main__":
    main(sys.argv)
