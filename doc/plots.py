#!/usr/bin/env python3
"""Datasheet plots: the typical curve, the error after trim from a sign-off run, and the model's reading error."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from peltick_measure import MeasureError, load_curve

SIZE, DPI = (5.0, 3.2), 110
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red", "fs_cold": "tab:purple"}


def typical_curve(out):
    curve, temps, freqs, residual = load_curve(ROOT / "model" / "typical_curve.csv")
    grid = np.linspace(curve.low, curve.high, 200)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(grid, curve.frequency(grid) / 1e6, color="black", linewidth=1, label="fitted curve")
    axis.plot(temps, np.asarray(freqs) / 1e6, "o", markersize=4, color="tab:green", label="transistor sweep")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("oscillator frequency (MHz)")
    axis.set_title(f"typical f(T), tt 1.8 V, extracted core (fit residual {residual:.3f} C)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "typical_curve.png")


def trim_errors(run, out, label):
    """Every corner and sample of the tempco bench in one signoff run folder."""
    folders = sorted((run / "spec" / "tempco").glob("*/command.log"))
    if not folders:
        raise MeasureError(f"no tempco runs under {run}")
    figure, axis = plt.subplots(figsize=SIZE)
    for log in folders:
        name = log.parent.name
        corner = name.split("_sample_")[0]
        found = re.findall(r"^trimmed_c_(m?\d+)c = (\S+)$", log.read_text(), re.M)
        if len(found) != 8:
            raise MeasureError(f"{log} holds {len(found)} trimmed errors, not 8")
        temps = [-float(tag[1:]) if tag.startswith("m") else float(tag) for tag, _ in found]
        errors = [float(value) for _, value in found]
        order = np.argsort(temps)
        sample = "_sample_" in name
        axis.plot(np.array(temps)[order], np.array(errors)[order], color=COLOURS[corner],
                  linewidth=0.6 if sample else 1.8, alpha=0.5 if sample else 1.0,
                  label=None if sample else f"{corner} (thin lines: mismatch samples)")
    axis.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-5, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-5.5, 5.5)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after one-point trim (C)")
    axis.set_title(f"settled frequency, extracted core, {label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "trim_error.png")


def reading_errors(records, out, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in COLOURS:
        path = records / "spec" / "linearity" / corner / "linearity.csv"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
        temps = [float(row["temp_c"]) for row in rows]
        axis.plot(temps, [float(row["reading_error_c"]) for row in rows], ".", markersize=2,
                  color=COLOURS[corner], alpha=0.6)
        axis.plot(temps, [float(row["settled_error_c"]) for row in rows], color=COLOURS[corner],
                  linewidth=1.5, label=f"{corner}: settled (line), one reading (dots)")
    axis.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-5, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("reading error after trim (C)")
    axis.set_title(f"model with the RTL, 1 C steps, {label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "reading_error.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, help="a signoff run folder of peltick.toml, such as build/signoff/peltick")
    parser.add_argument("--records", type=Path, help="the run folder of make records, such as build/records")
    parser.add_argument("--label", default="", help="the run that made the figures, printed in the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    typical_curve(args.out)
    if args.signoff:
        trim_errors(args.signoff, args.out, args.label)
    if args.records:
        reading_errors(args.records, args.out, args.label)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
