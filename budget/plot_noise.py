#!/usr/bin/env python3
"""Phase-noise plot by source from the phase_noise.json of a benches/noise.py run."""

import argparse
import json
import sys

import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="phase_noise.json of a noise run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="HUTCH phase noise by source at tt (estimate, schematic)")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        with open(args.data) as handle:
            data = json.load(handle)
        freq = np.asarray(data["freq_hz"], dtype=float)
        sources = {name: np.asarray(values, dtype=float) for name, values in data["ssb_dbc"].items()}
        carrier = float(data["carrier_hz"])
        jitter = float(data["jitter_ps"])
        allowance = float(data["allowance_ps"])
    except (OSError, KeyError, ValueError, TypeError) as error:
        sys.exit(f"{args.data}: {error}")
    if not sources or any(values.shape != freq.shape for values in sources.values()):
        sys.exit(f"{args.data}: spectra do not match the frequency grid")

    total = 10 * np.log10(sum(10 ** (values / 10) for values in sources.values()))
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=90)
    for name, values in sources.items():
        axes.semilogx(freq, values, linewidth=1, label=name)
    axes.semilogx(freq, total, color="black", linewidth=1.6, label="total")
    axes.axvspan(10e3, 50e6, color="0.93", zorder=0)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(max(total.min() - 40, -180), total.max() + 20)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"SSB phase noise at {carrier / 1e9:.4f} GHz (dBc/Hz)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.text(0.99, 0.97, f"{jitter:.2f} ps rms from 10 kHz to 50 MHz, with {allowance:.2f} ps\nfor the feedback "
              "divider, detector and reference buffers (not drawn)", transform=axes.transAxes, ha="right", va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
