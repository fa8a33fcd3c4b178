#!/usr/bin/env python3
"""Figures of the quad bench from the waves and the log that benches/quad.spice leaves in the run folder."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import quad_measure  # noqa: E402

FREQUENCIES_MHZ = (2400, 2500)
TUNING_TOLERANCE = 0.005
TANK_LINE = re.compile(r"^tank_mhz_(\d+)\s*=\s*(\S+)\s*$")


def check_tuning(log):
    """The deck tunes the tank to each drive frequency from an AC run; a failed tuning voids the run."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise quad_measure.MeasureError(f"{log}: unreadable ({error})") from error
    tuned = {}
    for line in lines:
        match = TANK_LINE.match(line.strip())
        if match:
            try:
                tuned[int(match.group(1))] = float(match.group(2))
            except ValueError as error:
                raise quad_measure.MeasureError(f"{log}: unparsed line {line!r}") from error
    for mhz in FREQUENCIES_MHZ:
        if mhz not in tuned:
            raise quad_measure.MeasureError(f"{log}: no tank tuning at {mhz} MHz")
        if not math.isfinite(tuned[mhz]) or abs(tuned[mhz] / mhz - 1) > TUNING_TOLERANCE:
            raise quad_measure.MeasureError(f"{log}: tank tuned to {tuned[mhz]} MHz for {mhz} MHz")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise quad_measure.MeasureError("SIGNOFF_DIR is not set")
    check_tuning(Path(folder) / "run.log")
    quad_measure.main([Path(folder) / f"quad_{mhz}.txt" for mhz in FREQUENCIES_MHZ])


if __name__ == "__main__":
    try:
        main()
    except quad_measure.MeasureError as error:
        print(f"quad_post: {error}", file=sys.stderr)
        sys.exit(1)
