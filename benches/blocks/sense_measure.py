#!/usr/bin/env python3
"""Thresholds of the vtune sense from the vsense_ramp deck's record: python3 sense_measure.py TABLE VDD"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from quad_measure import crossings  # noqa: E402
from spice_table import read_table  # noqa: E402

# stimulus times of benches/blocks/vsense_ramp.spice (s)
EN_RISE = 4e-6
RAMP_START = 8e-6
RAMP_TOP = 32e-6
RAMP_END = 56e-6


class MeasureError(Exception):
    pass


def threshold(time, vtune, output, level, direction, start, stop):
    """vtune at the one crossing of output in (start, stop); none or several is an error."""
    found = [at for at in crossings(time, output, level, direction > 0) if start < at < stop]
    edge = "rising" if direction > 0 else "falling"
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {edge} output edges between {start * 1e6:.1f} and "
                           f"{stop * 1e6:.1f} us, expected one")
    return float(np.interp(found[0], time, vtune))


def sense_thresholds(table, vdd):
    """Tail and window thresholds from the record (vtune held while en is low, then up and down)."""
    names = ("time", "v(vtune)", "v(tail_en)", "v(vtok)")
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"sense record lacks {', '.join(missing)}")
    time, vtune, tail_en, vtok = (np.asarray(table[name], float) for name in names)
    half = vdd / 2
    if time[-1] < RAMP_END:
        raise MeasureError(f"sense record ends at {time[-1] * 1e6:.1f} us, before the ramp ends")

    # both outputs stay low while en is low, and while the sense wakes with vtune at 0 V
    for name, part in (("while en is low", time < EN_RISE), ("as en rises", (time >= EN_RISE) & (time < RAMP_START))):
        if max(tail_en[part].max(), vtok[part].max()) > 0.1 * vdd:
            raise MeasureError(f"tail_en or vtok moves {name}")

    up, down = (RAMP_START, RAMP_TOP), (RAMP_TOP, RAMP_END)
    low_up = threshold(time, vtune, vtok, half, +1, *up)
    high_up = threshold(time, vtune, vtok, half, -1, *up)
    high_down = threshold(time, vtune, vtok, half, +1, *down)
    low_down = threshold(time, vtune, vtok, half, -1, *down)
    figures = {
        "tail_on_v": threshold(time, vtune, tail_en, half, +1, *up),
        "tail_off_v": threshold(time, vtune, tail_en, half, -1, *down),
        "vtok_low_v": (low_up + low_down) / 2,
        "vtok_high_v": (high_up + high_down) / 2,
        "vtok_low_up_v": low_up,
        "vtok_low_down_v": low_down,
        "vtok_high_up_v": high_up,
        "vtok_high_down_v": high_down,
    }
    if not figures["tail_off_v"] < figures["tail_on_v"]:
        raise MeasureError("tail_en shows no hysteresis")
    if not figures["vtok_low_v"] < figures["vtok_high_v"]:
        raise MeasureError("vtok window edges are swapped")
    return figures


def main(argv):
    if len(argv) != 3:
        raise MeasureError("usage: sense_measure.py TABLE VDD")
    # ngspice's progress line has no newline of its own
    print(flush=True)
    try:
        table = read_table(argv[1])
        vdd = float(argv[2])
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from error
    for name, value in sense_thresholds(table, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"sense_measure: {error}", file=sys.stderr)
        sys.exit(1)
