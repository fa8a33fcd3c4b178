"""Tests of the vtune step's fits, on responses with known answers."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import tuning  # noqa: E402
from benches.common import BenchError  # noqa: E402
from budget.measure import MeasureError  # noqa: E402

F0 = 2.452e9
STEP_HZ = 1.06e6
SHARE = 0.92
TAU = 120e-9
STEP_AT = tuning.STEP_AT + tuning.STEP_RISE / 2


def phase(time, step_hz=STEP_HZ, share=SHARE, tau=TAU):
    """Cycles of an oscillator whose frequency steps by step_hz at STEP_AT, share of it at once."""
    elapsed = np.maximum(time - STEP_AT, 0.0)
    return F0 * time + step_hz * (elapsed - (1 - share) * tau * -np.expm1(-elapsed / tau))


def crossings(step_hz=STEP_HZ, share=SHARE, tau=TAU, stop=tuning.STOP, jitter=0.0):
    grid = np.arange(0, stop, 1e-12)
    cycles = phase(grid, step_hz, share, tau)
    edges = np.interp(np.arange(1, math.floor(cycles[-1])), cycles, grid)
    return edges + np.random.default_rng(7).normal(0, jitter, edges.size)


def windows(step_hz=STEP_HZ, share=SHARE, tau=TAU, jitter=0.02e-12):
    stepped, held = crossings(step_hz, share, tau, jitter=jitter), crossings(0.0, jitter=jitter)
    starts = np.arange(tuning.STEP_AT - 3.5 * tuning.WINDOW, tuning.STOP - 2 * tuning.WINDOW, tuning.WINDOW)
    stops = starts + tuning.WINDOW
    return starts, stops, tuning.frequency_difference(stepped, held, starts, stops)


# The frequency's fit

def test_a_known_response_is_recovered():
    found = tuning.fit_frequency(*windows(), STEP_AT)
    assert found.share == pytest.approx(SHARE, abs=0.004)
    assert found.tau_s == pytest.approx(TAU, rel=0.04)
    assert found.step == pytest.approx(STEP_HZ, rel=0.005)
    assert found.residual < 4e3


@pytest.mark.parametrize("tau", [TAU / 2, 2 * TAU])
def test_tau_halved_or_doubled_is_told_apart(tau):
    found = tuning.fit_frequency(*windows(tau=tau), STEP_AT)
    assert found.tau_s == pytest.approx(tau, rel=0.1)
    assert abs(math.log(found.tau_s / TAU)) > math.log(1.8)


def test_a_step_down_gives_the_same_lag():
    found = tuning.fit_frequency(*windows(step_hz=-STEP_HZ), STEP_AT)
    assert found.step == pytest.approx(-STEP_HZ, rel=0.005)
    assert found.share == pytest.approx(SHARE, abs=0.004)
    assert found.tau_s == pytest.approx(TAU, rel=0.04)


def test_a_step_whole_at_once_reads_a_share_of_one():
    starts, stops, difference = windows()
    flat = np.where(starts >= STEP_AT, STEP_HZ, 0.0) + np.where((starts < STEP_AT) & (stops > STEP_AT),
                                                                STEP_HZ * (stops - STEP_AT) / (stops - starts), 0.0)
    with pytest.raises(BenchError):
        tuning.network(tuning.fit_frequency(starts, stops, flat, STEP_AT).share, TAU, 0.4e-12)


@pytest.mark.parametrize("change", [
    lambda s, e, f: (s, e, np.r_[f[:-1], np.nan]),               # not finite
    lambda s, e, f: (s, e, f[:-1]),                              # lengths differ
    lambda s, e, f: (s[:8], e[:8], f[:8]),                       # too few windows after the step
    lambda s, e, f: (s[4:], e[4:], f[4:]),                       # none before it
    lambda s, e, f: (s[::-1], e[::-1], f[::-1]),                 # descending
    lambda s, e, f: (s, e, np.zeros_like(f)),                    # no step
    lambda s, e, f: (s, e, np.random.default_rng(3).normal(0, 1e6, f.size)),  # noise alone
])
def test_garbled_windows_fail(change):
    with pytest.raises(BenchError):
        tuning.fit_frequency(*change(*windows()), STEP_AT)


def test_windows_outside_the_crossings_fail():
    edges = crossings()
    with pytest.raises(BenchError):
        tuning.cycles_at(edges, [edges[0] - 1e-9])
    with pytest.raises(BenchError):
        tuning.cycles_at(edges[::-1], [edges[5]])


# The charge and the branch

def test_a_known_charge_is_recovered():
    times = np.r_[np.arange(5e-9, 18e-9, 5e-9), np.arange(25e-9, 218e-9, 5e-9)]
    fast, slow = 2.1e-12 * 0.02, 0.04e-12 * 0.02
    charge = np.where(times > STEP_AT, fast + slow * -np.expm1(-(times - STEP_AT) / TAU), 0.0)
    found = tuning.fit_charge(times, charge, STEP_AT)
    assert found.tau_s == pytest.approx(TAU, rel=0.01)
    assert found.step * found.share == pytest.approx(fast, rel=1e-3)
    fixed = tuning.fit_charge(times, charge, STEP_AT, 2 * TAU)
    assert fixed.residual > 100 * found.residual


def test_the_branch_gives_the_response_and_the_load():
    branch = tuning.network(0.8, 100e-9, 0.4e-12)
    varactor, gate, resistor = branch["varactor_f"], branch["gate_f"], branch["gate_ohm"]
    assert varactor == pytest.approx(0.5e-12)
    assert gate / (varactor + gate) == pytest.approx(0.8)
    assert resistor * (varactor + gate) == pytest.approx(100e-9)
    # the load at once is C_v in series with C_g
    assert varactor * gate / (varactor + gate) == pytest.approx(0.4e-12)
    for share, tau, fast in [(1.0, 1e-7, 4e-13), (0.0, 1e-7, 4e-13), (0.8, 0.0, 4e-13), (0.8, 1e-7, 1e-9)]:
        with pytest.raises(BenchError):
            tuning.network(share, tau, fast)


# Both runs' waves

def waves(step_hz, step_v, ripple=30e-15):
    """Tank and vtune source of one run on an 8 ps grid: the step's frequency response and its charge
    (2 pF at once, 36 fF with the lag), with the tank's own ripple on the current."""
    timeline = np.arange(0, tuning.STOP, 8e-12)
    cycles = phase(timeline, step_hz)
    elapsed = np.maximum(timeline - STEP_AT, 0.0)
    charge = step_v * np.where(timeline > STEP_AT, 2e-12 + 36e-15 * -np.expm1(-elapsed / TAU), 0.0)
    charge = charge + ripple * np.sin(4 * np.pi * cycles)
    current = -np.gradient(charge, timeline)
    swing = 0.35 * np.sin(2 * np.pi * cycles)
    return timeline, {"v(xhutch.outp)": 1.8 + swing, "v(xhutch.outn)": 1.8 - swing, "i(vtune_drive)": current}


def test_both_runs_give_the_lag_and_the_branch():
    found = tuning.analyse(waves(STEP_HZ, 0.02), waves(0.0, 0.0), 0.4e-12)
    entries = found["oscillator"]
    assert entries["step_share"] == pytest.approx(SHARE, abs=0.004)
    assert entries["lag_s"] == pytest.approx(TAU, rel=0.04)
    assert entries["varactor_f"] == pytest.approx(0.4e-12 / entries["step_share"])
    assert found["slow_load_f"] == pytest.approx(36e-15, rel=0.05)


def test_a_frequency_that_falls_on_a_step_up_fails():
    with pytest.raises(BenchError, match="moved"):
        tuning.analyse(waves(-STEP_HZ, 0.02), waves(0.0, 0.0), 0.4e-12)


def test_a_run_without_its_vectors_fails():
    timeline, columns = waves(STEP_HZ, 0.02)
    columns.pop("i(vtune_drive)")
    with pytest.raises((BenchError, MeasureError)):
        tuning.analyse((timeline, columns), waves(0.0, 0.0), 0.4e-12)
    timeline, columns = waves(STEP_HZ, 0.02)
    columns["i(vtune_drive)"][100] = np.nan
    with pytest.raises(BenchError):
        tuning.analyse((timeline, columns), waves(0.0, 0.0), 0.4e-12)


def test_the_settling_runs_lines_need_the_fit(tmp_path):
    with pytest.raises(BenchError):
        tuning.settle_params(tmp_path, [0.3, 1.8])
    (tmp_path / tuning.RESULT).write_text("{\"oscillator\": {\"lag_s\": 1e-7}}")
    with pytest.raises(BenchError):
        tuning.settle_params(tmp_path, [0.3, 1.8])
    (tmp_path / tuning.RESULT).write_text(json.dumps({"oscillator": {"lag_s": 1e-7, "step_share": 0.8,
                                                                     "varactor_f": 0.5e-12}}))
    lines = tuning.settle_params(tmp_path, [0.3, 0.9, 1.8])
    assert lines[0] == ".param varactor_c=5.00000e-13 gate_c=2.00000e-12 gate_r=4.00000e+04"
    assert lines[1] == ".param control_low=0.300000 control_high=1.800000"
