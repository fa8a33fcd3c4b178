"""Blocks bench: the rows of every leaf cell at one corner, and the loop's rows from the models fitted here."""

import dataclasses
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import common, divider, model, noise, oscillator, pulses, pump, sense, track
from benches.common import BenchError, log
from budget import loop as linear

TARGETS_HZ = (2.40e9, 2.45e9, 2.50e9)
RATIOS = (24.0, 24.5, 25.0)
PRESET_V = 0.85
# the filter's AC run holds tankcap at this band and vtune with the tank still
STILL_BAND = 8
# the preset counts as arrived within 10 mV of its level
PRESET_ARRIVED_V = 10e-3
# Below every process at nice 0, so that the loop bench's long transistor decks keep their cores while the
# two benches run side by side; the blocks bench takes what they leave.
NICENESS = 19

# the track cell alone at mid-code: zero ramped through the window and back
TRACK_CODE = 32
TRACK_RAMP_LOW, TRACK_RAMP_HIGH = 0.15, 0.80
TRACK_HOLD_S = 20e-6
TRACK_RAMP_S = 1e-3
TRACK_TIME_STEP_S = 1e-6


def timed(name, function, *args, **options):
    started = time.time()
    result = function(*args, **options)
    log(f"{name}: wall {time.time() - started:.0f} s")
    return result


def window_deck(setting, folder):
    """The track cell alone at mid-code, hold low, zero ramped from 0.15 to 0.80 of vdd and back."""
    vdd = setting.vdd
    netlist = track.track_netlist(setting)
    cell = dataclasses.replace(setting, netlist=netlist)
    low, high = TRACK_RAMP_LOW * vdd, TRACK_RAMP_HIGH * vdd
    ramp = [(0, low), (TRACK_HOLD_S, low), (TRACK_HOLD_S + TRACK_RAMP_S, high), (TRACK_HOLD_S + 2 * TRACK_RAMP_S, low)]
    nets = {"zero": "zero", "hold": "0", "high": "high", "low": "low", "vtrk": "vtrk", "vdd": "vdd", "vss": "0",
            **track.code_nets()}
    lines = [
        f"* HUTCH track cell alone at {setting.corner}: the window's edges at mid-code",
        f".include {setting.header}",
        f".include {netlist}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vzero zero 0 pwl(" + " ".join(f"{at:g} {value:.4f}" for at, value in ramp) + ")",
        *track.held_code(TRACK_CODE, vdd),
        common.instance(cell, "xtrack", "track", nets),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TRACK_TIME_STEP_S:g} {TRACK_HOLD_S + 2 * TRACK_RAMP_S:g} 0 {TRACK_TIME_STEP_S:g}",
        "wrdata track_window.txt v(zero) v(high) v(low)",
        ".endc",
        ".end",
    ]
    path = folder / "track_window.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def track_cell(setting, folder):
    """The DAC's step and the filter's time constant at vtrk, and zero at the window's edges, from the
    track cell alone."""
    folder.mkdir(parents=True, exist_ok=True)
    filtered = track.step_and_time_constant(setting, folder)
    (folder / "track_window.txt").unlink(missing_ok=True)
    seconds = common.ngspice(window_deck(setting, folder), ["track_window.txt"])
    _, waves = track.read_table(folder / "track_window.txt", ["v(zero)", "v(high)", "v(low)"])
    edges = track.comparator_edges(waves["v(zero)"], waves["v(high)"], waves["v(low)"], setting.vdd)
    found = {"step_v": filtered["step_v"], "tau_s": filtered["tau_s"], "high_rise_v": edges["high_rise_v"],
             "low_rise_v": edges["low_rise_v"], "cpu_s": filtered["cpu_s"] + seconds}
    log(f"track cell: one code moves vtrk {found['step_v'] * 1e3:.2f} mV with {found['tau_s'] * 1e6:.1f} us, "
        f"the window's edges at {found['low_rise_v']:.3f} and {found['high_rise_v']:.3f} V "
        f"({found['cpu_s']:.0f} s of CPU)")
    return found


def small_runs(setting, folder):
    """Divider timing, bias start-up, the vtune sense and the track cell, one after another."""
    from benches import loop

    found = {"divider": divider.measure(setting, folder, divider.TARGET_HZ),
             "bias": loop.bias_start(setting, folder),
             "sense": sense.measure(setting, folder),
             "track": track_cell(setting, folder / "track")}
    return found


def table_frequency(oscillator_params, band, vtune):
    grid = np.asarray(oscillator_params["vtune_v"], float)
    return float(np.interp(vtune, grid, np.asarray(oscillator_params["freq_hz"][band], float)))


def vtune_loads(setting, folder, tuned):
    """The bank's load on vtune under the tank's swing at the target, and with the tank still where the
    filter's AC run holds it."""
    from benches import loop

    band, vtune = int(tuned["band"]), float(tuned["vtune"])
    swinging = loop.load_capacitance(setting, folder, band, vtune, table_frequency(tuned, band, vtune),
                                     float(tuned["amplitude_v"]))
    still = loop.load_capacitance(setting, folder, STILL_BAND, PRESET_V, table_frequency(tuned, STILL_BAND, PRESET_V),
                                  0.0, "vtune_load_still")
    log(f"vtune load {swinging * 1e15:.0f} fF at band {band}, {vtune:.3f} V, {still * 1e15:.0f} fF with the tank still")
    return swinging, still


def fit(vdd, tuned, loads, fitted, small):
    """The models' parameters from this bench's block runs, the oscillator as its whole table."""
    swinging, still = loads
    oscillator = {"vtune_v": list(tuned["vtune_v"]), "freq_hz": [list(row) for row in tuned["freq_hz"]],
                  "vtune_cap_f": swinging}
    return model.assemble(vdd, oscillator, fitted, small["divider"], small["bias"], small["sense"], still, PRESET_V)


def start_figures(params):
    """The cold-start circuits as the model carries them: tail turn-on, vc1 clamp and the preset's arrival."""
    filtered = params["filter"]
    arrival = filtered["preset_tau_s"] * math.log(filtered["preset_v"] / PRESET_ARRIVED_V)
    return {"tail_on_v": params["sense"]["tail_on_v"], "clamp_v": filtered["clamp_v"],
            "preset_arrival_us": arrival * 1e6}


def track_step(params, bands, cell, gain_hz_v):
    """Peak time error (ps) of one track code step in the linear loop, worst over the bands that the
    logic picked and vtune at either edge of the window, where the tracker steps; and each case."""
    try:
        oscillator, step_v, tau_s = params["oscillator"], cell["step_v"], cell["tau_s"]
        edges = (cell["low_rise_v"], cell["high_rise_v"])
    except (KeyError, TypeError) as missing:
        raise BenchError(f"track step: no {missing} among its inputs") from None
    if not bands:
        raise BenchError("track step: no operating point")
    cases = []
    for target, band in sorted(bands.items()):
        for vtune in edges:
            kvco = linear.gain_near(oscillator, band, vtune)
            loop = linear.loop_from(params["pump"], params["filter"], kvco, target / linear.REFERENCE_HZ,
                                    load_f=oscillator["vtune_cap_f"])
            error = linear.track_step_error(loop, gain_hz_v, step_v, tau_s)
            cases.append({"target_hz": target, "band": band, "vtune_v": vtune, "kvco_hz_v": kvco,
                          "error_ps": error * 1e12})
    worst = max(cases, key=lambda case: abs(case["error_ps"]))
    return abs(worst["error_ps"]), cases


def loop_rows(folder, params_path, params, jobs, cell, gain_hz_v):
    """Cold start with the logic at each target, then bandwidth and margin in the band it picked, and
    the track step's error there."""
    from benches import coldstart

    found, rows = coldstart.run(folder, params_path, RATIOS, jobs=jobs)
    bands = {}
    for ratio, row in zip(RATIOS, rows):
        if row.get("cal_fail"):
            raise BenchError(f"cal_fail rose in the models' cold start at N.F {ratio}")
        bands[ratio * linear.REFERENCE_HZ] = int(row["band"])
    figures, linear_rows = linear.figures(params, targets=tuple(bands), bands=bands)
    for row in linear_rows:
        log(f"model at {row['target_hz'] / 1e9:.2f} GHz: band {row['band']}, vtune {row['vtune_v']:.3f} V, "
            f"Kvco {row['kvco_hz_v'] / 1e6:.1f} MHz/V, bandwidth {row['unity_hz'] / 1e6:.3f} MHz, "
            f"margin {row['margin_deg']:.1f} deg")
    step_ps, cases = track_step(params, bands, cell, gain_hz_v)
    for case in cases:
        log(f"track step at {case['target_hz'] / 1e9:.2f} GHz, band {case['band']}, vtune {case['vtune_v']:.3f} V, "
            f"Kvco {case['kvco_hz_v'] / 1e6:.1f} MHz/V: {case['error_ps']:+.2f} ps")
    log(f"track step: section gain {gain_hz_v / 1e6:.1f} MHz/V, DAC step {cell['step_v'] * 1e3:.2f} mV, "
        f"filter {cell['tau_s'] * 1e6:.1f} us, so {gain_hz_v * cell['step_v'] / 1e6:.2f} MHz a step")
    spurs, _ = coldstart.frac_spur(folder, params_path, jobs=jobs)
    return {**found, **figures, "track_step_ps": step_ps, **spurs}


def cpu_seconds():
    """CPU time of this process and of its ended children (ngspice, vvp)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure(setting, figures):
    """Every figure of the bench into figures, which keeps those measured before a failure."""
    folder = setting.folder("blocks")
    started = time.time()

    # oscillator, pump and the small runs side by side; each keeps its own number of ngspice runs
    with ThreadPoolExecutor(3) as pool:
        tuning = pool.submit(timed, "oscillator", oscillator.measure, setting)
        charging = pool.submit(timed, "pump and filter", pump.measure, setting, {}, whole_window=True, flags=True,
                               spur=True)
        smaller = pool.submit(timed, "divider, bias and sense", small_runs, setting, folder)
        found, tuned = tuning.result()
        figures |= found
        tuned = tuned["oscillator"]
        found, fitted = charging.result()
        figures |= found
        small = smaller.result()
    figures["ref_spur_dbc"] = pump.reference_spur(tuned, fitted["ripple"])
    log(f"reference spur from the spur runs' ripple and this bench's oscillator gain: {figures['ref_spur_dbc']:.1f} dBc")

    loads = timed("vtune loads", vtune_loads, setting, folder, tuned)
    entries, _ = timed("pulse run", pulses.measure, setting, folder / "pulses", PRESET_V,
                       {"pump": fitted["pump"], "filter": fitted["filter"], "load_f": loads[0], "still_load_f": loads[1]})
    fitted = fitted | {"filter": fitted["filter"] | entries["filter"]}
    params = fit(setting.vdd, tuned, loads, fitted, small)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    params_path = folder / "model_params.txt"
    common.write_whole(params_path, model.params_text(params, f"the real-number models' parameters at {setting.corner}, "
                                                              "written by benches/blocks.py from the block runs in this folder"))
    figures |= start_figures(params)
    # the noise runs (one ngspice run at a time) beside the models' runs (two Icarus runs)
    with ThreadPoolExecutor(2) as pool:
        noisy = pool.submit(timed, "noise", noise.measure, setting, params, tuned["track_gain_hz_v"])
        modelled = pool.submit(timed, "models", loop_rows, folder, params_path, params, 2, small["track"],
                               tuned["track_gain_hz_v"])
        figures |= modelled.result()
        figures |= noisy.result()
    log(f"blocks at {setting.corner}: wall {time.time() - started:.0f} s, CPU {cpu_seconds():.0f} s "
        "(this process and every run it waited for)")


def run(setting):
    """The bench at the corner; returns (figures, exit code)."""
    from benches import logic

    os.nice(NICENESS)
    figures = {}
    try:
        measure(setting, figures)
        return figures, 0
    except (BenchError, ValueError, linear.LoopError, logic.RunError) as failure:
        print(f"blocks bench failed at {setting.corner}: {failure}", file=sys.stderr)
        return figures, 1
