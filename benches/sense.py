#!/usr/bin/env python3
"""Vtune sense on transistors at one corner: the tail enable's two thresholds and the vtok window, from a slow ramp."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402

# vtune ramps 0 to vdd and back at about 0.1 V/us, so 20 ns of comparator delay is 2 mV
HOLD_S = 1e-6
RAMP_S = 18e-6
STEP_S = 20e-9
COLUMNS = ("v(vtune)", "v(tail_en)", "v(vtok)")


# Measurements

def read_sweep(path):
    """The columns of a sweep or ramp written by wrdata with its vector names."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: {len(lines)} lines, a header and a sweep expected")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} in the header {header}")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a line of the sweep is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: the sweep's rows are not {len(header)} finite numbers each")
    return {name: table[:, header.index(name)] for name in COLUMNS}


def ramp_halves(sweep):
    """The rising and the falling half of a ramp of vtune from its low end to its peak and back,
    each kept strictly monotonic (repeated values at the ramp's corners are dropped)."""
    vtune = sweep["v(vtune)"]
    peak = int(np.argmax(vtune))
    low = vtune.min()
    if peak == 0 or peak == vtune.size - 1 or vtune[0] > low + 1e-6 or vtune[-1] > low + 1e-6:
        raise BenchError("vtune does not ramp from its low end up to a peak and back down")
    start = int(np.flatnonzero(vtune[:peak] <= low + 1e-6)[-1])
    stop = peak + int(np.flatnonzero(vtune[peak:] <= low + 1e-6)[0])
    halves = []
    for first, last, sign in ((start, peak, 1), (peak, stop, -1)):
        index = np.arange(first, last + 1)
        keep = [index[0]]
        for row in index[1:]:
            if sign * (vtune[row] - vtune[keep[-1]]) > 0:
                keep.append(row)
        halves.append({name: column[keep] for name, column in sweep.items()})
    return halves


def crossings(vtune, wave, level):
    """vtune at each crossing of level, interpolated, and the direction of each (+1 rising, -1 falling)."""
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    where = vtune[index] + (level - wave[index]) * (vtune[index + 1] - vtune[index]) / (wave[index + 1] - wave[index])
    return where, np.where(above[index + 1], 1, -1)


def settled_crossing(vtune, wave, level, direction, what):
    """vtune of the last crossing, which must go the given way: past it the output keeps its new state
    to the end of the sweep.

    Inside the hysteresis band both states are DC solutions, and under some solver settings the
    sweep hops between them before the old state ends, so earlier crossings are counted and logged
    but do not set the threshold.
    """
    where, directions = crossings(vtune, wave, level)
    words = {1: "rise", -1: "fall"}
    if not directions.size or directions[-1] != direction:
        found = ", ".join(f"{words[sign]} at {value:.3f} V" for value, sign in zip(where, directions)) or "none"
        raise BenchError(f"{what}: the sweep does not end on a {words[direction]}, found {found}")
    if directions.size > 1:
        common.log(f"{what}: {directions.size - 1} earlier crossings from {where[0]:.3f} V, the last {words[direction]} "
            f"at {where[-1]:.3f} V taken")
    return float(where[-1])


def window(vtune, wave, level, what):
    """The vtune range in which wave is high: low at both ends of the sweep, high once in between."""
    where, directions = crossings(vtune, wave, level)
    order = np.argsort(where)
    edges = where[order]
    rising = directions[order] * (1 if vtune[-1] > vtune[0] else -1)
    if list(rising) != [1, -1]:
        raise BenchError(f"{what}: vtok is not high over exactly one range of vtune (edges at {np.round(edges, 3)})")
    return float(edges[0]), float(edges[1])


def thresholds(up, down, vdd):
    """Tail on and off and the vtok window from a sweep of vtune up and one down.

    The tail turns on where tail_en last rises on the way up and off where it last falls on the way down. The
    window is taken as the mean of both sweeps, since the model has no hysteresis on vtok."""
    level = vdd / 2
    for name, sweep, sign in (("up", up, 1), ("down", down, -1)):
        steps = np.diff(sweep["v(vtune)"])
        if steps.size < 2 or not np.all(sign * steps > 0):
            raise BenchError(f"the {name} sweep's vtune does not {'rise' if sign > 0 else 'fall'} at every point")
    tail_on = settled_crossing(up["v(vtune)"], up["v(tail_en)"], level, 1, "tail_en, vtune rising")
    tail_off = settled_crossing(down["v(vtune)"], down["v(tail_en)"], level, -1, "tail_en, vtune falling")
    if not tail_off < tail_on:
        raise BenchError(f"the tail turns off at {tail_off:.3f} V, not below where it turns on ({tail_on:.3f} V)")
    low_up, high_up = window(up["v(vtune)"], up["v(vtok)"], level, "vtune rising")
    low_down, high_down = window(down["v(vtune)"], down["v(vtok)"], level, "vtune falling")
    return {"tail_on_v": tail_on, "tail_off_v": tail_off, "vtok_low_v": 0.5 * (low_up + low_down),
            "vtok_high_v": 0.5 * (high_up + high_down), "vtok_rising_v": [low_up, high_up],
            "vtok_falling_v": [low_down, high_down]}


# Deck

def write_deck(setting, folder, name="sense_ramp"):
    vdd = setting.vdd
    body = [
        f"vsupply vdd 0 {vdd}",
        f"venable en 0 {vdd}",
        f"vtune vtune 0 pwl(0 0 {HOLD_S:g} 0 {HOLD_S + RAMP_S:g} {vdd:.4f} {HOLD_S + 2 * RAMP_S:g} 0)",
        "xsense vtune en tail_en vtok vdd 0 vsense",
        "",
        "* flip-flop D input on vtok, the bias cell's switch inverter on tail_en",
        "xflop 0 vtok vdd 0 0 vdd vdd flop sky130_fd_sc_hd__dfrtp_1",
        "xmload_p tail_enb tail_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15",
        "xmload_n tail_enb tail_en 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15",
    ]
    vectors = " ".join(COLUMNS)
    lines = [
        f"* HUTCH vtune sense at {setting.corner}, vtune ramped up then down ({name})",
        *common.includes(setting, folder, "\n".join(body)),
        "",
        *body,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_S:g} {HOLD_S + 2 * RAMP_S:g} 0 {STEP_S:g}",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ]
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(setting, folder, name="sense_ramp"):
    """The sense cell's thresholds at the corner; also written to sense.json in folder."""
    folder = Path(folder)
    path = write_deck(setting, folder, name)
    output = f"{name}.txt"
    (folder / output).unlink(missing_ok=True)
    cpu = common.ngspice(path, [output])
    found = thresholds(*ramp_halves(read_sweep(folder / output)), setting.vdd)
    common.log(f"sense at {setting.corner}: tail on {found['tail_on_v']:.3f} V, off {found['tail_off_v']:.3f} V, "
               f"vtok {found['vtok_low_v']:.3f} to {found['vtok_high_v']:.3f} V, CPU {cpu:.1f} s")
    result = {**found, "cpu_s": cpu}
    common.write_whole(folder / "sense.json", json.dumps(result, indent=1) + "\n")
    return result


def main():
    setting = common.setting("sense")
    try:
        result = measure(setting, setting.folder("sense"))
    except BenchError as failure:
        print(f"sense failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
