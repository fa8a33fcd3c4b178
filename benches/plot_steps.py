#!/usr/bin/env python3
"""Step comparison plot from a loop run's step_compare.json: the models against the transistors.

Three panels: the loop's offset after the phase step (transistor deck and the models' run of it),
the oscillator's four-cycle mean frequency after the fraction step, and the loop's offset over
the settling run and the models' run of it.
"""

import argparse
import json
import sys

import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="step_compare.json of a loop run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="HUTCH at tt: real-number models against transistors (schematic)")
    args = parser.parse_args()
    try:
        records = json.loads(open(args.data).read())
        phase = [np.asarray(item, dtype=float) for item in records["phase"]]
        when, measured, modelled = (np.asarray(item, dtype=float) for item in records["frequency"][:3])
        step_hz = float(records["frequency"][3])
        settle = [np.asarray(item, dtype=float) for item in records["settle"]]
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        print(f"plot_steps: {args.data} is not a step comparison record: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (first, second, third) = plt.subplots(3, 1, figsize=(6, 6.6), dpi=90)
    ref, error, model_ref, model_error = phase
    count = 50
    first.plot(ref[:count] * 1e9, error[:count] * 1e12, "o-", markersize=2, linewidth=0.8, label="transistor deck")
    first.plot(model_ref[:count] * 1e9, model_error[:count] * 1e12, linewidth=1.0, label="models")
    first.set_ylabel("loop offset (ps)")
    first.set_xlabel("time (ns), phase step at the first edge")
    first.set_title(args.title, fontsize=9)

    base = measured[0]  # the transistors' first window after the step
    second.plot(when * 1e9, (measured - base) / 1e6, "o-", markersize=3, linewidth=0.8, label="transistor deck")
    second.plot(when * 1e9, (modelled - base) / 1e6, "s-", markersize=3, linewidth=1.0, label="models")
    second.set_ylabel("frequency (MHz), from the\ntransistors' first window")
    second.set_xlabel(f"time (ns), fraction step of {step_hz / 1e6:+.1f} MHz")

    ref, error, model_ref, model_error = settle
    third.plot(ref * 1e6, error * 1e12, linewidth=0.8, label="settling run")
    third.plot(model_ref * 1e6, model_error * 1e12, linewidth=1.0, label="models")
    third.set_ylabel("loop offset (ps)")
    third.set_xlabel("time (us), settling run")
    for axis in (first, second, third):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
