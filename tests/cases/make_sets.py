#!/usr/bin/env python3
"""Parameter sets of the logic bench, from the loop bench's block runs at tt, ss and ff, the drift runs and
the tracking section's runs."""

import argparse
import dataclasses
import json
import math
import os
import subprocess
import sys
import textwrap
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import common, corner_header, loop, model, oscillator  # noqa: E402
from benches.common import BenchError, log  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "cases"
CORNERS = ("tt", "ss", "ff")
DRIFT_TEMPS = (-40, 125)
JOBS = 3
COMMAND = "make cases"

# The track cell: comparator edges at the ladder's taps and the DAC's step, both fractions of vdd, which
# the track bench's ramps and sweep meet within 2 mV at tt, ss and ff. The filter's time constant is
# the bench's step from code 31 to 32 with the section's load, and the hold's is its settling from
# code 63 to within a quarter LSB of code 32, taken as ln(4 x 31) time constants (make track, schematic).
TRACK_TAPS = {"high_rise_v": 0.62, "high_fall_v": 0.60, "low_fall_v": 0.29, "low_rise_v": 0.27}
DAC_STEPS = 64
TRACK_TAU_S = {"tt": 219.6e-6, "ss": 284.4e-6, "ff": 168.4e-6}
HOLD_SETTLE_S = {"tt": 3.33e-6, "ss": 4.29e-6, "ff": 2.51e-6}
HOLD_TAU_S = {corner: value / math.log(4 * 31) for corner, value in HOLD_SETTLE_S.items()}

# Unreachable sets: no band within the control window reaches these, by at least the margin
WINDOW = (0.4, 1.3)
LOW_LIMIT_HZ = 2.50e9
HIGH_LIMIT_HZ = 2.40e9
MARGIN_HZ = 20e6

# What the block runs read; a change since the commit is named in the header
SOURCES = ["benches/loop.py", "benches/pump.py", "benches/divider.py", "benches/sense.py", "benches/common.py",
           "benches/corner_header.py", "benches/model.py", "benches/oscillator.py", "benches/pulses.py", "benches/pulse_step.sv", "benches/steps.py", "benches/tuning.py", "benches/cosim/mash11_cosim.sv",
           "budget/measure.py", "rtl/mash11.sv", "rnm", "spice", "xschem", "signoff/hutch.limits.toml",
           "tests/cases/make_sets.py"]
SIGNOFF_ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def source_commit():
    """The checkout's commit, and the files of SOURCES that differ from it or are new."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, check=True, capture_output=True, text=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--untracked-files=all", "--",
                                              *SOURCES).splitlines())
    return head, changed


# At most JOBS ngspice runs at once, whatever the benches ask for; each run is logged

class Limited:
    def __init__(self, run, jobs, record):
        self.run = run
        self.slots = threading.BoundedSemaphore(jobs)
        self.record = record
        self.lock = threading.Lock()

    def __call__(self, path, outputs=()):
        with self.slots:
            started = time.time()
            cpu = self.run(path, outputs)
            wall = time.time() - started
        with self.lock, open(self.record, "a") as stream:
            stream.write(f"{Path(path).parent.name}/{Path(path).name} cpu_s {cpu:.1f} wall_s {wall:.1f}\n")
        return cpu


def corner_setting(corner):
    for name in SIGNOFF_ENVIRONMENT:
        os.environ.pop(name, None)
    os.environ["SIGNOFF_CORNER"] = corner
    return common.setting("cases")


def at_temperature(setting, temp):
    """The corner's process and supply at another temperature, in a folder of its own."""
    corners = corner_header.corners()
    folder = setting.folder(f"drift_{'m' if temp < 0 else ''}{abs(temp)}")
    header = folder / "header.spice"
    header.write_text(corner_header.header(corners[setting.corner] | {"temp": temp}))
    return dataclasses.replace(setting, header=header, temp=float(temp)), folder


def drift_runs(setting, preset):
    """The preset band at the preset vtune at -40 and 125 C, and at the corner's own temperature, each
    from its own operating point (no settled varactor bias carried over)."""
    text, tank, _, _ = loop.hierarchy(setting)
    nodes = loop.inner_nodes(text, "tankcap")
    temps = sorted({*DRIFT_TEMPS, int(setting.temp)})
    with ThreadPoolExecutor(len(temps)) as pool:
        futures = {temp: pool.submit(loop.open_runs, *at_temperature(setting, temp), tank, nodes,
                                     [(preset.band, preset.vtune)]) for temp in temps}
        found = {temp: future.result()[0][2] for temp, future in futures.items()}
    for temp, frequency in found.items():
        log(f"band {preset.band} at {preset.vtune:.4f} V and {temp} C: {frequency / 1e9:.5f} GHz")
    return found


def track_runs(setting, preset):
    """The tracking section over vtrk at the preset band and vtune, as benches/oscillator.py --track runs it:
    both ends of the DAC, its quarters, and mid-code with 50 mV either side."""
    vdd = setting.vdd
    middle = vdd * oscillator.TRACK_CODES[1] / oscillator.DAC_STEPS
    values = sorted({*(vdd * code / oscillator.DAC_STEPS for code in oscillator.TRACK_CODES), vdd / 4, 3 * vdd / 4,
                     middle - oscillator.KVCO_STEP_V, middle + oscillator.KVCO_STEP_V})
    runner = oscillator.Runner(setting, "oscillator_track")
    kick = oscillator.kicks(runner)
    points = [(oscillator.Point(preset.band, preset.vtune, vtrk=value), kick[preset.band]) for value in values]
    found = runner.run([("track", points, None)])[0]
    table = sorted((result["point"].vtrk, oscillator.oscillating(result)) for result in found)
    for value, frequency in table:
        log(f"band {preset.band} at {preset.vtune:.4f} V, vtrk {value:.4f} V: {frequency / 1e9:.5f} GHz")
    return table


def run_corner(corner):
    setting = corner_setting(corner)
    folder = setting.folder("blocks")
    record = setting.work / "ngspice_runs.txt"
    record.unlink(missing_ok=True)
    common.ngspice = Limited(common.ngspice, JOBS, record)
    started = time.time()

    head, changed = source_commit()
    params = {"corner": corner, "vdd": setting.vdd, "temp": setting.temp}
    preset = loop.block_runs(setting, folder, params)
    loop.dynamic_runs(setting, folder, preset, params)
    loop.model_params(setting, folder, preset, params)
    frequencies = drift_runs(setting, preset)
    tracking = track_runs(setting, preset)

    bands = preset.bands_hz
    band = preset.band
    neighbours = (max(band - 1, 0), min(band + 1, 15))
    summary = {
        "corner": corner, "vdd": setting.vdd, "temp": setting.temp, "band": band, "vtune_v": preset.vtune,
        "bands_0v85_hz": bands, "band_step_hz": (bands[neighbours[0]] - bands[neighbours[1]]) / (neighbours[1] - neighbours[0]),
        "kvco_hz_per_v": preset.gain(),
        "table_hz_at_vtune": preset.frequency(),
        "drift_runs_hz": {str(temp): value for temp, value in frequencies.items()},
        "drift_hz": frequencies[DRIFT_TEMPS[1]] - frequencies[DRIFT_TEMPS[0]],
        "track_runs": tracking,
        "wall_s": time.time() - started,
        "commit": head,
        "changed": changed,
    }
    loop.write_json(setting.work / "cases.json", summary)
    moves = track_moves(tracking, setting.vdd)
    log(f"{corner}: band {band} at {preset.vtune:.4f} V, band step {summary['band_step_hz'] / 1e6:.1f} MHz, "
        f"Kvco {summary['kvco_hz_per_v'] / 1e6:.1f} MHz/V, drift {summary['drift_hz'] / 1e6:+.2f} MHz from "
        f"{DRIFT_TEMPS[0]} to {DRIFT_TEMPS[1]} C, track {moves[0] / 1e6:+.2f} / {moves[1] / 1e6:+.2f} MHz at its ends, "
        f"wall {summary['wall_s']:.0f} s")


# Sets

def track_moves(table, vdd):
    """The tracking section's move from mid-code (vdd/2) to the table's lowest and highest vtrk."""
    try:
        grid, values = (np.asarray(column, float) for column in zip(*table))
    except (TypeError, ValueError):
        raise BenchError(f"the tracking table is not a list of (vtrk, frequency) pairs: {table}") from None
    if grid.size < 2 or np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(values)):
        raise BenchError(f"the tracking table needs two or more ascending vtrk points: {table}")
    if not grid[0] <= vdd / 2 <= grid[-1]:
        raise BenchError(f"the tracking table does not hold mid-code ({vdd / 2:.4f} V)")
    middle = float(np.interp(vdd / 2, grid, values))
    return float(values[0] - middle), float(values[-1] - middle)


def track_params(corner, vdd):
    return {**{key: fraction * vdd for key, fraction in TRACK_TAPS.items()}, "lsb_v": vdd / DAC_STEPS,
            "tau_s": TRACK_TAU_S[corner], "hold_tau_s": HOLD_TAU_S[corner]}


def drifts(summary):
    """The band's drift from the set's temperature to -40 C and to 125 C, and from -40 to 125 C."""
    runs = {float(temp): value for temp, value in summary["drift_runs_hz"].items()}
    try:
        own, cold, hot = (runs[float(temp)] for temp in (summary["temp"], *DRIFT_TEMPS))
    except KeyError as missing:
        raise BenchError(f"no drift run at {missing.args[0]} C") from None
    return cold - own, hot - own, hot - cold


def window_range(params):
    """Lowest and highest frequency of any band within the control window, the table read on straight
    lines with its end segments extended, as rnm/oscillator.sv reads it."""
    grid = np.asarray(params["oscillator"]["vtune_v"], float)
    points = np.linspace(*WINDOW, 91)
    index = np.searchsorted(grid[1:-1], points, side="left")
    found = []
    for row in params["oscillator"]["freq_hz"]:
        row = np.asarray(row, float)
        found.append(row[index] + (row[index + 1] - row[index]) * (points - grid[index]) / (grid[index + 1] - grid[index]))
    return float(np.min(found)), float(np.max(found))


def shifted(params, shift_hz):
    moved = json.loads(json.dumps(params))
    moved["oscillator"]["freq_hz"] = [[value + shift_hz for value in row] for row in params["oscillator"]["freq_hz"]]
    return moved


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def header(corner, summary):
    work = RUNS / corner
    changed = summary["changed"]
    lines = [
        f"Model parameters at {corner}, generated by tests/cases/make_sets.py ({COMMAND}) from runs made at "
        f"commit {summary['commit']}" + (f", with these files changed or new: {', '.join(changed)}." if changed else "."),
        f"Fitted by benches/loop.py (model_params) from the loop bench's block runs in {relative(work / 'blocks')}: "
        "oscillator, pump and filter, divider and bias, sense, the pulse run and the vtune step runs, schematic, "
        "with the corner's header from "
        "benches/corner_header.py.",
        f"oscillator.drift_hz is band {summary['band']} at {summary['vtune_v']:.4f} V at {DRIFT_TEMPS[1]} C less "
        f"that at {DRIFT_TEMPS[0]} C, with the corner's process and supply (60 ns oscillator runs in "
        f"{relative(work)}/drift_*). drift_cold_hz and drift_hot_hz are the same band at {DRIFT_TEMPS[0]} C and at "
        f"{DRIFT_TEMPS[1]} C less that at the set's temperature.",
        f"oscillator.track_vtrk_v and track_hz are band {summary['band']} at {summary['vtune_v']:.4f} V over vtrk, from "
        f"the blocks bench's oscillator runs with its loads (benches/oscillator.py, as --track runs them, in "
        f"{relative(work)}/oscillator_track); the models take the move from vtrk = vdd/2.",
        f"The track's edges are the ladder's taps ({', '.join(f'{key} {value:.2f}' for key, value in TRACK_TAPS.items())} "
        f"of vdd) and lsb_v is vdd/{DAC_STEPS}, the cell's design values. tau_s ({TRACK_TAU_S[corner] * 1e6:.1f} us) "
        f"is the track bench's step from code 31 to 32, and hold_tau_s ({HOLD_TAU_S[corner] * 1e6:.2f} us) its hold's "
        f"settling from code 63 to a quarter LSB of code 32 ({HOLD_SETTLE_S[corner] * 1e6:.2f} us) over ln(124) "
        "(make track, schematic, by hand).",
    ]
    return "\n".join(textwrap.fill(line, 100) for line in lines)


def write_sets():
    sets, notes, summaries = {}, {}, {}
    for corner in CORNERS:
        work = RUNS / corner
        try:
            summary = json.loads((work / "cases.json").read_text())
            params = json.loads((work / "blocks" / "model_params.json").read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"{corner}: no whole run in {relative(work)} ({error}); run {COMMAND}") from None
        if not math.isfinite(summary.get("drift_hz", math.nan)) or "commit" not in summary:
            raise BenchError(f"{corner}: {relative(work / 'cases.json')} holds no drift or no commit")
        if "track_runs" not in summary:
            raise BenchError(f"{corner}: {relative(work / 'cases.json')} holds no tracking runs; run {COMMAND}")
        params = {"corner": corner, "vdd": params["vdd"], "temp": summary["temp"], **params}
        track_moves(summary["track_runs"], params["vdd"])
        cold, hot, drift = drifts(summary)
        params["oscillator"]["drift_hz"] = drift
        params["oscillator"]["drift_cold_hz"] = cold
        params["oscillator"]["drift_hot_hz"] = hot
        params["oscillator"]["track_vtrk_v"] = [value for value, _ in summary["track_runs"]]
        params["oscillator"]["track_hz"] = [frequency for _, frequency in summary["track_runs"]]
        params["track"] = track_params(corner, params["vdd"])
        sets[corner], notes[corner], summaries[corner] = params, header(corner, summary), summary

    low, high = window_range(sets["tt"])
    down = math.ceil((high - LOW_LIMIT_HZ + MARGIN_HZ) / 1e6) * 1e6
    up = math.ceil((HIGH_LIMIT_HZ - low + MARGIN_HZ) / 1e6) * 1e6
    sets["tt_low"] = shifted(sets["tt"], -down)
    sets["tt_high"] = shifted(sets["tt"], up)
    notes["tt_low"] = notes["tt"] + "\n" + textwrap.fill(
        f"Every band of the tt set moved down by {down / 1e6:.0f} MHz, so that the highest band reaches "
        f"{(high - down) / 1e9:.4f} GHz at most within {WINDOW[0]} to {WINDOW[1]} V, short of "
        f"{LOW_LIMIT_HZ / 1e9:.2f} GHz.", 100)
    notes["tt_high"] = notes["tt"] + "\n" + textwrap.fill(
        f"Every band of the tt set moved up by {up / 1e6:.0f} MHz, so that the lowest band reaches "
        f"{(low + up) / 1e9:.4f} GHz at least within {WINDOW[0]} to {WINDOW[1]} V, above "
        f"{HIGH_LIMIT_HZ / 1e9:.2f} GHz.", 100)
    for name, params in sets.items():
        common.write_whole(CASES / f"{name}.txt", model.params_text(params, notes[name]))
        low_hz, high_hz = window_range(params)
        log(f"{name}.txt: bands span {low_hz / 1e9:.4f} to {high_hz / 1e9:.4f} GHz within the control window")
    for corner, summary in summaries.items():
        bands = " ".join(f"{value / 1e9:.4f}" for value in summary["bands_0v85_hz"])
        log(f"{corner}: bands 0 to 15 at 0.85 V (GHz): {bands}")
        log(f"{corner}: band {summary['band']} at {summary['vtune_v']:.4f} V, band step {summary['band_step_hz'] / 1e6:.1f} "
            f"MHz, Kvco {summary['kvco_hz_per_v'] / 1e6:.1f} MHz/V, drift_hz {summary['drift_hz'] / 1e6:+.2f} MHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, help="make the block and drift runs of this corner in build/cases")
    parser.add_argument("--write", action="store_true", help="write the sets in tests/cases from the runs")
    args = parser.parse_args()
    if not args.corner and not args.write:
        parser.error("give --corner CORNER or --write")
    try:
        if args.corner:
            run_corner(args.corner)
        if args.write:
            write_sets()
    except BenchError as failure:
        print(f"make_sets failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
