#!/usr/bin/env python3
"""Real-number models of the loop in Icarus: their parameter file, the step runs and the comparison with transistors.

The loop bench fits the parameters from its own block runs at the corner (oscillator.json, pump.json,
divider.json, bias.json and sense.json in its run folder) and runs the transistor deck's stimulus and the
settling run's on the models from the same starting state. The comparison follows the plan's
definitions (architecture, "Benches and rows", "Definitions"):

- model_phase_err_pct: the loop's offset averaged over each four cycles, the largest difference
  between model and transistors over the 50 cycles after the phase step, as a share of the
  transistors' mean offset over their first four cycles (the step's real size);
- model_freq_err_pct: the oscillator's mean frequency over each four cycles, the largest
  difference over the 50 cycles after the fraction step, as a share of the step;
- model_undershoot_pct: the first undershoot of the loop's offset in the settling run, its size as
  a share of the step and its time, the larger difference between model and settling run, each
  relative to the settling run's own figure.
"""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.common import BenchError  # noqa: E402

REF_HZ = 100e6
WINDOW_CYCLES = 4
COMPARE_CYCLES = 50
RUN_TIMEOUT_S = 600

# The divider's timing rule: p must be settled at the divider within 3.0 ns of fb rising, so the
# model reads it at the end of that window (the divider's read-window runs, doc/blocks.rst).
READ_WINDOW_S = 3.0e-9

REQUIRED = {
    "": ["vdd"],
    "oscillator": ["vtune_v", "freq_hz", "vtune_cap_f"],
    "pump": ["icp_up_a", "icp_dn_a", "offset_s", "reset_pulse_s", "flag_lag_s", "flag_lead_s"],
    "filter": ["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "sample_start_s", "sample_stop_s", "preset_v",
               "preset_tau_s", "clamp_v", "switch_charge_c"],
    "bias": ["settle_s"],
    "divider": ["read_s", "fb_delay_s"],
    "sense": ["tail_on_v", "tail_off_v", "vtok_low_v", "vtok_high_v"],
}

# The vtune step's fit, which sets without a step run leave out
TUNING = ["lag_s", "step_share", "varactor_f"]
TRACK = ["high_rise_v", "high_fall_v", "low_fall_v", "low_rise_v", "lsb_v", "tau_s", "hold_tau_s"]

MODELS = [ROOT / "rnm" / "rnm_params.sv", *sorted(path for path in (ROOT / "rnm").glob("*.sv")
                                                  if path.name != "rnm_params.sv")]
STEP_SOURCES = [*MODELS, ROOT / "rtl" / "mash11.sv", ROOT / "benches" / "model_step.sv"]


# Parameters

def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"model parameter {key} is not a finite number: {value!r}")
    return float(value)


def check_params(params):
    """Raise BenchError unless params holds every value that the models read, well formed."""
    for section, keys in REQUIRED.items():
        group = params if not section else params.get(section)
        if not isinstance(group, dict):
            raise BenchError(f"model parameters have no section {section}")
        for key in keys:
            name = f"{section}.{key}".lstrip(".")
            if key not in group:
                raise BenchError(f"model parameters have no {name}")
            if not isinstance(group[key], (list, tuple)):
                _number(name, group[key])
    oscillator = params["oscillator"]
    grid = [_number("oscillator.vtune_v", value) for value in oscillator["vtune_v"]]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise BenchError("oscillator.vtune_v must hold two or more ascending values")
    table = oscillator["freq_hz"]
    if len(table) != 16 or any(len(row) != len(grid) for row in table):
        raise BenchError("oscillator.freq_hz must hold 16 bands of one value per vtune point")
    for code, row in enumerate(table):
        for index, value in enumerate(row):
            _number(f"oscillator.freq_hz.{code}.{index}", value)
    if "track_vtrk_v" in oscillator or "track_hz" in oscillator:
        track_grid = [_number("oscillator.track_vtrk_v", value) for value in oscillator.get("track_vtrk_v", [])]
        track_hz = [_number("oscillator.track_hz", value) for value in oscillator.get("track_hz", [])]
        if len(track_grid) < 2 or len(track_hz) != len(track_grid) or any(b <= a for a, b in zip(track_grid, track_grid[1:])):
            raise BenchError("oscillator.track_vtrk_v and track_hz must hold two or more points, vtrk ascending")
    if "track" in params:
        track = params["track"]
        for key in TRACK:
            if key not in track:
                raise BenchError(f"model parameters have no track.{key}")
            _number(f"track.{key}", track[key])
        if not (track["low_rise_v"] < track["low_fall_v"] < track["high_fall_v"] < track["high_rise_v"]):
            raise BenchError(f"track edges out of order: {track}")
        if min(track["lsb_v"], track["tau_s"], track["hold_tau_s"]) <= 0:
            raise BenchError(f"track LSB and time constants must be positive: {track}")
    sense = params["sense"]
    if not sense["tail_off_v"] < sense["tail_on_v"] or not sense["vtok_low_v"] < sense["vtok_high_v"]:
        raise BenchError(f"sense thresholds out of order: {sense}")


def _lines(prefix, value):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from _lines(f"{prefix}.{key}" if prefix else key, item)
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            yield from _lines(f"{prefix}.{index}", item)
    elif isinstance(value, str):
        yield f"# {prefix} {value}"
    else:
        yield f"{prefix} {_number(prefix, value)!r}"


def params_text(params, note=None):
    """The text that rnm/rnm_params.sv reads: one "key value" a line, lists as key.0, key.1, ..."""
    check_params(params)
    head = [f"# {line}" for line in note.splitlines()] if note else []
    return "\n".join(head + list(_lines("", params))) + "\n"


def params_from_text(text):
    """The parameters back from params_text's form, with key.0, key.1, ... as lists."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            path, value = words[0].split("."), float(words[1])
        except ValueError:
            raise BenchError(f"parameter line {number} unreadable: {line!r}") from None
        group = params
        for key in path[:-1]:
            group = group.setdefault(key, {})
            if not isinstance(group, dict):
                raise BenchError(f"parameter line {number}: {words[0]} is both a value and a group")
        if path[-1] in group:
            raise BenchError(f"parameter line {number}: {words[0]} given twice")
        group[path[-1]] = value
    return _listed(params)


def _listed(group):
    if not isinstance(group, dict):
        return group
    if group and all(key.isdigit() for key in group):
        indices = sorted(int(key) for key in group)
        if indices != list(range(len(indices))):
            raise BenchError(f"list indices {indices} are not 0 to {len(indices) - 1}")
        return [_listed(group[str(index)]) for index in indices]
    return {key: _listed(value) for key, value in group.items()}


def fit_params(vdd, oscillator, pump, divider, bias, sense, tuning=None):
    """The models' parameters from the loop bench's block runs at one corner.

    oscillator: the preset of the oscillator runs (its band's f(vtune) at three points, every band's
    frequency at 0.85 V from the three bands run, vtune's load under the tank's swing, and the
    tankcap's load on vtune with the tank still, which the filter's AC run holds in its C3).
    pump: the pump's and filter's runs. divider: the divider run. bias: the bias start-up run.
    sense: the vtune sense's thresholds from its slow ramp (benches/sense.py). tuning: the vtune
    step's fit (benches/tuning.py), for assemble.
    """
    band = int(oscillator["band"])
    table_v = [float(value) for value in oscillator["table_v"]]
    table_hz = [float(value) for value in oscillator["table_hz"]]
    bands = [float(value) for value in oscillator["bands_hz"]]
    if len(bands) != 16 or not 0 <= band < 16:
        raise BenchError("the oscillator runs gave no frequency for every band")
    # Bands other than the preset's are its f(vtune) moved by the band step that the three bands run give
    freq_hz = [[value + bands[code] - bands[band] for value in table_hz] for code in range(16)]
    return assemble(vdd, {"vtune_v": table_v, "freq_hz": freq_hz, "vtune_cap_f": oscillator["load_f"]}, pump,
                    divider, bias, sense, oscillator["still_load_f"], oscillator["vtune"], tuning)


def assemble(vdd, oscillator, pump, divider, bias, sense, still_load_f, offset_vtune, tuning=None):
    """The models' parameters from an oscillator entry (vtune_v, freq_hz and vtune_cap_f, the load on
    vtune under the swing) and the other blocks' runs. The filter's AC run holds the still tankcap's
    load (still_load_f) in its C3, which the models count apart, and the pump's zero-charge offset is
    taken at offset_vtune. tuning holds the vtune step's fit (lag_s, step_share, varactor_f); without
    it the models have no lag."""
    stage, filtered = pump["pump"], pump["filter"]
    if tuning is not None:
        lag = {key: _number(f"oscillator.{key}", tuning.get(key)) for key in TUNING}
        if not (lag["lag_s"] > 0 and 0 < lag["step_share"] < 1 and 1e-15 < lag["varactor_f"] < 5e-12):
            raise BenchError(f"the vtune step's fit is out of range: {lag}")
        oscillator = oscillator | lag
    offset = float(np.interp(offset_vtune, stage["offset_vc1_v"], stage["offset_table_s"]))
    missing = [key for key in REQUIRED["sense"] if key not in sense]
    if missing:
        raise BenchError(f"the sense run gave no {', '.join(missing)}")
    c3 = filtered["c3_f"] - still_load_f
    if c3 <= 0:
        raise BenchError(f"C3 of the filter fit ({filtered['c3_f'] * 1e12:.3f} pF) is less than the still tankcap's "
                         f"load on vtune ({still_load_f * 1e12:.3f} pF)")
    params = {
        "vdd": vdd,
        "oscillator": oscillator,
        "pump": {key: stage[key] for key in ("icp_up_a", "icp_dn_a", "reset_pulse_s", "flag_lag_s", "flag_lead_s")}
        | {"offset_s": offset},
        "filter": {key: filtered[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "sample_start_s", "sample_stop_s",
                                                  "preset_v", "preset_tau_s", "clamp_v", "switch_charge_c")}
        | {"c3_f": c3},
        "bias": {"settle_s": bias["settle_s"]},
        "divider": {"read_s": READ_WINDOW_S, "fb_delay_s": divider["fb_delay_s"]},
        "sense": {key: sense[key] for key in REQUIRED["sense"]},
    }
    check_params(params)
    return params


# Icarus runs

def compile_step(folder):
    output = Path(folder) / "model_step.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_step", "-o", str(output), *map(str, STEP_SOURCES)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"model_step did not compile:\n{result.stdout}{result.stderr[-3000:]}")
    return output


def run_step(folder, vvp, name, params_path, plusargs):
    """One step run on the models; returns its trace. A run that ends without its result line, or
    with a model assertion, fails."""
    folder = Path(folder)
    trace = folder / f"{name}.trace"
    trace.unlink(missing_ok=True)
    command = ["vvp", "-n", str(vvp), f"+params={params_path}", f"+trace={trace}",
               *[_plusarg(key, value) for key, value in plusargs.items() if value is not False]]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"model run {name}: no result within {RUN_TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed:\n" + "\n".join(text.splitlines()[-10:]))

    # An assertion fails the run before the trace is judged, since the oscillator may not have run
    asserted = [line for line in text.splitlines() if line.startswith("ASSERTION")]
    if asserted:
        raise BenchError(f"model run {name}: {len(asserted)} model assertions, first: {asserted[0]}")
    found = read_trace(trace)
    if found["violations"]:
        raise BenchError(f"model run {name}: {found['violations']} model assertions")
    return found


def _plusarg(key, value):
    if value is True:
        return f"+{key}"
    if isinstance(value, float):
        return f"+{key}={value!r}"
    return f"+{key}={value}"


def read_trace(path):
    """R lines (time, phase in cycles, vtune), F and W lines (time) and the RESULT line of a trace."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no trace {path}")
    ref, fb, wide, violations = [], [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) == 4 and words[0] == "R":
                ref.append([float(word) for word in words[1:]])
            elif len(words) == 2 and words[0] in "FW":
                (fb if words[0] == "F" else wide).append(float(words[1]))
            elif len(words) == 3 and words[:2] == ["RESULT", "violations"] and violations is None:
                violations = int(words[2])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable trace line {line!r}") from None
    if violations is None:
        raise BenchError(f"{path}: no RESULT line, the run did not end")
    if len(ref) < 2 or len(fb) < 2:
        raise BenchError(f"{path}: {len(ref)} reference and {len(fb)} fb edges")
    table = np.array(ref)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: reference edges not finite and ascending")
    return {"ref_s": table[:, 0], "phase": table[:, 1], "vtune_v": table[:, 2], "fb_s": np.array(fb),
            "wide_s": np.array(wide), "violations": violations}


# Comparison

def finite_series(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise BenchError(f"{name}: {array.size} values, {least} or more needed")
    if not np.all(np.isfinite(array)):
        raise BenchError(f"{name}: not every value is finite")
    return array


def window_means(values, cycles=COMPARE_CYCLES, window=WINDOW_CYCLES):
    """Means of values over each whole window of cycles among the first cycles."""
    values = finite_series("values", values, window)[:cycles]
    count = values.size // window
    return values[:count * window].reshape(count, window).mean(axis=1)


def phase_step_error_pct(model, transistors, cycles=COMPARE_CYCLES, window=WINDOW_CYCLES):
    """The loop's offsets of each cycle from the phase step on, model and transistors: the largest
    difference of their four-cycle means over the cycles, in % of the transistors' first mean."""
    model = finite_series("model offsets", model, cycles)
    transistors = finite_series("transistor offsets", transistors, cycles)
    size = window_means(transistors, window, window)[0]
    if not abs(size) > 0:
        raise BenchError("the transistors' first cycles show no phase step")
    difference = window_means(model, cycles, window) - window_means(transistors, cycles, window)
    return float(100 * np.max(np.abs(difference)) / abs(size))


def freq_step_error_pct(model_hz, transistor_hz, step_hz):
    """Four-cycle mean frequencies after the fraction step, model and transistors, one for each window:
    the largest difference in % of the step."""
    model_hz = finite_series("model frequencies", model_hz, 1)
    transistor_hz = finite_series("transistor frequencies", transistor_hz, 1)
    if model_hz.size != transistor_hz.size:
        raise BenchError(f"{model_hz.size} model windows against {transistor_hz.size} transistor windows")
    if not abs(step_hz) > 0 or not math.isfinite(step_hz):
        raise BenchError(f"frequency step {step_hz} is not usable")
    return float(100 * np.max(np.abs(model_hz - transistor_hz)) / abs(step_hz))


def undershoot_error_pct(model, transistors):
    """The first undershoot's size (share of the step) and time, model against transistors: the larger
    difference, each relative to the transistors' own figure, in %."""
    for name in ("undershoot", "undershoot_s"):
        for label, figures in (("model", model), ("transistor", transistors)):
            if not (isinstance(figures.get(name), (int, float)) and math.isfinite(figures[name])):
                raise BenchError(f"{label} {name} is missing or not a number")
        if not transistors[name] > 0:
            raise BenchError(f"transistor {name} is {transistors[name]}, not positive")
    return float(100 * max(abs(model["undershoot"] - transistors["undershoot"]) / transistors["undershoot"],
                           abs(model["undershoot_s"] - transistors["undershoot_s"]) / transistors["undershoot_s"]))


def phase_window_frequency(ref_s, phase, starts, window=WINDOW_CYCLES):
    """Mean oscillator frequency over each window of reference cycles from the phase (cycles) at each
    reference edge; starts are indices of the windows' first edges."""
    ref_s = finite_series("reference edges", ref_s, 2)
    phase = finite_series("phase", phase, 2)
    starts = np.asarray(starts, dtype=int)
    if starts.size == 0 or starts.min() < 0 or starts.max() + window >= ref_s.size:
        raise BenchError("a frequency window runs past the model's reference edges")
    return (phase[starts + window] - phase[starts]) / (ref_s[starts + window] - ref_s[starts])


def edge_window_frequency(edges, ref_s, starts, divide=2, window=WINDOW_CYCLES):
    """Mean oscillator frequency over each window of reference cycles from the first and last
    crossing of a divided clock inside it."""
    edges = finite_series("clock edges", edges, 2)
    ref_s = finite_series("reference edges", ref_s, 2)
    found = []
    for start in np.asarray(starts, dtype=int):
        if start < 0 or start + window >= ref_s.size:
            raise BenchError("a frequency window runs past the transistors' reference edges")
        inside = edges[(edges >= ref_s[start]) & (edges <= ref_s[start + window])]
        if inside.size < 2:
            raise BenchError(f"fewer than two clock edges in the window from {ref_s[start] * 1e9:.1f} ns")
        found.append(divide * (inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def frequency_rise(ref_s, phase, first, early=(1, 2), late=(8, 10)):
    """The rise of the mean oscillator frequency from the early to the late cycles, cycle k running from
    reference edge first + k - 1 to the next, as the loop bench's lock_sign counts them."""
    ref_s = finite_series("reference edges", ref_s, 2)
    phase = finite_series("phase", phase, 2)
    if first < 0 or first + late[1] >= ref_s.size:
        raise BenchError("the model's run is too short for the lock_sign cycles")

    def mean(window):
        low, high = first + window[0] - 1, first + window[1]
        return (phase[high] - phase[low]) / (ref_s[high] - ref_s[low])

    return float(mean(late) - mean(early))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="the models' parameters as JSON (model_params.json of a loop run folder)")
    parser.add_argument("--convert", metavar="OUT", required=True, help="write the parameter file that rnm/ reads")
    args = parser.parse_args()
    try:
        text = params_text(json.loads(Path(args.params).read_text()), f"converted from {args.params}")
    except (BenchError, ValueError, OSError) as failure:
        print(f"model parameters not written: {failure}", file=sys.stderr)
        return 1
    Path(args.convert).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
