#!/usr/bin/env python3
"""Detector, pump and filter on transistors under a fixed sequence of loop pulses, against the models."""

import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common, model, pump  # noqa: E402
from benches.common import BenchError  # noqa: E402

PERIOD = 10e-9
# fb's lag behind ref at the detector in each cycle, negative when fb leads. The last cycle is in
# lock, so that vc1 at the last sample holds no open pulse.
SEQUENCE = (300e-12,) * 4 + (1e-9,) * 2 + (-300e-12,) * 4 + (-1e-9,) * 2 + (0.0,)
REF_START = 3e-9
FB_EDGE = 50e-12
FIRST_DL = 300e-12
# The opening switch rings vtune for about 1.5 ns, and the pulses end within 1.5 ns of ref, so the
# cycle's end is read 2.5 ns after ref. A cycle's charge is counted from 2 ns before its ref edge,
# so that a leading fb pulse falls in it.
SAMPLE_AFTER = 2.5e-9
CHARGE_LEAD = 2e-9
TARGET_PCT = 5.0


# Deck

def fb_source():
    """fb as an ideal edge source: one 5 ns pulse a cycle, placed by the sequence so that fb lags ref at
    the detector by the cycle's lag once dl holds ref's delay to the detector less fb's."""
    points = [("0", 0)]
    for index, lag in enumerate(SEQUENCE):
        start = REF_START + index * PERIOD + lag - FB_EDGE / 2
        points += [(start, 0), (start + FB_EDGE, 1), (start + 5e-9, 1), (start + 5e-9 + FB_EDGE, 0)]
    pairs = [f"{{dl + {at:.6e}}} {{vdd * {level}}}" if at != "0" else "0 0" for at, level in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "vfb fb 0 pwl(" + "\n+ ".join(rows) + ")"


def stop_time():
    return REF_START + (len(SEQUENCE) - 1) * PERIOD + SAMPLE_AFTER + 1.5e-9


def deck(setting, folder, vtune, load_f):
    """The detector, pump, bias and filter with the loop's loads, from lock at vtune. A short first
    run finds ref's and fb's delays to the detector, which place fb."""
    half = setting.vdd / 2
    first_fb = REF_START + SEQUENCE[0] + FIRST_DL
    body = [f".param dl={FIRST_DL:.4e}", "vdd vdd 0 {vdd}", "vss vss 0 0",
            *pump.clock("ref", "ref", f"{REF_START:.4e}"),
            "* ref's and fb's buffers and the sample clocks inside the IP",
            *pump.top_inputs(),
            fb_source(),
            *pump.core(setting, "", "vc1p", "zerop", "vdd", ref="refd", fb="fbd", clock="ref"),
            "vpump vc1p vc1 0", "vzero zerop zero 0",
            common.instance(setting, "xlpf", "lpf", {"vc1": "vc1", "vtune": "vtune", "zero": "zero", "smp": "smp",
                                                     "smpb": "smpb", "vss": "vss"}),
            f"cload vtune vss {load_f:.5e}",
            f".ic v(vc1)={vtune:.5f} v(vc1p)={vtune:.5f} v(zero)={vtune:.5f} v(zerop)={vtune:.5f} "
            f"v(vtune)={vtune:.5f} v(xlpf.sample)={vtune:.5f}",
            pump.cleared_detector(setting, "xpfd")]
    vectors = "v(refd) v(fbd) v(smp) v(up) v(dn) v(vc1) v(zero) v(vtune) i(vpump) i(vzero)"
    control = [f"tran 10p {first_fb + 1e-9:.4e} 0 20p",
               f"meas tran arrival when v(refd)={half:.4f} rise=1",
               f"meas tran fbarrival when v(fbd)={half:.4f} rise=1",
               f"let delay = arrival - {REF_START:.4e} - (fbarrival - {first_fb:.4e})",
               'echo "detector_delay $&delay"',
               "alterparam dl = $&delay", "reset",
               f"tran 10p {stop_time():.4e} 0 20p", f"wrdata pulses.txt {vectors}"]
    return pump.write_deck(setting, folder, "pulses", "detector, pump and filter under a fixed sequence of pulses",
                           body, control)


# Transistor run's results

def cycle_records(table, vdd, cycles=len(SEQUENCE)):
    """ref and fb edges at the detector; vtune and vc1 at each cycle's end, SAMPLE_AFTER past its ref
    edge (the switch has opened and the pulses are over); the pump's charge of each cycle."""
    for name in ("time", "v(refd)", "v(fbd)", "v(vtune)", "v(vc1)", "i(vpump)", "i(vzero)"):
        if name not in table:
            raise BenchError(f"pulses: the run wrote no {name}")
    time = table["time"]
    ref = pump.edges(time, table["v(refd)"], vdd / 2)
    fb = pump.edges(time, table["v(fbd)"], vdd / 2)
    if len(ref) != cycles or len(fb) != cycles:
        raise BenchError(f"pulses: {len(ref)} ref and {len(fb)} fb edges, {cycles} of each expected")
    ends = ref + SAMPLE_AFTER
    current = table["i(vpump)"] + table["i(vzero)"]
    try:
        charge = [pump.cycle_charge(time, current, at - CHARGE_LEAD, at + SAMPLE_AFTER) for at in ref]
    except ValueError as failure:
        raise BenchError(f"pulses: {failure}") from None
    return {"ref_s": ref, "fb_s": fb, "vtune_v": np.interp(ends, time, table["v(vtune)"]),
            "vc1_v": np.interp(ends, time, table["v(vc1)"]), "charge_c": np.array(charge)}


# Models' run

def params_text(params):
    """The models' parameter file from vdd and flat sections, one "section.key value" a line."""
    lines = []
    for section, group in params.items():
        if isinstance(group, dict):
            lines += [f"{section}.{key} {model._number(f'{section}.{key}', value)!r}" for key, value in group.items()]
        else:
            lines.append(f"{section} {model._number(section, group)!r}")
    return "\n".join(lines) + "\n"


def edges_text(ref, fb):
    """The models' stimulus: the run's edges, and marks at each cycle's charge start and end."""
    marks = sorted([*(np.asarray(ref) - CHARGE_LEAD), *(np.asarray(ref) + SAMPLE_AFTER)])
    return "".join(f"{kind} {at:.15e}\n" for kind, times in (("ref", ref), ("fb", fb), ("mark", marks)) for at in times)


def compile_bench(folder):
    sources = [ROOT / "rnm" / name for name in ("rnm_params.sv", "pfd_cp.sv", "filter.sv", "varactor.sv")]
    output = Path(folder).resolve() / "pulse_step.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "pulse_step", "-o", str(output),
                             *map(str, sources), str(ROOT / "benches" / "pulse_step.sv")],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"pulse_step did not compile:\n{result.stdout}{result.stderr[-3000:]}")
    return output


def read_trace(path, cycles):
    """vtune and vc1 at each cycle's end and the pump's charge of each cycle, from a pulse_step trace
    with marks at each cycle's charge start and end."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no trace {path}")
    rows, violations = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) == 5 and words[0] == "V" and violations is None:
                rows.append([float(word) for word in words[1:]])
            elif len(words) == 3 and words[:2] == ["RESULT", "violations"] and violations is None:
                violations = int(words[2])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable trace line {line!r}") from None
    if violations is None:
        raise BenchError(f"{path}: no RESULT line, the run did not end")
    if violations:
        raise BenchError(f"{path}: {violations} model assertions")
    table = np.array(rows)
    if len(rows) != 2 * cycles or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: {len(rows)} marks, {2 * cycles} expected, or not finite and ascending")
    starts, ends = table[0::2], table[1::2]
    return {"vtune_v": ends[:, 1], "vc1_v": ends[:, 2], "charge_c": ends[:, 3] - starts[:, 3]}


def model_run(folder, vvp, name, params, ref, fb, vtune):
    """The models' run of the edges from lock at vtune, with params as the models read them."""
    folder = Path(folder).resolve()
    params_path = folder / f"{name}_params.txt"
    edges_path = folder / f"{name}_edges.txt"
    trace = folder / f"{name}.trace"
    params_path.write_text(params_text(params))
    edges_path.write_text(edges_text(ref, fb))
    trace.unlink(missing_ok=True)
    command = ["vvp", "-n", str(vvp), f"+params={params_path}", f"+edges={edges_path}", f"+trace={trace}",
               f"+lpf_start_v={vtune!r}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=model.RUN_TIMEOUT_S)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"pulse_step {name} failed:\n" + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))
    return read_trace(trace, len(ref))


# Figure and fit

def move_error_pct(modelled, measured):
    """The largest difference of the cumulative vtune move from the first sample, models against
    transistors, in % of the transistors' largest move."""
    modelled = model.finite_series("models' vtune", modelled, 2)
    measured = model.finite_series("transistors' vtune", measured, 2)
    if modelled.size != measured.size:
        raise BenchError(f"{modelled.size} models' samples against {measured.size} of the transistors")
    moved = measured - measured[0]
    largest = float(np.max(np.abs(moved)))
    if not largest > 0:
        raise BenchError("the transistors' vtune did not move")
    return float(100 * np.max(np.abs(modelled - modelled[0] - moved)) / largest)


def closed_resistance(table, vdd, capacitance, margin=0.5e-9):
    """R3 as the pulses see it, with the switch at the run's vtune: the least-squares R of
    C dv(vtune)/dt = (v(vc1) - v(vtune)) / R over the switch's closed stretches, margin inside each
    edge, C being the filter's C3 with the load as the models hold it."""
    time = table["time"]
    closing = pump.edges(time, table["v(smp)"], vdd / 2, True)
    opening = pump.edges(time, table["v(smp)"], vdd / 2, False)
    inside = np.zeros(time.size, bool)
    for start in closing:
        later = opening[opening > start]
        if len(later):
            inside |= (time > start + margin) & (time < later[0] - margin)
    if np.count_nonzero(inside) < 100 or not capacitance > 0:
        raise BenchError("pulses: too few closed stretches of the switch to read R3, or no capacitance")
    slope = np.gradient(table["v(vtune)"], time)[inside]
    gap = (table["v(vc1)"] - table["v(vtune)"])[inside]
    conductance = float(np.dot(capacitance * slope, gap) / np.dot(gap, gap))
    if not conductance > 0:
        raise BenchError("pulses: vtune does not follow vc1 while the switch is closed")
    return 1 / conductance


def least_squares_charge(base, unit, measured, step):
    """The switch charge that brings the models' vtune moves closest to the transistors', from runs
    with none (base) and with step (unit); the moves are linear in the charge."""
    base, unit, measured = (np.asarray(values, float) - values[0] for values in (base, unit, measured))
    response = (unit - base) / step
    if not (np.all(np.isfinite(response)) and np.dot(response, response) > 0):
        raise BenchError("pulses: the switch charge does not move the models' vtune")
    return float(np.dot(response, measured - base) / np.dot(response, response))


# The block run

FITTED = {"pump": ("icp_up_a", "icp_dn_a", "reset_pulse_s", "flag_lag_s", "flag_lead_s", "offset_vc1_v",
                   "offset_table_s"),
          "filter": ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "sample_start_s", "sample_stop_s", "preset_v",
                     "preset_tau_s", "clamp_v")}
UNIT_CHARGE = 1e-15


def bench_params(vdd, vtune, fitted):
    """The models' detector, pump, filter and varactor parameters as the loop bench assembles them:
    the zero-charge offset read at vtune, the still tankcap's load taken out of C3, and the varactor
    on vtune under the swing."""
    missing = [f"{section}.{key}" for section, keys in FITTED.items() for key in keys
               if key not in (fitted.get(section) or {})]
    missing += [key for key in ("load_f", "still_load_f") if key not in fitted]
    if missing:
        raise BenchError(f"pulses: the fitted parameters hold no {', '.join(missing)}")
    stage, filtered = fitted["pump"], fitted["filter"]
    try:
        offset = float(np.interp(vtune, stage["offset_vc1_v"], stage["offset_table_s"]))
        c3 = model._number("filter.c3_f", filtered["c3_f"]) - model._number("still_load_f", fitted["still_load_f"])
    except (TypeError, ValueError) as failure:
        raise BenchError(f"pulses: fitted parameters garbled: {failure}") from None
    if not c3 > 0:
        raise BenchError("pulses: C3 less the still tankcap's load is not positive")
    return {"vdd": vdd, "oscillator": {"vtune_cap_f": fitted["load_f"]},
            "pump": {key: stage[key] for key in FITTED["pump"][:5]} | {"offset_s": offset},
            "filter": {key: filtered[key] for key in FITTED["filter"] if key != "c3_f"}
            | {"c3_f": c3, "switch_charge_c": 0.0}}


def measure(setting, folder, vtune, fitted):
    """The pulse run on transistors from lock at vtune, and the models' R3 and switch charge fitted
    to it; returns the entries to merge into the models' parameters and the figures before and after.

    fitted holds the pump bench's "pump" and "filter" results, and the tankcap's load on vtune under
    the swing (load_f) and with the tank still (still_load_f), as the oscillator runs give them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = bench_params(setting.vdd, vtune, fitted)
    started = time.time()
    path = deck(setting, folder, vtune, fitted["load_f"])
    (folder / "pulses.txt").unlink(missing_ok=True)
    cpu = common.ngspice(path, ["pulses.txt"])
    wall = time.time() - started
    table = pump.read_table(folder / "pulses.txt")
    records = cycle_records(table, setting.vdd)
    measured = records["vtune_v"]
    capacitance = params["filter"]["c3_f"] + params["oscillator"]["vtune_cap_f"]
    r3 = closed_resistance(table, setting.vdd, capacitance)

    vvp = compile_bench(folder)

    def run(name, **changes):
        trial = {**params, "filter": params["filter"] | changes}
        return model_run(folder, vvp, name, trial, records["ref_s"], records["fb_s"], vtune)

    before = run("model_before")
    base = run("model_base", r3_ohm=r3)
    unit = run("model_unit", r3_ohm=r3, switch_charge_c=UNIT_CHARGE)
    charge = least_squares_charge(base["vtune_v"], unit["vtune_v"], measured, UNIT_CHARGE)
    after = run("model_after", r3_ohm=r3, switch_charge_c=charge)
    figures = {"pulse_err_before_pct": move_error_pct(before["vtune_v"], measured),
               "pulse_err_after_pct": move_error_pct(after["vtune_v"], measured)}
    entries = {"filter": {"r3_ohm": r3, "switch_charge_c": charge}}
    record = {"vtune": vtune, "lag_s": (records["fb_s"] - records["ref_s"]).tolist(),
              "transistors": {key: np.asarray(value).tolist() for key, value in records.items()},
              "models_before": {key: value.tolist() for key, value in before.items()},
              "models_after": {key: value.tolist() for key, value in after.items()},
              "entries": entries, "figures": figures, "cpu_s": cpu, "wall_s": wall}
    common.write_whole(folder / "pulses.json", json.dumps(record, indent=1) + "\n")
    common.log(f"pulses at {setting.corner} (schematic detector, pump and filter against the models): vtune "
               f"move error {figures['pulse_err_before_pct']:.2f}% before, {figures['pulse_err_after_pct']:.2f}% "
               f"after R3 {params['filter']['r3_ohm']:.0f} to {r3:.0f} ohm and a switch charge of "
               f"{charge * 1e15:.3f} fC (target {TARGET_PCT:.0f}%); ngspice CPU {cpu:.0f} s, wall {wall:.0f} s")
    return entries, figures


def main():
    import argparse

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("loop", help="a loop run folder with pump.json and preset.json for the corner")
    args = parser.parse_args()
    setting = common.setting("pulses")
    try:
        source = Path(args.loop)
        found = json.loads((source / "pump.json").read_text())
        preset = json.loads((source / "preset.json").read_text())
        fitted = {"pump": found["pump"], "filter": found["filter"], "load_f": preset["load_f"],
                  "still_load_f": preset["still_load_f"]}
        entries, figures = measure(setting, setting.folder("pulses"), preset["vtune"], fitted)
    except (BenchError, OSError, KeyError, ValueError) as failure:
        print(f"pulse bench failed at {setting.corner}: {failure!r}", file=sys.stderr)
        return 1
    print(json.dumps(entries, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
