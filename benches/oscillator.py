#!/usr/bin/env python3
"""Oscillator rows of the blocks bench: tuning table, coverage, band overlap, Kvco, the tracking section's
range and device stress."""

import argparse
import dataclasses
import json
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402

TARGET_HZ = 2.45e9
EDGE_TARGETS_HZ = (2.40e9, 2.50e9)
WINDOW_V = (0.4, 1.3)
PRESET_V = 0.85
CORE_V = (0.4, 0.85, 1.3)
GRID_V = (0.3, 0.4, 0.6, 0.85, 1.1, 1.3, 1.55)
KVCO_STEP_V = 0.05
AMPLITUDE_BAND = 8
BANDS = 16
# the track's DAC: vtrk = vdd * code / DAC_STEPS
DAC_STEPS = 64
TRACK_CODES = (0, 32, 63)
# every other code over the DAC's range, for the section's steepest gain
STEEP_CODES = tuple(range(0, DAC_STEPS, 2)) + (DAC_STEPS - 1,)

# 6 ps steps, with trap's frequency error taken out by trap_corrected()
TIME_STEP = 6e-12
KICK_A = 20e-3
GROW_S = 2e-9
SETTLED_S = 2e-9
MIN_EDGES = 4
HALVES_HZ = 1e6
CAP_FREQ_HZ = 100e3
JOBS = 2
COLD_C = -40.0
HOT_C = 125.0

# the tracking section's varactors in tankcap
TRACKING = re.compile(r"\.xmtr[pn]\d+$")
THIN_OXIDE = re.compile(r"(?i)^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
STRESS_CELLS = {"vco", "qgen"}
LEVELS = ("vco", "qgen")
PHASES = ("ph0", "ph90", "ph180", "ph270")
TOP_NETS = ["outp", "outn", "vtune", "vtrk", "b3", "b2", "b1", "b0", "en", "vdd"]


class MeasureError(common.BenchError):
    pass


# Waveform measurements

def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def frequency(time, value, halves_hz=HALVES_HZ):
    """Mean frequency of the rising zero crossings; both halves of the window must agree."""
    if len(time) < 2 or len(time) != len(value) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform is empty, uneven or not finite")
    edges = rising_crossings(time, value)
    if len(edges) < MIN_EDGES:
        raise MeasureError(f"{len(edges)} rising crossings in the window, {MIN_EDGES} needed")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    if abs(first - second) > halves_hz:
        raise MeasureError(f"not settled: {first / 1e6:.2f} MHz then {second / 1e6:.2f} MHz")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def half_swing(value):
    return 0.5 * (np.max(value) - np.min(value))


def stress(waves, devices):
    """Largest absolute gate-source or gate-drain voltage and the device that sees it."""
    if not devices:
        raise MeasureError("no devices to check for stress")
    worst = (-1.0, "")
    for name, drain, gate, source in devices:
        try:
            across = max(np.max(np.abs(waves[gate] - waves[source])), np.max(np.abs(waves[gate] - waves[drain])))
        except KeyError as missing:
            raise MeasureError(f"no waveform for node {missing} of {name}") from None
        if not np.isfinite(across):
            raise MeasureError(f"non-finite voltage on {name}")
        if across > worst[0]:
            worst = (float(across), name)
    return worst


# Tuning figures

def band_spans(vtune, table, window=WINDOW_V):
    """Lowest and highest frequency of each band over the control window."""
    vtune = np.asarray(vtune, dtype=float)
    inside = (vtune >= window[0] - 1e-9) & (vtune <= window[1] + 1e-9)
    if inside.sum() < 2:
        raise MeasureError("fewer than two grid points inside the control window")
    table = np.asarray(table, dtype=float)[:, inside]
    return [(float(row.min()), float(row.max())) for row in table]


def coverage(spans, target=TARGET_HZ):
    """Ends of the contiguous union of band spans that holds the target."""
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz inside the control window")


def overlaps(spans):
    """Overlap of each pair of adjacent bands, in % of the narrower band's span."""
    result = []
    for (low, high), (next_low, next_high) in zip(spans, spans[1:]):
        narrower = min(high - low, next_high - next_low)
        if narrower <= 0:
            raise MeasureError("a band has no tuning span")
        result.append(100 * (min(high, next_high) - max(low, next_low)) / narrower)
    return result


def crossing_vtune(vtune, curve, target=TARGET_HZ, window=WINDOW_V):
    """vtune where a band's curve first meets the target inside the window, or None."""
    for v0, v1, f0, f1 in zip(vtune, vtune[1:], curve, curve[1:]):
        if v1 < window[0] or v0 > window[1] or f0 == f1:
            continue
        if min(f0, f1) <= target <= max(f0, f1):
            point = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            if window[0] <= point <= window[1]:
                return float(point)
    return None


def target_band(vtune, table, target=TARGET_HZ, window=WINDOW_V, preset=PRESET_V):
    """Band that meets the target nearest the preset, and the vtune where it does."""
    found = [(abs(point - preset), band, point) for band, curve in enumerate(table)
             if (point := crossing_vtune(vtune, curve, target, window)) is not None]
    if not found:
        raise MeasureError(f"no band meets {target / 1e9:.4f} GHz inside the control window")
    _, band, point = min(found)
    return band, point


def slope(low, high, step):
    if step <= 0:
        raise MeasureError("slope step must be positive")
    return (high - low) / (2 * step)


def shaped(grid, measured, full, preset=PRESET_V, window=WINDOW_V):
    """The table on the whole grid from each band's own points and the curve of its nearest fully run band.

    A band run at the window's ends and the preset only gets its other points from the nearest band
    run on the whole grid. That band's rise from the preset, as a share of its rise to the window's
    end on the same side, is applied to the band's own rise.
    """
    grid = [float(point) for point in grid]
    if not full:
        raise MeasureError("no band was run on the whole grid")
    for band in full:
        missing = [point for point in grid if (band, point) not in measured]
        if missing:
            raise MeasureError(f"band {band} lacks grid points {missing}")
    table = []
    for band in range(BANDS):
        model = min(full, key=lambda code: (abs(code - band), code))
        row = []
        for point in grid:
            if (band, point) in measured:
                row.append(float(measured[band, point]))
                continue
            end = window[0] if point < preset else window[1]
            try:
                own = (measured[band, preset], measured[band, end])
            except KeyError as missing:
                raise MeasureError(f"band {band} has no run at {missing.args[0][1]:.2f} V") from None
            rise = measured[model, end] - measured[model, preset]
            if rise == 0:
                raise MeasureError(f"band {model} does not tune between {preset} and {end} V")
            share = (measured[model, point] - measured[model, preset]) / rise
            row.append(float(own[0] + share * (own[1] - own[0])))
        table.append(row)
    return table


def track_range(freq_by_vtrk, low, middle, high):
    """Frequency moves (Hz) from the middle vtrk up to the high one and down to the low one."""
    try:
        values = [freq_by_vtrk[key] for key in (low, middle, high)]
    except KeyError as missing:
        raise MeasureError(f"no tracking run at vtrk {missing.args[0]:g} V") from None
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"tracking run frequency {value!r} is not a positive number")
    below, mid, above = values
    return float(above - mid), float(mid - below)


def steepest_gain(freq_by_vtrk):
    """Steepest slope (Hz/V) of frequency against vtrk, and the vtrk span where it lies.

    The largest slope between neighbouring points is refined by a parabola through it and the
    slopes on either side, which finds a peak that falls between segment middles. The sign is the
    section's own, so a section that falls with vtrk gives a negative gain.
    """
    points = sorted(freq_by_vtrk.items())
    if len(points) < 3:
        raise MeasureError(f"{len(points)} tracking runs, three or more needed for the steepest gain")
    vtrk = np.array([value for value, _ in points], dtype=float)
    freq = np.array([value for _, value in points], dtype=float)
    if not (np.all(np.isfinite(vtrk)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise MeasureError("tracking runs hold a frequency that is not a positive number")
    if np.any(np.diff(vtrk) <= 0):
        raise MeasureError("two tracking runs at the same vtrk")
    slopes = np.diff(freq) / np.diff(vtrk)
    middles = (vtrk[1:] + vtrk[:-1]) / 2
    sign = 1.0 if slopes.sum() >= 0 else -1.0
    size = sign * slopes
    top = int(np.argmax(size))
    gain = float(size[top])
    if 0 < top < len(size) - 1:
        curve = np.polyfit(middles[top - 1:top + 2], size[top - 1:top + 2], 2)
        if curve[0] < 0:
            peak = -curve[1] / (2 * curve[0])
            if middles[top - 1] <= peak <= middles[top + 1]:
                gain = max(gain, float(np.polyval(curve, peak)))
    if gain <= 0:
        raise MeasureError("the tracking section does not tune")
    return sign * gain, (float(vtrk[top]), float(vtrk[top + 1]))


def band_drift(freq_by_temp, cold=COLD_C, hot=HOT_C):
    """Frequency change from cold to hot at one band and vtune (negative: the band falls when hot)."""
    try:
        low, high = freq_by_temp[cold], freq_by_temp[hot]
    except KeyError as missing:
        raise MeasureError(f"no drift run at {missing.args[0]:g} C") from None
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"drift run frequency {value!r} is not a positive number")
    return float(high - low)


def header_at(text, temp):
    """The corner's model header with its temperature set to temp, everything else kept."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.temp\s", line)]
    if len(found) != 1:
        raise MeasureError(f"model header has {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


# ngspice raw files and logs

def read_raw(path):
    """Names and data (points by variables) of a binary ngspice raw file of one real plot."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    except TypeError:
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if "complex" in header.lower():
        raise MeasureError(f"{path}: complex plot, transient expected")
    listing = header.split("Variables:\n", 1)[-1].splitlines()
    names = [line.split()[1].lower() for line in listing if len(line.split()) >= 3]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * points or points < 2:
        raise MeasureError(f"{path}: {data.size} values for {points} points of {count} variables")
    return names, data.reshape(points, count)


def waveforms(path):
    names, data = read_raw(path)
    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match[1] if match else name] = data[:, index]
    waves["0"] = np.zeros(len(data))
    return waves


def capacitance(log):
    """The vtune capacitance that the AC run of a deck prints."""
    text = Path(log).read_text(errors="replace")
    found = re.findall(r"(?im)^\s*vtune_cap_f\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} vtune_cap_f lines, one expected")
    try:
        value = abs(float(found[0]))
    except ValueError:
        raise MeasureError(f"{log}: vtune_cap_f {found[0]!r} is not a number") from None
    if not 1e-15 < value < 1e-10:
        raise MeasureError(f"{log}: vtune capacitance {value:g} F is not plausible")
    return value


# Netlist

def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist text."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        ports = [word.lower() for word in match[2].split() if "=" not in word]
        body = [line.split() for line in match[3].splitlines() if line.strip() and line.strip()[0] not in "*."]
        cells[match[1].lower()] = (ports, body)
    return cells


def flatten(cells, cell, prefix, nets, chain, out):
    """Thin-oxide MOSFETs under one instance, with the deck's node names for drain, gate and source."""
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise common.BenchError(f"{cell} has {len(ports)} ports, instance {prefix} {len(nets)}")

    def node(name):
        name = name.lower()
        if name in ports:
            return nets[ports.index(name)]
        return "0" if name in ("0", "gnd") else f"{prefix}.{name}"

    for words in body:
        kind = words[0][0].lower()
        named = next((index for index, word in enumerate(words) if "=" in word), len(words))
        positional = words[1:named]
        if kind == "m" and len(positional) >= 5:
            model, terminals = positional[4], positional[:4]
        elif kind == "x" and len(positional) >= 2:
            model, terminals = positional[-1].lower(), positional[:-1]
        else:
            continue
        if THIN_OXIDE.match(model) and len(terminals) == 4:
            if STRESS_CELLS & set(chain + [cell]):
                out.append((f"{prefix}.{words[0].lower()}", node(terminals[0]), node(terminals[1]), node(terminals[2])))
        elif kind == "x" and model in cells:
            flatten(cells, model, f"{prefix}.{words[0].lower()}", [node(n) for n in terminals], chain + [cell], out)
    return out


def port_list(cells, name):
    if name not in cells:
        raise common.BenchError(f"no subcircuit {name} in the cells' netlist")
    return cells[name][0]


# Deck

def copy_text(name, gated):
    """One oscillator as on the chip with every load, as a subcircuit.

    gated: the vtune sense drives the tail enable. Otherwise the tail is held on, so the copy also
    runs below the sense's threshold.
    """
    tail = "tail_en" if gated else "vdd"
    lines = [
        f".subckt {name} {' '.join(TOP_NETS)}",
        *(["xsense vtune en tail_en vtok vdd 0 vsense"] if gated else []),
        f"xbias en {tail} itail ibuf vdd 0 bias",
        "* the pump's reference diode on ibuf",
        "xpumpdiode ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1",
        "xvco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk itail vdd 0 vco",
        "xqgen ck ckb ph0 ph90 ph180 ph270 vdd 0 qgen",
        "* feedback divider's first cell, dividing by 2",
        "xdivider ckd 0 vdd clock1 modulus0 vdd 0 div23",
        "* serializer loads: a kit clkinv_8 driving 50 fF, plus 40 fF of wire",
    ]
    for phase in PHASES:
        lines += [
            f"cwire_{phase} {phase} 0 40f",
            f"xload_{phase} {phase} 0 0 vdd vdd load_{phase} sky130_fd_sc_hd__clkinv_8",
            f"cload_{phase} load_{phase} 0 50f",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


COPY_HELD = copy_text("osc_held", False)
COPY_GATED = copy_text("osc_gated", True)


@dataclasses.dataclass(frozen=True)
class Point:
    band: int
    vtune: float
    gated: bool = False
    vtrk: float | None = None


def deck_text(setting, includes, name, runs, saves, stop, start, capacitance_at=None, step=TIME_STEP):
    """One deck that runs every (point, kick) of runs in turn and writes one raw file each.

    The points of a deck are all gated or all held. capacitance_at: a held point at which an AC
    run first measures the capacitance on vtune, with the tank still.
    """
    gated = {point.gated for point, _ in runs}
    if len(gated) != 1:
        raise common.BenchError(f"deck {name} mixes gated and held points")
    vdd = setting.vdd
    lines = [
        f"* HUTCH oscillator with its loads ({name})",
        *includes,
        *[f".include {ROOT / 'spice' / level}.spice" for level in LEVELS],
        "",
        COPY_HELD,
        COPY_GATED,
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vtune vtune 0 dc 0.85 ac 1",
        "* stands in for the track's DAC, at mid-code unless a run moves it",
        "vtrack_dac vtrk 0 {vdd / 2}",
        *[f"vb{bit} b{bit} 0 0" for bit in (3, 2, 1, 0)],
        f"xosc {' '.join(TOP_NETS)} {'osc_gated' if gated.pop() else 'osc_held'}",
        "",
        "* A 45 ps kick puts the tank near its final swing at once. Unlike a .ic on the tank, it leaves the",
        "* varactor gates, bank drains and buffer inputs with the charge that the swing itself gives them.",
        "ikick outp outn pulse(0 0 10p 5p 5p 40p 1)",
        "* At ff plain Newton and both gmin stepping methods fail on the operating point (about 2,400",
        "* iterations before source stepping finds it), so the runs go straight to source stepping.",
        ".options method=trap gminsteps=0",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]

    def settings(point, kick):
        return [*[f"alter vb{bit} dc = {vdd if point.band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)],
                f"alter vtune dc = {point.vtune:.4f}",
                f"alter vtrack_dac dc = {vdd / 2 if point.vtrk is None else point.vtrk:.4f}",
                f"alter @ikick[pulse] = [ 0 {kick:.5g} 10p 5p 5p 40p 1 ]"]

    if capacitance_at is not None:
        # the held copy's vtune source feeds only the tank
        lines += [
            *settings(capacitance_at, 0.0),
            f"ac lin 1 {CAP_FREQ_HZ:g} {CAP_FREQ_HZ:g}",
            f"let vtune_cap_f = imag(i(vtune)) / (2 * pi * {CAP_FREQ_HZ:g})",
            "print vtune_cap_f",
            "destroy all",
        ]
    for index, (point, kick) in enumerate(runs):
        # Each run starts from a fresh parse: without reset a second tran does not start from its own
        # operating point, and reads up to 50 MHz off.
        lines += [
            "reset",
            "save " + " ".join(f"v({node})" for node in saves),
            *settings(point, kick),
            f"tran {step:g} {stop:g} {start:g} {step:g}",
            f"write {name}_{index:03d}.raw",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trap_corrected(measured, step=TIME_STEP):
    """Tank frequency from the one that trap reads at a fixed step, which is low by about (w h)^2 / 12."""
    if not 0 < measured * step < 0.25:
        raise MeasureError(f"{measured:g} Hz at a {step:g} s step is outside the correction's range")
    return float(np.tan(np.pi * measured * step) / (np.pi * step))


# Runs

class Runner:
    def __init__(self, setting, folder="oscillator", step=TIME_STEP):
        self.setting = setting
        self.step = step
        self.folder = setting.folder(folder)
        text = "\n".join(common.included_text(path) for path in
                         [setting.netlist, *[ROOT / "spice" / f"{level}.spice" for level in LEVELS]])
        self.cells = subcircuits(text + "\n" + COPY_HELD + COPY_GATED)
        for needed in ("vco", "qgen", "bias", "vsense", "div23", "xcp", "tankcap", "vcobuf", "div2q", "qbuf"):
            port_list(self.cells, needed)
        self.includes = common.includes(setting, self.folder, COPY_HELD)
        self.devices = {gated: flatten(self.cells, "osc_gated" if gated else "osc_held", "xosc", TOP_NETS, [], [])
                        for gated in (False, True)}
        self.cpu = 0.0
        self.runs = 0

    def run(self, decks, stop=GROW_S + SETTLED_S, start=GROW_S):
        """decks: (name, [(point, kick)], capacitance_at); returns the summaries of each deck's runs."""
        paths = []
        for name, runs, capacitance_at in decks:
            gated = runs[0][0].gated
            saves = sorted({node for _, *nodes in self.devices[gated] for node in nodes} | {"outp", "outn"} - {"0"})
            for old in self.folder.glob(f"{name}_*.raw"):
                old.unlink()
            path = self.folder / f"{name}.spice"
            path.write_text(deck_text(self.setting, self.includes, name, runs, saves, stop, start, capacitance_at,
                                      self.step))
            paths.append(path)
        outputs = [[f"{name}_{index:03d}.raw" for index in range(len(runs))] for name, runs, _ in decks]
        self.cpu += sum(common.ngspice_all(paths, outputs, jobs=JOBS))
        self.runs += sum(len(runs) for _, runs, _ in decks)
        results = []
        for (name, runs, capacitance_at), path, files in zip(decks, paths, outputs):
            found = []
            for (point, _), file in zip(runs, files):
                found.append(self.summary(waveforms(self.folder / file), point))
                (self.folder / file).unlink()
            if capacitance_at is not None:
                found.append({"vtune_cap_f": capacitance(path.with_suffix(".log"))})
            results.append(found)
        return results

    def summary(self, waves, point):
        time = waves["time"]
        diff = waves["outp"] - waves["outn"]
        devices = self.devices[point.gated]
        value, device = stress(waves, devices)
        result = {"point": point, "stress_v": value, "stress_device": device, "amplitude_v": 0.5 * half_swing(diff),
                  "cells": {}, "trace": (time, diff)}
        groups = {}
        for device in devices:
            groups.setdefault(".".join(device[0].split(".")[:3]), []).append(device)
        for cell, members in groups.items():
            result["cells"][cell] = stress(waves, members)
        section = [device for device in devices if TRACKING.search(device[0])]
        if section:
            result["section"] = stress(waves, section)
        try:
            result["freq_hz"] = trap_corrected(frequency(time, diff), self.step)
        except MeasureError as failure:
            result["freq_error"] = str(failure)
        return result


def vtrk_text(point, vdd):
    return f"vtrk {vdd / 2 if point.vtrk is None else point.vtrk:.3f} V"


def oscillating(result):
    point = result["point"]
    if "freq_hz" not in result:
        raise MeasureError(f"band {point.band} at {point.vtune:.3f} V: {result['freq_error']}")
    return result["freq_hz"]


def grid(vdd):
    return [*GRID_V, round(vdd, 4)]


def kicks(runner):
    """Kick for each band that starts the tank at its final swing, from runs at bands 0 and 15.

    The swing moves by about 25% from tt to ss or ff and across the bands, and a tank kicked 20%
    short of it still reads 2 MHz high after 2 ns.
    """
    stop = GROW_S + SETTLED_S
    runs = [(Point(0, PRESET_V), KICK_A), (Point(BANDS - 1, PRESET_V), KICK_A)]
    found = runner.run([("probe", runs, None)], stop=stop, start=0)[0]
    kick = []
    for result in found:
        time, diff = result["trace"]
        start = half_swing(diff[(time > 0.1e-9) & (time < 0.6e-9)])
        final = half_swing(diff[time > stop - 1e-9])
        kick.append(probe_kick(start, final))
    return [kick[0] + (kick[1] - kick[0]) * band / (BANDS - 1) for band in range(BANDS)]


def probe_kick(start, final, kick=KICK_A):
    if not 0.5 < final / start < 2:
        raise MeasureError(f"probe swing {start:.3f} V after the kick and {final:.3f} V settled")
    return kick * final / start


def nearest_bands(vtune, table, targets=EDGE_TARGETS_HZ + (TARGET_HZ,)):
    """For each target the band that meets it nearest the preset, or else the band nearest it at the preset."""
    middle = list(vtune).index(PRESET_V)
    bands = set()
    for target in targets:
        try:
            bands.add(target_band(vtune, table, target)[0])
        except MeasureError:
            bands.add(min(range(len(table)), key=lambda code: abs(table[code][middle] - target)))
    return sorted(bands)


def stress_table(results, tail_off):
    """The worst stress over runs that the chip can reach, and the worst over all runs."""
    reachable = [r for r in results if r["point"].gated or r["point"].vtune >= tail_off - 1e-6]
    if not reachable:
        raise MeasureError("no run at or above the tail's off threshold")
    return max(reachable, key=lambda r: r["stress_v"]), max(results, key=lambda r: r["stress_v"])


def measure(setting):
    from benches import sense

    started = clock.time()
    usage = clock.process_time()
    runner = Runner(setting)
    vdd = setting.vdd
    vtune = grid(vdd)

    # start kicks and the tail's off threshold
    with ThreadPoolExecutor(2) as pool:
        probing = pool.submit(kicks, runner)
        thresholds = pool.submit(sense.measure, setting, runner.folder)
    kick = probing.result()
    tail_off = thresholds.result()["tail_off_v"]
    runner.cpu += thresholds.result()["cpu_s"]
    common.log(f"oscillator {setting.corner}: start kick {kick[0] * 1e3:.1f} to {kick[-1] * 1e3:.1f} mA for 45 ps, "
               f"tail off below vtune {tail_off:.3f} V")

    # every band at the window's ends and the preset, and the stress corners with vtrk at both ends
    core = [Point(band, point) for band in range(BANDS) for point in CORE_V]
    corners = [Point(0, 0.0)] + [Point(band, vtune[-1]) for band in (0, BANDS - 1)]
    corners += [Point(band, point, vtrk=end) for band in (0, BANDS - 1) for point in (tail_off, vtune[-1])
                for end in (0.0, vdd)]
    runs = [(point, kick[point.band]) for point in core + corners]
    decks = [("core_a", runs[0::2], Point(AMPLITUDE_BAND, PRESET_V)), ("core_b", runs[1::2], None)]
    found = runner.run(decks)
    capacitance_f = found[0].pop()["vtune_cap_f"]
    results = found[0] + found[1]
    measured = {(r["point"].band, r["point"].vtune): oscillating(r) for r in results
                if r["point"].vtrk is None and (r["point"] in core or r["point"].vtune == vtune[-1])}
    core_table = [[measured[band, point] for point in CORE_V] for band in range(BANDS)]

    # whole grid for the bands at 2.40, 2.45 and 2.50 GHz, Kvco, the tracking section's range from
    # mid-code at the target, and the tank off below the threshold
    full = nearest_bands(list(CORE_V), core_table)
    band, point = target_band(list(CORE_V), core_table)
    track_v = [vdd * code / DAC_STEPS for code in TRACK_CODES]
    steep_v = [vdd * code / DAC_STEPS for code in sorted(set(STEEP_CODES) | set(TRACK_CODES))]
    extra = [Point(code, value) for code in full for value in vtune if (code, value) not in measured]
    extra += [Point(band, point - KVCO_STEP_V), Point(band, point + KVCO_STEP_V)]
    extra += [Point(band, point, vtrk=value) for value in steep_v]
    runs = [(item, kick[item.band]) for item in extra]
    off = [(Point(BANDS - 1, 0.0, gated=True), 0.0)]
    found = runner.run([("grid_a", runs[0::2], None), ("grid_b", runs[1::2], None), ("gated", off, None)])
    later = found[0] + found[1]
    results += later + found[2]
    measured.update({(r["point"].band, r["point"].vtune): oscillating(r) for r in later if r["point"].vtrk is None})
    kvco = slope(measured[band, point - KVCO_STEP_V], measured[band, point + KVCO_STEP_V], KVCO_STEP_V)
    tracked = {r["point"].vtrk: oscillating(r) for r in later if r["point"].vtrk is not None}
    track_up, track_down = track_range(tracked, *track_v)
    common.log(f"oscillator {setting.corner}: band {band} at {point:.3f} V reads "
               + ", ".join(f"{tracked[value] / 1e6:.2f} MHz at vtrk {value:.3f} V" for value in track_v))
    track_gain, steep = steepest_gain(tracked)
    common.log(f"oscillator {setting.corner}: tracking section steepest at {track_gain / 1e6:.1f} MHz/V between "
               f"vtrk {steep[0]:.3f} and {steep[1]:.3f} V ({len(tracked)} runs, every other code)")

    table = shaped(vtune, {key: value for key, value in measured.items() if key[1] in vtune}, full)
    spans = band_spans(vtune, table)
    low, high = coverage(spans)
    band, point = target_band(vtune, table)
    middle = vtune.index(PRESET_V)
    steps = [table[code][middle] - table[code + 1][middle] for code in range(BANDS - 1)]
    worst, ungated = stress_table(results, tail_off)

    # 6 ps steps read the sharpest overshoots up to 6 mV low at ff, so the worst run is repeated at 3 ps
    fine = Runner(setting, step=TIME_STEP / 2)
    peak = worst["point"]
    again = fine.run([("worst", [(peak, 0.0 if peak.gated else kick[peak.band])], None)])[0][0]
    runner.cpu += fine.cpu
    runner.runs += fine.runs
    common.log(f"oscillator {setting.corner}: worst run at {TIME_STEP / 2 * 1e12:g} ps, {again['stress_v']:.3f} V "
               f"on {again['stress_device']}, against {worst['stress_v']:.3f} V at {TIME_STEP * 1e12:g} ps")
    worst = max(worst, again, key=lambda r: r["stress_v"])
    amplitude = next(r["amplitude_v"] for r in results if r["point"] == Point(AMPLITUDE_BAND, PRESET_V))

    cells = sorted({cell for r in results for cell in r["cells"]})
    for cell in cells:
        top = max((r for r in results if r["point"].gated or r["point"].vtune >= tail_off - 1e-6),
                  key=lambda r: r["cells"][cell][0])
        value, device = top["cells"][cell]
        common.log(f"oscillator {setting.corner}: stress in {cell} {value:.3f} V on {device} "
                   f"(band {top['point'].band}, {top['point'].vtune:.3f} V, {vtrk_text(top['point'], vdd)})")
    sections = [r for r in results if "section" in r and (r["point"].gated or r["point"].vtune >= tail_off - 1e-6)]
    if sections:
        top = max(sections, key=lambda r: r["section"][0])
        value, device = top["section"]
        common.log(f"oscillator {setting.corner}: stress in the tracking section {value:.3f} V on {device} "
                   f"(band {top['point'].band}, {top['point'].vtune:.3f} V, {vtrk_text(top['point'], vdd)})")
    common.log(f"oscillator {setting.corner}: bands {full} on the whole grid, target band {band} at {point:.3f} V, "
               f"worst stress {worst['stress_v']:.3f} V on {worst['stress_device']} (band {worst['point'].band}, "
               f"{worst['point'].vtune:.2f} V, {vtrk_text(worst['point'], vdd)}), {ungated['stress_v']:.3f} V on "
               f"{ungated['stress_device']} with the tail held on at {ungated['point'].vtune:.2f} V")
    common.log(f"oscillator {setting.corner}: {runner.runs} runs, ngspice CPU {runner.cpu:.0f} s, "
               f"wall {clock.time() - started:.0f} s, bench CPU {clock.process_time() - usage:.0f} s")

    figures = {
        "cover_low_ghz": low / 1e9,
        "cover_high_ghz": high / 1e9,
        "overlap_min_pct": min(overlaps(spans)),
        "kvco_mhz_v": kvco / 1e6,
        "track_up_mhz": track_up / 1e6,
        "track_down_mhz": track_down / 1e6,
        "track_gain_max_mhz_v": track_gain / 1e6,
        "stress_v": worst["stress_v"],
        "stress_ungated_v": ungated["stress_v"],
        "band_step_max_mhz": max(steps) / 1e6,
        "amplitude_v": amplitude,
    }
    params = {"oscillator": {
        "vtune_v": vtune,
        "freq_hz": table,
        "vtune_cap_f": capacitance_f,
        "amplitude_v": amplitude,
        "band": band,
        "vtune": point,
        "kvco_hz_v": kvco,
        "track_gain_hz_v": track_gain,
    }}
    record = {"corner": setting.corner, "figures": figures, "params": params, "full_bands": full,
              "tail_off_v": tail_off, "cpu_s": runner.cpu, "runs": runner.runs,
              "track": [[value, tracked[value]] for value in sorted(tracked)],
              "measured": [[code, value, freq] for (code, value), freq in sorted(measured.items())]}
    common.write_whole(runner.folder / "oscillator.json", json.dumps(record, indent=1) + "\n")
    return figures, params


# Checks outside the bench

def check_start(setting, points, stop=150e-9 + TIME_STEP / 2, vtrk=None):
    """The bench's runs against the last window of a long run from the same start, and against runs at
    half the time step, one deck a point."""
    runner = Runner(setting, "oscillator_check")
    kick = kicks(runner)
    fine = Runner(setting, "oscillator_check", TIME_STEP / 2)
    decks = [(f"short_{index}", [(Point(band, value, vtrk=vtrk), kick[band])], None)
             for index, (band, value) in enumerate(points)]
    short = runner.run(decks)
    half = fine.run([(f"half_{name.split('_')[1]}", runs, None) for name, runs, _ in decks])
    # A stop a whole number of steps from 0 ended one 150 ns run in "timestep too small" at its last point.
    long = runner.run([(f"long_{name.split('_')[1]}", runs, None) for name, runs, _ in decks],
                      stop=stop, start=stop - SETTLED_S)
    for (band, value), [first], [finer], [last] in zip(points, short, half, long):
        near, far = oscillating(first), oscillating(last)
        print(f"{setting.corner} band {band:2d} vtune {value:.2f} V, {vtrk_text(first['point'], setting.vdd)}: "
              f"{near / 1e6:.2f} MHz at "
              f"{GROW_S * 1e9:.1f} ns, {far / 1e6:.2f} MHz at {stop * 1e9:.0f} ns, "
              f"difference {(near - far) / 1e6:+.2f} MHz; {oscillating(finer) / 1e6:.2f} MHz at half the step; "
              f"stress {first['stress_v']:.3f} V, {finer['stress_v']:.3f} V at half the step, "
              f"{last['stress_v']:.3f} V at {stop * 1e9:.0f} ns")
    print(f"{setting.corner}: ngspice CPU {runner.cpu + fine.cpu:.0f} s")


def check_track(setting, band, vtune, step=KVCO_STEP_V):
    """The tracking section over vtrk at one band and vtune: both ends of the DAC, its quarters and the gain
    at mid-code."""
    vdd = setting.vdd
    middle = vdd * TRACK_CODES[1] / DAC_STEPS
    ends = [vdd * code / DAC_STEPS for code in TRACK_CODES]
    values = sorted({*ends, vdd / 4, 3 * vdd / 4, middle - step, middle + step})
    runner = Runner(setting, "oscillator_track")
    kick = kicks(runner)
    found = runner.run([("track", [(Point(band, vtune, vtrk=value), kick[band]) for value in values], None)])[0]
    freq = {result["point"].vtrk: oscillating(result) for result in found}
    for result in found:
        value, device = result.get("section", (float("nan"), "none"))
        print(f"{setting.corner} band {band:2d} vtune {vtune:.2f} V, vtrk {result['point'].vtrk:.3f} V: "
              f"{freq[result['point'].vtrk] / 1e6:.2f} MHz, section stress {value:.3f} V on {device}")
    up, down = track_range(freq, *ends)
    gain = slope(freq[middle - step], freq[middle + step], step)
    print(f"{setting.corner}: up {up / 1e6:.2f} MHz, down {down / 1e6:.2f} MHz, gain at mid-code "
          f"{gain / 1e6:.1f} MHz/V, ngspice CPU {runner.cpu:.0f} s")


def check_shape(setting, bands):
    """Each grid point that measure() takes from the shape, run at the given bands, against the shape."""
    record = json.loads((setting.work / "oscillator" / "oscillator.json").read_text())
    oscillator = record["params"]["oscillator"]
    vtune = oscillator["vtune_v"]
    runner = Runner(setting, "oscillator_shape")
    kick = kicks(runner)
    runs = [(Point(band, value), kick[band]) for band in bands for value in vtune if value not in CORE_V]
    found = runner.run([("shape_a", runs[0::2], None), ("shape_b", runs[1::2], None)])
    worst = 0.0
    for result in found[0] + found[1]:
        point = result["point"]
        model = oscillator["freq_hz"][point.band][vtune.index(point.vtune)]
        error = model - oscillating(result)
        worst = max(worst, abs(error))
        print(f"{setting.corner} band {point.band:2d} vtune {point.vtune:.2f} V: run {oscillating(result) / 1e6:.2f} "
              f"MHz, shape {model / 1e6:.2f} MHz, difference {error / 1e6:+.2f} MHz")
    print(f"{setting.corner}: largest difference {worst / 1e6:.2f} MHz, ngspice CPU {runner.cpu:.0f} s")


def drift_frequency(setting, band, vtune, temp, label):
    """Frequency of one band and vtune with only the temperature moved."""
    folder = setting.folder(f"oscillator_{label}")
    header = folder / "header.spice"
    header.write_text(header_at(setting.header.read_text(), temp))
    runner = Runner(dataclasses.replace(setting, header=header, temp=temp), folder.name)
    kick = kicks(runner)
    result = runner.run([(label, [(Point(band, vtune), kick[band])], None)])[0][0]
    return oscillating(result), runner.cpu


def drift(setting, band, vtune):
    temps = {COLD_C: "cold", HOT_C: "hot"}
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {temp: pool.submit(drift_frequency, setting, band, vtune, temp, label)
                   for temp, label in temps.items()}
    found = {temp: future.result() for temp, future in futures.items()}
    freq = {temp: value for temp, (value, _) in found.items()}
    change = band_drift(freq)
    print(f"{setting.corner}: band {band} at {vtune:.3f} V reads {freq[COLD_C] / 1e6:.2f} MHz at {COLD_C:g} C and "
          f"{freq[HOT_C] / 1e6:.2f} MHz at {HOT_C:g} C, drift {change / 1e6:+.2f} MHz, "
          f"ngspice CPU {sum(cpu for _, cpu in found.values()):.0f} s")
    return change


def points_of(words):
    try:
        return [(int(band), float(value)) for band, value in (word.split(":") for word in words)]
    except ValueError:
        raise SystemExit(f"points are BAND:VTUNE, not {' '.join(words)}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check-start", nargs="+", metavar="BAND:VTUNE",
                        help="compare the bench's window with a 150 ns run at these points")
    parser.add_argument("--vtrk", type=float, metavar="V", help="vtrk of the --check-start runs (default vdd/2)")
    parser.add_argument("--check-shape", nargs="+", type=int, metavar="BAND",
                        help="run these bands on the whole grid against the shape of the last bench run")
    parser.add_argument("--drift", metavar="BAND:VTUNE", help="frequency at -40 and 125 C at one point")
    parser.add_argument("--track", metavar="BAND:VTUNE", help="the tracking section over vtrk at one point")
    args = parser.parse_args()
    setting = common.setting("oscillator")
    try:
        if args.check_start:
            check_start(setting, points_of(args.check_start), vtrk=args.vtrk)
        elif args.check_shape:
            check_shape(setting, args.check_shape)
        elif args.track:
            check_track(setting, *points_of([args.track])[0])
        elif args.drift:
            drift(setting, *points_of([args.drift])[0])
        else:
            figures, params = measure(setting)
            oscillator = params["oscillator"]
            print(f"# vtune_cap_f {oscillator['vtune_cap_f']:.4g}, band {oscillator['band']} "
                  f"at {oscillator['vtune']:.3f} V")
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
    except common.BenchError as failure:
        print(f"oscillator bench failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
