#!/usr/bin/env python3
"""Tuning plot of the 16 bands from an oscillator run's oscillator.json."""

import argparse
import json
import sys

import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="oscillator.json of an oscillator run folder")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args()
    try:
        record = json.loads(open(args.data).read())
        oscillator = record["params"]["oscillator"]
        vtune = np.asarray(oscillator["vtune_v"], dtype=float)
        table = np.asarray(oscillator["freq_hz"], dtype=float) / 1e9
        runs = np.asarray(record["measured"], dtype=float)
        corner = record["corner"]
        if table.shape != (16, vtune.size) or runs.ndim != 2 or runs.shape[1] != 3:
            raise ValueError(f"table of shape {table.shape} for {vtune.size} points")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot_tuning: {args.data} is not an oscillator record: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=90)
    axes.axvspan(0.4, 1.3, color="0.92", label="control window")
    for target in (2.40, 2.50):
        axes.axhline(target, color="tab:red", linewidth=0.8, linestyle="--")
    for code, row in enumerate(table):
        axes.plot(vtune, row, color=pyplot.cm.viridis(code / 15), linewidth=1)
        axes.annotate(str(code), (vtune[-1], row[-1]), xytext=(3, 0), textcoords="offset points", fontsize=6,
                      va="center")
    axes.plot(runs[:, 1], runs[:, 2] / 1e9, "k.", markersize=2.5, label="runs (rest from the shape)")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands 0 to 15 at {corner} (schematic, blocks bench)", fontsize=9)
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
