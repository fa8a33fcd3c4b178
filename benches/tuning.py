#!/usr/bin/env python3
"""The oscillator's response to a vtune step, from two open-loop runs with its real loads, fitted as
V_eff(s)/V(s) = (1 + a s tau) / (1 + s tau), and the tuning bank's branch on vtune that gives it."""

import argparse
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common, loop, model, steps  # noqa: E402
from benches.common import BenchError, log  # noqa: E402
from budget import measure as readout  # noqa: E402

STEP_V = 0.02
STEP_AT = 20e-9
STEP_RISE = 100e-12
AFTER = 200e-9
STOP = STEP_AT + AFTER
WINDOW = 5e-9
LEAST_WINDOWS = 3
CHARGE_PERIODS = 4
TAU_RANGE = (2e-9, 2e-6)
RESULT = "tuning.json"


# The fits

@dataclasses.dataclass
class Response:
    tau_s: float
    share: float
    before: float
    step: float
    residual: float
    points: int


def _lagged(time, step_at, tau):
    """Integral of exp(-(t - step_at) / tau) from the step to time, zero before it."""
    elapsed = np.maximum(time - step_at, 0.0)
    return tau * -np.expm1(-elapsed / tau)


def _search(columns_of, values, tau_range=TAU_RANGE):
    """The tau of least squares, the other coefficients being linear: tau, coefficients, rms residual."""

    def solve(tau):
        columns = columns_of(tau)
        coefficients, *_ = np.linalg.lstsq(columns, values, rcond=None)
        return float(np.sum((columns @ coefficients - values) ** 2)), coefficients

    grid = np.geomspace(*tau_range, 241)
    costs = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise BenchError(f"no lag found between {tau_range[0] * 1e9:.0f} and {tau_range[1] * 1e9:.0f} ns "
                         f"(best at {grid[best] * 1e9:.3g} ns)")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(50):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp(0.5 * (low + high))
    cost, coefficients = solve(tau)
    return tau, coefficients, math.sqrt(cost / values.size)


def _around(starts, stops, step_at, name):
    if np.any(stops <= starts) or np.any(np.diff(starts) <= 0):
        raise BenchError(f"{name}: windows must ascend and end after they start")
    before = np.count_nonzero(stops <= step_at)
    after = np.count_nonzero(starts >= step_at)
    if before < LEAST_WINDOWS or after < 4 * LEAST_WINDOWS:
        raise BenchError(f"{name}: {before} windows before the step and {after} after it, "
                         f"{LEAST_WINDOWS} and {4 * LEAST_WINDOWS} needed")


def _response(tau, before, step, lag, residual, points, name):
    if not abs(step) > 10 * residual:
        raise BenchError(f"{name}: the step ({step:.4g}) is lost in the fit's residual ({residual:.4g})")
    share = 1 - lag / step
    if not -0.05 <= share <= 1.05:
        raise BenchError(f"{name}: a share of {share:.3f} at once is outside 0 to 1")
    return Response(float(tau), float(share), float(before), float(step), float(residual), int(points))


def fit_frequency(starts, stops, frequency, step_at):
    """a and tau from the oscillator's mean frequency over windows (start and stop times) around a
    vtune step at step_at. Each window's model is the mean of
    f_0 + df (1 - (1 - a) exp(-(t - step_at) / tau)) over its own span; the step may go either way."""
    starts = model.finite_series("window starts", starts, 2)
    stops = model.finite_series("window stops", stops, 2)
    frequency = model.finite_series("window frequencies", frequency, 2)
    if not starts.size == stops.size == frequency.size:
        raise BenchError("window starts, stops and frequencies differ in length")
    _around(starts, stops, step_at, "frequency")
    span = stops - starts

    def columns(tau):
        settled = (np.maximum(stops - step_at, 0) - np.maximum(starts - step_at, 0)) / span
        lagging = (_lagged(stops, step_at, tau) - _lagged(starts, step_at, tau)) / span
        return np.column_stack([np.ones_like(span), settled, -lagging])

    tau, (before, step, lag), residual = _search(columns, frequency)
    return _response(tau, before, step, lag, residual, frequency.size, "frequency")


def fit_charge(times, charge, step_at, tau=None):
    """The charge into vtune at each time around a step at step_at: its share at once, its settled
    size and their lag; with tau given only the charges are fitted."""
    times = model.finite_series("charge times", times, 2)
    charge = model.finite_series("charges", charge, 2)
    if times.size != charge.size:
        raise BenchError("charge times and charges differ in length")
    _around(times - 1e-15, times, step_at, "charge")

    def columns(lag):
        after = (times > step_at).astype(float)
        return np.column_stack([np.ones_like(times), after, -np.exp(-np.maximum(times - step_at, 0) / lag) * after])

    if tau is None:
        tau, coefficients, residual = _search(columns, charge)
    else:
        matrix = columns(tau)
        coefficients, *_ = np.linalg.lstsq(matrix, charge, rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ coefficients - charge) ** 2)))
    return _response(tau, *coefficients, residual, charge.size, "charge")


def network(share, tau, fast_f):
    """The bank's branch from vtune: C_v to the gates, which sit on C_g (their coupling MIMs, the tank
    being ground at the loop's frequencies) and R_g to their bias. fast_f is its load at once (C_v in
    series with C_g), a = C_g / (C_v + C_g) and tau = R_g (C_v + C_g), so that the effective control
    v - v_gate is the fitted response."""
    if not 0 < share < 1 or not tau > 0:
        raise BenchError(f"a share of {share:.3f} at once and a lag of {tau * 1e9:.3g} ns leave no branch")
    if not 1e-15 < fast_f < 5e-12:
        raise BenchError(f"the bank's load on vtune, {fast_f * 1e15:.1f} fF, is not plausible")
    varactor = fast_f / share
    gate = varactor * share / (1 - share)
    return {"varactor_f": varactor, "gate_f": gate, "gate_ohm": tau / (varactor + gate)}


def settle_params(folder, table_v):
    """.param lines of the settling run's oscillator view from a run folder's step fit."""
    path = Path(folder) / RESULT
    try:
        found = json.loads(path.read_text())["oscillator"]
        branch = network(found["step_share"], found["lag_s"], found["varactor_f"] * found["step_share"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no step fit for the settling run's oscillator ({error})") from None
    return [f".param varactor_c={branch['varactor_f']:.5e} gate_c={branch['gate_f']:.5e} "
            f"gate_r={branch['gate_ohm']:.5e}",
            f".param control_low={min(table_v):.6f} control_high={max(table_v):.6f}"]


# The runs

def step_deck(setting, folder, preset, name, step_v):
    """The oscillator runs' deck at the preset band and vtune, with vtune and vc1 on sources stepped together.

    vc1 follows vtune so that R3 carries nothing, and the source's charge is the bank's and C3's."""
    nets = loop.instance_nets(loop.hierarchy(setting)[0], "hutch", "lpf")
    level = f"{preset.vtune:.5f}"
    wave = f"pwl(0 {level} {STEP_AT:.6e} {level} {STEP_AT + STEP_RISE:.6e} {preset.vtune + step_v:.5f})"
    sources = ["* vtune and vc1 on sources", f"vtune_drive xhutch.{nets['vtune']} 0 {wave}",
               f"vc1_drive xhutch.{nets['vc1']} 0 {wave}"]
    saves = ["v(xhutch.outp)", "v(xhutch.outn)", "i(vtune_drive)"]
    return loop.whole_deck(setting, folder, name, preset, 5e-9, False, STOP, saves, swaps=loop.OPEN_SWAPS,
                           sources=sources)


def cycles_at(edges, times):
    """Cycles of a clock counted from its first edge, at each time, between edges on straight lines."""
    edges = model.finite_series("crossings", edges, 2)
    times = np.asarray(times, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise BenchError("crossings do not ascend")
    if times.min() < edges[0] or times.max() > edges[-1]:
        raise BenchError(f"a window runs outside the crossings ({edges[0] * 1e9:.2f} to {edges[-1] * 1e9:.2f} ns)")
    return np.interp(times, edges, np.arange(edges.size))


def frequency_difference(stepped, held, starts, stops):
    """Mean frequency of the stepped run less the held run's over each window, from their crossings."""
    span = stops - starts
    return ((cycles_at(stepped, stops) - cycles_at(stepped, starts))
            - (cycles_at(held, stops) - cycles_at(held, starts))) / span


def charge_at(timeline, current, edges, times, periods=CHARGE_PERIODS):
    """Charge out of a source from the run's start, as its mean over whole tank periods around each time;
    the tank's own ripple in the source's current would otherwise read as charge."""
    current = -np.asarray(current, dtype=float)
    if current.size != timeline.size or not np.all(np.isfinite(current)):
        raise BenchError("the vtune source's current is garbled")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(timeline))])
    found = []
    for moment in times:
        index = int(np.searchsorted(edges, moment))
        if index < periods // 2 or index + periods // 2 >= edges.size:
            raise BenchError(f"too few tank periods around {moment * 1e9:.1f} ns for the charge")
        found.append(steps.window_mean(timeline, charge, edges[index - periods // 2], edges[index + periods // 2]))
    return np.array(found)


def tank_edges(waves):
    timeline, columns = waves
    tank = readout.column(columns, "v(xhutch.outp)") - readout.column(columns, "v(xhutch.outn)")
    return readout.crossings(timeline, tank, 0.0, "rise")


def analyse(stepped, held, fast_f, step_v=STEP_V, step_at=STEP_AT):
    """The step's fits from the stepped and the held run's waves, and the bank's branch for fast_f."""
    # The step falls in the middle of a window: a window's edge within a tank period of it would
    # read the cycle count across the step on a straight line.
    step_edges, held_edges = tank_edges(stepped), tank_edges(held)
    first = step_at - (LEAST_WINDOWS + 0.5) * WINDOW
    last = min(step_edges[-1], held_edges[-1])
    starts = np.arange(first, last - WINDOW, WINDOW)
    stops = starts + WINDOW
    difference = frequency_difference(step_edges, held_edges, starts, stops)
    centre = step_at + STEP_RISE / 2
    response = fit_frequency(starts, stops, difference, centre)
    if not response.step * step_v > 0:
        raise BenchError(f"the oscillator moved {response.step / 1e6:+.3f} MHz on a vtune step of "
                         f"{step_v * 1e3:+.0f} mV")

    # charge a whole window either side of the step's edge
    times = np.r_[np.arange(first, step_at - WINDOW / 2, WINDOW), np.arange(step_at + WINDOW, last - WINDOW, WINDOW)]
    charge = (charge_at(stepped[0], readout.column(stepped[1], "i(vtune_drive)"), step_edges, times)
              - charge_at(held[0], readout.column(held[1], "i(vtune_drive)"), held_edges, times))
    load = fit_charge(times, charge, centre, response.tau_s)
    branch = network(response.share, response.tau_s, fast_f)
    slow = load.step * (1 - load.share) / step_v
    expected = branch["varactor_f"] * (1 - response.share)
    log(f"tuning step: {response.step / 1e6:+.3f} MHz for {step_v * 1e3:+.0f} mV, a = {response.share:.3f} at once, "
        f"tau {response.tau_s * 1e9:.1f} ns, residual {response.residual / 1e3:.1f} kHz rms over {response.points} "
        f"windows of {WINDOW * 1e9:.0f} ns; vtune's charge {load.step * load.share / step_v * 1e15:.0f} fF at once "
        f"(C3 and the bank), {slow * 1e15:+.0f} fF more with the lag against {expected * 1e15:.0f} fF from the "
        f"branch of C_v {branch['varactor_f'] * 1e15:.0f} fF, C_g {branch['gate_f'] * 1e15:.0f} fF, "
        f"R_g {branch['gate_ohm'] / 1e3:.1f} kohm")
    return {"oscillator": {"lag_s": response.tau_s, "step_share": response.share, "varactor_f": branch["varactor_f"]},
            "frequency": dataclasses.asdict(response), "charge": dataclasses.asdict(load), "branch": branch,
            "slow_load_f": slow, "windows": [starts.tolist(), stops.tolist(), difference.tolist()]}


def measure(setting, folder, preset):
    """The step runs at the preset and their fit; the oscillator's entries for the models' parameters.

    The bank's load at once is the preset's (the charge run reads it within 12 ns of its step, well
    inside the lag)."""
    folder = Path(folder)
    paths = [step_deck(setting, folder, preset, "tuning_step", STEP_V),
             step_deck(setting, folder, preset, "tuning_held", 0.0)]
    started = time.time()
    (stepped, cpu_step), (held, cpu_held) = loop.run_decks(paths, 2)
    log(f"tuning step runs, stepped and held, {STOP * 1e9:.0f} ns each: CPU {cpu_step:.0f} and {cpu_held:.0f} s, "
        f"wall {time.time() - started:.0f} s")
    found = analyse(stepped, held, preset.load_f)
    table = preset.gain() * STEP_V
    log(f"tuning step: the settled move {found['frequency']['step'] / 1e6:.3f} MHz against the oscillator table's "
        f"{table / 1e6:.3f} MHz for {STEP_V * 1e3:.0f} mV at the preset")
    loop.write_json(folder / RESULT, found | {"table_step_hz": table, "cpu_s": cpu_step + cpu_held})
    return found["oscillator"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("preset", help="a loop run folder's preset.json")
    parser.add_argument("--again", action="store_true",
                        help="fit the saved waves of the run folder again (no ngspice run)")
    args = parser.parse_args()
    setting = common.setting("tuning")
    try:
        preset = loop.Preset(**json.loads(Path(args.preset).read_text()))
        if args.again:
            waves = [readout.read_wrdata(setting.work / f"{name}.dat") for name in ("tuning_step", "tuning_held")]
            found = analyse(*waves, preset.load_f)
            loop.write_json(setting.work / RESULT, found)
            found = found["oscillator"]
        else:
            found = measure(setting, setting.work, preset)
    except (BenchError, readout.MeasureError, OSError, ValueError, TypeError) as failure:
        print(f"tuning step failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"oscillator.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
