#!/usr/bin/env python3
"""Track cell on transistors at one corner: comparator edges, DAC levels, a code step and the hold at vtrk, supply power."""

import dataclasses
import json
import math
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402

CODES = 64
PRESET_FRACTION = 0.4722
# zero ramps between these fractions of vdd at about 1.2 V/ms, so 1 us of comparator delay is about 1 mV
RAMP_LOW_FRACTION = 0.15
RAMP_HIGH_FRACTION = 0.80
RAMP_HOLD_S = 20e-6
RAMP_S = 1e-3
RAMP_STEP_S = 1e-6
STEP_FROM, STEP_TO = 31, 32
STEP_AT_S = 20e-6
# about seven of ss's time constants, so the step has settled over the last tenth of the run
STEP_STOP_S = 1.8e-3
STEP_STEP_S = 1e-6
HOLD_AT_S = 1e-6
HOLD_STOP_S = 21e-6
HOLD_STEP_S = 10e-9
HOLD_TOLERANCE_LSB = 0.25
POWER_UP_S = 1e-6
# an AC run of tankcap alone put 1.34 to 1.40 pF of tracking section on vtrk at tt, ss and ff
VTRK_LOAD_F = 1.4e-12
# test currents drawn from vtrk, about the section's junction leakage at ss (2.4 nA at 125 C)
LEAK_STEP_A = 1e-9
LEAK_POINTS = 3

# Window against the oscillator tables: the bands that the loop bench presets, and the search's
# residual beyond half a band step (half a long count and the commit threshold)
PRESET_BANDS = {"tt": 6, "ss": 1, "ff": 12}
RESIDUAL_EXTRA_HZ = 1.2e6 + 1.5e6


# Reading

def read_table(path, columns, sweep=False):
    """Named columns of a wrdata file with its vector names: a transient, or a DC sweep when sweep is set
    (True for a swept voltage source, or the first column's name)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: {len(lines)} lines, a header and at least two rows expected")
    header = [word.lower() for word in lines[0]]
    first = sweep if isinstance(sweep, str) else "v-sweep" if sweep else "time"
    if header[0] != first:
        raise BenchError(f"{path}: first column {header[0]!r}, {first!r} expected")
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} in the header {header}")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: the rows are not {len(header)} finite numbers each")
    return table[:, 0], {name: table[:, header.index(name)] for name in columns}


# Comparator edges

def edge_crossings(zero, wave, level):
    """zero at each crossing of level by wave, and the direction of each (+1 rising, -1 falling)."""
    above = wave >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    where = zero[index] + (level - wave[index]) * (zero[index + 1] - zero[index]) / (wave[index + 1] - wave[index])
    return where, np.where(above[index + 1], 1, -1)


def one_edge(zero, wave, level, direction, what):
    """The single crossing of a half ramp, which must go the given way; more than one is chatter."""
    where, directions = edge_crossings(zero, wave, level)
    words = {1: "rises", -1: "falls"}
    if directions.size != 1 or directions[0] != direction:
        found = ", ".join(f"{words[sign]} at {value:.4f} V" for value, sign in zip(where, directions)) or "none"
        raise BenchError(f"{what}: one edge that {words[direction]} expected, found {found}")
    return float(where[0])


def ramp_halves(zero):
    """Index ranges of the rise of zero from its low end to its peak and of its fall back."""
    peak = int(np.argmax(zero))
    low = zero.min()
    if peak == 0 or peak == zero.size - 1 or zero[0] > low + 1e-6 or zero[-1] > low + 1e-6:
        raise BenchError("zero does not ramp from its low end up to a peak and back down")
    return slice(0, peak + 1), slice(peak, zero.size)


def comparator_edges(zero, high, low, vdd):
    """zero at each edge of high and low over a ramp up and back down.

    high rises on the way up and falls on the way down; low falls on the way up and rises on the
    way down. Each must cross once each way, the window must be open, and both must have hysteresis.
    """
    up, down = ramp_halves(zero)
    level = vdd / 2
    for name, wave, start in (("high", high, 0.0), ("low", low, vdd)):
        for at in (0, -1):
            if abs(wave[at] - start) > level:
                raise BenchError(f"{name} is not {'low' if start == 0 else 'high'} with zero at the ramp's low end")
        if abs(wave[int(np.argmax(zero))] - (vdd - start)) > level:
            raise BenchError(f"{name} is not {'high' if start == 0 else 'low'} with zero at the ramp's peak")
    edges = {
        "high_rise_v": one_edge(zero[up], high[up], level, 1, "high, zero rising"),
        "high_fall_v": one_edge(zero[down], high[down], level, -1, "high, zero falling"),
        "low_fall_v": one_edge(zero[up], low[up], level, -1, "low, zero rising"),
        "low_rise_v": one_edge(zero[down], low[down], level, 1, "low, zero falling"),
    }
    edges["high_hysteresis_v"] = edges["high_rise_v"] - edges["high_fall_v"]
    edges["low_hysteresis_v"] = edges["low_fall_v"] - edges["low_rise_v"]
    for name in ("high_hysteresis_v", "low_hysteresis_v"):
        if edges[name] <= 0:
            raise BenchError(f"{name} is {edges[name] * 1e3:.1f} mV, so the edges are in the wrong order")
    if not edges["low_fall_v"] < edges["high_fall_v"]:
        raise BenchError(f"the window is shut: low falls at {edges['low_fall_v']:.4f} V, high falls at "
                         f"{edges['high_fall_v']:.4f} V")
    return edges


# DAC levels

def dac_levels(sweep, levels, vdd):
    """Monotonicity, largest step and its error against vdd/64, the levels' error and three levels."""
    codes = np.floor(np.asarray(sweep, float)).astype(int)
    if list(codes) != list(range(CODES)):
        raise BenchError(f"the sweep holds codes {codes.tolist()}, 0 to {CODES - 1} in turn expected")
    levels = np.asarray(levels, float)
    steps = np.diff(levels)
    ideal = vdd / CODES
    return {
        "dac_monotonic": int(np.all(steps > 0)),
        "dac_step_max_v": float(steps.max()),
        "dac_step_min_v": float(steps.min()),
        "dac_step_error_max_v": float(np.abs(steps - ideal).max()),
        "dac_level_error_max_v": float(np.abs(levels - ideal * np.arange(CODES)).max()),
        "vtrk_code0_v": float(levels[0]),
        "vtrk_code32_v": float(levels[32]),
        "vtrk_code63_v": float(levels[63]),
    }


# Code step

def settling(time, vtrk, step_at):
    """Size and time constant of vtrk's response to a code step at step_at, read from the waveform.

    The time constant is the time to 63.2% of the step. The response must have settled by the end
    of the run and must reach 86.5% near twice that, as a single pole does.
    """
    time = np.asarray(time, float)
    vtrk = np.asarray(vtrk, float)
    before = time < step_at
    if before.sum() < 2 or time[-1] <= step_at:
        raise BenchError("the run does not cover both sides of the code step")
    start = float(vtrk[before][-1])
    final = float(vtrk[-1])
    step = final - start
    if abs(step) < 1e-6:
        raise BenchError(f"vtrk moved {step * 1e6:.2f} uV over the code step")
    tail = time >= time[-1] - 0.1 * (time[-1] - step_at)
    if np.ptp(vtrk[tail]) > 0.01 * abs(step):
        raise BenchError(f"vtrk still moves {np.ptp(vtrk[tail]) * 1e3:.3f} mV over the last tenth of the run")
    after = ~before
    sign = 1 if step > 0 else -1

    def reach(share):
        progress = sign * (vtrk[after] - start) / abs(step)
        index = np.flatnonzero(progress >= share)
        if index.size == 0 or index[0] == 0:
            raise BenchError(f"vtrk does not pass {share:.1%} of the step after it")
        k = index[0]
        t0, t1 = time[after][k - 1], time[after][k]
        return t0 + (share - progress[k - 1]) * (t1 - t0) / (progress[k] - progress[k - 1]) - step_at

    tau = reach(1 - math.exp(-1))
    ratio = reach(1 - math.exp(-2)) / tau
    if not 1.7 < ratio < 2.3:
        raise BenchError(f"vtrk reaches 86.5% at {ratio:.2f} time constants, not near 2, so it is no single pole")
    return {"step_v": step, "tau_s": float(tau)}


# Hold

def hold_settling(time, vtrk, start, final, lsb, tolerance=HOLD_TOLERANCE_LSB):
    """Time from start until vtrk stays within tolerance LSB of final, the DAC's level for the held code.

    The end of the run must itself lie within a tenth of that band, so a run that is still moving
    or settles somewhere else fails.
    """
    time = np.asarray(time, float)
    vtrk = np.asarray(vtrk, float)
    if not time[0] <= start < time[-1] or lsb <= 0:
        raise BenchError("the run does not cover the hold after its start")
    band = tolerance * lsb
    error = np.abs(vtrk - final)
    if error[-1] > 0.1 * band:
        raise BenchError(f"vtrk ends {(vtrk[-1] - final) * 1e3:.3f} mV from the held level, "
                         f"more than a tenth of {tolerance} LSB")
    outside = np.flatnonzero((error > band) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the last crossing into the band
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start)


def leak_resistance(current, vtrk):
    """vtrk's fall per ampere drawn from it, a straight fit over the test currents."""
    current = np.asarray(current, float)
    vtrk = np.asarray(vtrk, float)
    if current.size < 2 or np.ptp(current) <= 0:
        raise BenchError("the leakage sweep holds fewer than two currents")
    slope, offset = np.polyfit(current, vtrk, 1)
    if np.abs(vtrk - (offset + slope * current)).max() > 1e-3 * abs(slope) * np.ptp(current) + 1e-7:
        raise BenchError("vtrk does not fall in a straight line with the current drawn from it")
    if slope >= 0:
        raise BenchError(f"vtrk rises by {slope * 1e-9 * 1e3:.3f} mV a nA drawn from it")
    return float(-slope)


# Window against the oscillator tables

def read_case(path):
    """A case file of tests/cases: one "key value" a line, # for comments."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not a key and a number: {line!r}") from None
    return values


def oscillator_table(case):
    """vtune grid and each band's frequencies from a case's parameters."""
    grid = []
    while f"oscillator.vtune_v.{len(grid)}" in case:
        grid.append(case[f"oscillator.vtune_v.{len(grid)}"])
    bands = {}
    while f"oscillator.freq_hz.{len(bands)}.0" in case:
        band = len(bands)
        try:
            bands[band] = np.array([case[f"oscillator.freq_hz.{band}.{k}"] for k in range(len(grid))])
        except KeyError as missing:
            raise BenchError(f"band {band} has no {missing} on the {len(grid)}-point grid") from None
    grid = np.array(grid)
    if len(grid) < 3 or len(bands) < 2 or np.any(np.diff(grid) <= 0):
        raise BenchError(f"no oscillator table: {len(grid)} grid points, {len(bands)} bands")
    return grid, bands


def slope_at(grid, frequency, vtune):
    """Kvco at vtune: each segment's slope placed at its middle, interpolated between middles."""
    middles = 0.5 * (grid[1:] + grid[:-1])
    return float(np.interp(vtune, middles, np.diff(frequency) / np.diff(grid)))


def window_fit(edges, case, band):
    """Frequency that the window holds on each side of the preset in the preset band, against the
    search's residual, and the range that the tracking section then needs each way.

    Calibrated cold and run hot, the band falls by the drift and vtune climbs past high's rising
    edge; the track then moves vtune back to high's falling edge. So the section must give the
    residual and the drift, less what the window holds up to that falling edge. Hot then cold is
    the same on the low side.
    """
    grid, bands = oscillator_table(case)
    if band not in bands:
        raise BenchError(f"no band {band} in the oscillator table")
    for key in ("filter.preset_v", "oscillator.drift_hz"):
        if key not in case:
            raise BenchError(f"no {key} in the case")
    preset = case["filter.preset_v"]
    drift = abs(case["oscillator.drift_hz"])
    at_preset = {code: float(np.interp(preset, grid, table)) for code, table in bands.items()}
    steps = [abs(at_preset[band] - at_preset[other]) for other in (band - 1, band + 1) if other in at_preset]
    table = bands[band]
    residual = max(steps) / 2 + RESIDUAL_EXTRA_HZ
    below = at_preset[band] - float(np.interp(edges["low_rise_v"], grid, table))
    above = float(np.interp(edges["high_rise_v"], grid, table)) - at_preset[band]
    kvco_high = slope_at(grid, table, edges["high_rise_v"])
    kvco_low = slope_at(grid, table, edges["low_rise_v"])
    return {
        "preset_band": band,
        "preset_v": preset,
        "held_below_hz": below,
        "held_above_hz": above,
        "residual_hz": residual,
        "kvco_high_edge_hz_v": kvco_high,
        "kvco_low_edge_hz_v": kvco_low,
        "drift_hz": drift,
        "track_up_hz": residual + drift - (above - kvco_high * edges["high_hysteresis_v"]),
        "track_down_hz": residual + drift - (below - kvco_low * edges["low_hysteresis_v"]),
    }


# Decks

def track_netlist(setting):
    """The cells' netlist if it holds track, else the one that make netlists writes."""
    if "track" in common.defined_subcircuits(setting.netlist):
        return setting.netlist
    path = ROOT / "build/xschem/track.spice"
    if not path.exists():
        raise BenchError(f"no track cell in {setting.netlist} and no {path} (make netlists)")
    return path


def code_nets():
    return {f"code[{bit}]": f"c{bit}" for bit in range(6)}


def write_deck(setting, folder, name, title, sources, analysis, vectors, options="method=trap"):
    netlist = track_netlist(setting)
    cell = dataclasses.replace(setting, netlist=netlist)
    nets = {"zero": "zero", "hold": "hold", "high": "high", "low": "low", "vtrk": "vtrk", "vdd": "vdd", "vss": "0",
            **code_nets()}
    supply = [] if any(line.startswith("vsupply ") for line in sources) else [f"vsupply vdd 0 {setting.vdd}"]
    hold = [] if any(line.startswith("vhold ") for line in sources) else ["vhold hold 0 0"]
    body = [
        *supply,
        *hold,
        *sources,
        common.instance(cell, "xtrack", "track", nets),
        f"cvtrk vtrk 0 {VTRK_LOAD_F:g}",
        "",
        "* synchroniser D inputs on high and low",
        "xhigh_flop 0 high vdd 0 0 vdd vdd high_q sky130_fd_sc_hd__dfrtp_1",
        "xlow_flop 0 low vdd 0 0 vdd vdd low_q sky130_fd_sc_hd__dfrtp_1",
    ]
    kit = common.kit_cells(["\n".join(body)], common.defined_subcircuits(netlist), folder)
    lines = [
        f"* HUTCH track at {setting.corner}, {title} ({name})",
        f".include {Path(setting.header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(kit).resolve()}",
        "",
        *body,
        "",
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def held_code(code, vdd):
    return [f"vc{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def stepped_code(first, second, at, vdd, edge=1e-9):
    lines = []
    for bit in range(6):
        start, end = (vdd if value >> bit & 1 else 0 for value in (first, second))
        lines.append(f"vc{bit} c{bit} 0 pwl(0 {start} {at:g} {start} {at + edge:g} {end})")
    return lines


def levels_deck(setting, folder):
    """The 64 codes as a DC sweep: each code bit decoded from one swept source."""
    vdd = setting.vdd
    decode = [f"bc{bit} c{bit} 0 v = {vdd} * (floor(v(ctl) / {2 ** bit}) - 2 * floor(v(ctl) / {2 ** (bit + 1)}))"
              for bit in range(6)]
    sources = [f"vzero zero 0 {PRESET_FRACTION * vdd:.4f}", "vcode ctl 0 0", *decode]
    # The levels are read to a microvolt, so the DC tolerance is tightened from about a millivolt
    return write_deck(setting, folder, "track_levels", "DAC levels over the 64 codes, zero at the preset",
                      sources, f"dc vcode 0.5 {CODES - 0.5} 1", ["v(vtrk)", "i(vsupply)", "i(vzero)"],
                      options="reltol=1e-5")


def ramp_deck(setting, folder):
    vdd = setting.vdd
    low, high = RAMP_LOW_FRACTION * vdd, RAMP_HIGH_FRACTION * vdd
    points = [(0, low), (RAMP_HOLD_S, low), (RAMP_HOLD_S + RAMP_S, high), (RAMP_HOLD_S + 2 * RAMP_S, low)]
    ramp = " ".join(f"{at:g} {value:.4f}" for at, value in points)
    sources = [f"vzero zero 0 pwl({ramp})", *held_code(32, vdd)]
    stop = RAMP_HOLD_S + 2 * RAMP_S
    return write_deck(setting, folder, "track_ramp", "zero ramped up then down at mid-code", sources,
                      f"tran {RAMP_STEP_S:g} {stop:g} 0 {RAMP_STEP_S:g}",
                      ["v(zero)", "v(high)", "v(low)", "i(vsupply)"])


def step_deck(setting, folder):
    vdd = setting.vdd
    sources = [f"vzero zero 0 {PRESET_FRACTION * vdd:.4f}", *stepped_code(STEP_FROM, STEP_TO, STEP_AT_S, vdd)]
    return write_deck(setting, folder, "track_step", f"code {STEP_FROM} to {STEP_TO}", sources,
                      f"tran {STEP_STEP_S:g} {STEP_STOP_S:g} 0 {STEP_STEP_S:g}", ["v(vtrk)"])


def hold_deck(setting, folder, start):
    """Hold asserted with the code moved to mid-code, from code start (settled through the filter) or,
    when start is None, from a power-up with every node at 0 V."""
    vdd = setting.vdd
    if start is None:
        name, title = "track_hold_power_up", "power-up with hold asserted at mid-code"
        ramp = f"pwl(0 0 {POWER_UP_S:g} {vdd})"
        sources = [f"vsupply vdd 0 {ramp}", f"vhold hold 0 {ramp}", f"vzero zero 0 pwl(0 0 {POWER_UP_S:g} {PRESET_FRACTION * vdd:.4f})",
                   f"vc5 c5 0 {ramp}", *[f"vc{bit} c{bit} 0 0" for bit in range(5)]]
        analysis = f"tran {HOLD_STEP_S:g} {HOLD_STOP_S:g} 0 {HOLD_STEP_S:g} uic"
    else:
        name, title = f"track_hold_{start}", f"hold asserted with the code moved from {start} to 32"
        sources = [f"vzero zero 0 {PRESET_FRACTION * vdd:.4f}", *stepped_code(start, 32, HOLD_AT_S, vdd),
                   f"vhold hold 0 pwl(0 0 {HOLD_AT_S:g} 0 {HOLD_AT_S + 1e-9:g} {vdd})"]
        analysis = f"tran {HOLD_STEP_S:g} {HOLD_STOP_S:g} 0 {HOLD_STEP_S:g}"
    return write_deck(setting, folder, name, title, sources, analysis, ["v(vtrk)"])


def leak_deck(setting, folder):
    """Currents drawn from vtrk at code 32 with hold low, as the tracking section's leakage would."""
    vdd = setting.vdd
    sources = [f"vzero zero 0 {PRESET_FRACTION * vdd:.4f}", *held_code(32, vdd), "ileak vtrk 0 0"]
    stop = LEAK_STEP_A * (LEAK_POINTS - 1)
    return write_deck(setting, folder, "track_leak", "currents drawn from vtrk at mid-code", sources,
                      f"dc ileak 0 {stop:g} {LEAK_STEP_A:g}", ["v(vtrk)"], options="reltol=1e-6")


def run_all(paths):
    """Decks side by side, at most three; returns their CPU seconds and output tables in order."""
    outputs = [path.with_suffix(".txt") for path in paths]
    for output in outputs:
        output.unlink(missing_ok=True)
    cpu = common.ngspice_all(paths, [[output.name] for output in outputs], jobs=3)
    return cpu, outputs


def step_and_time_constant(setting, folder):
    """The DAC step from code 31 to 32 (V) and the filter's time constant (s) at the setting's corner,
    from the track cell alone with the load that the bench gives vtrk; raises BenchError on a failed run.

    Returns {"step_v": ..., "tau_s": ..., "cpu_s": ...}.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (cpu,), (output,) = run_all([step_deck(setting, folder)])
    time, step = read_table(output, ["v(vtrk)"])
    return {**settling(time, step["v(vtrk)"], STEP_AT_S), "cpu_s": cpu}


# Bench

def measure(setting, folder):
    """Every figure of the track cell at the corner; also written to track.json in folder."""
    folder = Path(folder)
    started = clock.monotonic()
    vdd = setting.vdd
    if setting.corner not in PRESET_BANDS:
        raise BenchError(f"no preset band known at corner {setting.corner}")
    case = read_case(ROOT / "tests/cases" / f"{setting.corner}.txt")

    starts = {"63": 63, "0": 0, "power_up": None}
    decks = [levels_deck(setting, folder), ramp_deck(setting, folder), step_deck(setting, folder),
             leak_deck(setting, folder), *(hold_deck(setting, folder, start) for start in starts.values())]
    cpu, outputs = run_all(decks)
    levels_out, ramp_out, step_out, leak_out, *hold_outs = outputs

    sweep, columns = read_table(levels_out, ["v(vtrk)", "i(vsupply)", "i(vzero)"], sweep=True)
    levels = dac_levels(sweep, columns["v(vtrk)"], vdd)
    supply = np.abs(columns["i(vsupply)"]) * vdd

    _, ramp = read_table(ramp_out, ["v(zero)", "v(high)", "v(low)", "i(vsupply)"])
    edges = comparator_edges(ramp["v(zero)"], ramp["v(high)"], ramp["v(low)"], vdd)

    time, step = read_table(step_out, ["v(vtrk)"])
    settled = settling(time, step["v(vtrk)"], STEP_AT_S)

    current, leak = read_table(leak_out, ["v(vtrk)"], sweep="i-sweep")
    resistance = leak_resistance(current, leak["v(vtrk)"])

    held = {}
    lsb = vdd / CODES
    for (label, start), output in zip(starts.items(), hold_outs):
        time, hold = read_table(output, ["v(vtrk)"])
        begin = time[0] if start is None else HOLD_AT_S
        held[f"hold_from_{label}_s"] = hold_settling(time, hold["v(vtrk)"], begin, levels["vtrk_code32_v"], lsb)

    window = window_fit(edges, case, PRESET_BANDS[setting.corner])
    result = {
        **edges,
        **{f"{name[:-2]}_fraction": value / vdd for name, value in edges.items() if name.endswith(("rise_v", "fall_v"))},
        **levels,
        **settled,
        **held,
        "filter_dc_resistance_ohm": resistance,
        "power_w": float(supply[32]),
        "power_max_w": float(max(supply.max(), np.abs(ramp["i(vsupply)"]).max() * vdd)),
        "zero_current_max_a": float(np.abs(columns["i(vzero)"]).max()),
        **window,
        "vdd_v": vdd,
        **{f"cpu_{path.stem.removeprefix('track_')}_s": seconds for path, seconds in zip(decks, cpu)},
        "cpu_s": float(sum(cpu)),
        "wall_s": clock.monotonic() - started,
    }
    common.write_whole(folder / "track.json", json.dumps(result, indent=1) + "\n")
    return result


def main():
    setting = common.setting("track")
    try:
        result = measure(setting, setting.work)
    except BenchError as failure:
        print(f"track failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
