"""Tests of the track bench's measurements and of the track model in Icarus."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common, track  # noqa: E402
from benches.common import BenchError  # noqa: E402

VDD = 1.8
HIGH_RISE, HIGH_FALL, LOW_FALL, LOW_RISE = 1.116, 1.080, 0.522, 0.486


# Synthetic comparators on a ramp of zero

def ramp(low=0.27, peak=1.44, step=1e-4):
    up = np.arange(low, peak, step)
    return np.concatenate([up, up[::-1]])


def comparators(zero, high_rise=HIGH_RISE, high_fall=HIGH_FALL, low_fall=LOW_FALL, low_rise=LOW_RISE):
    """high and low of a cell with hysteresis, starting from zero's low end."""
    high, low = False, True
    highs, lows = [], []
    for value in zero:
        high = value > high_rise if not high else value > high_fall
        low = value < low_rise if not low else value < low_fall
        highs.append(VDD * high)
        lows.append(VDD * low)
    return np.array(highs), np.array(lows)


def test_four_known_edges():
    zero = ramp()
    edges = track.comparator_edges(zero, *comparators(zero), VDD)
    assert edges["high_rise_v"] == pytest.approx(HIGH_RISE, abs=2e-4)
    assert edges["high_fall_v"] == pytest.approx(HIGH_FALL, abs=2e-4)
    assert edges["low_fall_v"] == pytest.approx(LOW_FALL, abs=2e-4)
    assert edges["low_rise_v"] == pytest.approx(LOW_RISE, abs=2e-4)
    assert edges["high_hysteresis_v"] == pytest.approx(HIGH_RISE - HIGH_FALL, abs=4e-4)
    assert edges["low_hysteresis_v"] == pytest.approx(LOW_FALL - LOW_RISE, abs=4e-4)


def test_edges_without_hysteresis_fail():
    zero = ramp()
    high, low = comparators(zero, high_rise=1.08, high_fall=1.116)
    with pytest.raises(BenchError, match="high"):
        track.comparator_edges(zero, high, low, VDD)


def test_inverted_outputs_fail():
    zero = ramp()
    high, low = comparators(zero)
    with pytest.raises(BenchError):
        track.comparator_edges(zero, VDD - high, low, VDD)
    with pytest.raises(BenchError):
        track.comparator_edges(zero, high, VDD - low, VDD)


def test_chatter_fails():
    zero = ramp()
    high, low = comparators(zero)
    rising = np.flatnonzero(high > 0)[0]
    high[rising + 20:rising + 25] = 0.0
    with pytest.raises(BenchError, match="one edge"):
        track.comparator_edges(zero, high, low, VDD)


def test_a_ramp_that_does_not_come_back_fails():
    zero = np.arange(0.27, 1.44, 1e-4)
    with pytest.raises(BenchError, match="ramp"):
        track.comparator_edges(zero, *comparators(zero), VDD)


# DAC levels

def test_ideal_levels():
    codes = np.arange(64) + 0.5
    found = track.dac_levels(codes, VDD * np.arange(64) / 64, VDD)
    assert found["dac_monotonic"] == 1
    assert found["dac_step_max_v"] == pytest.approx(VDD / 64, rel=1e-9)
    assert found["dac_step_error_max_v"] < 1e-12
    assert found["vtrk_code0_v"] == 0.0
    assert found["vtrk_code32_v"] == pytest.approx(VDD / 2)
    assert found["vtrk_code63_v"] == pytest.approx(VDD * 63 / 64)


@pytest.mark.parametrize("wide, narrow", [(40, 10), (10, 40)])
def test_largest_step_error_in_both_orders(wide, narrow):
    lsb = VDD / 64
    steps = np.full(63, lsb)
    steps[wide - 1] = 1.5 * lsb
    steps[narrow - 1] = 0.3 * lsb
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    found = track.dac_levels(np.arange(64) + 0.5, levels, VDD)
    assert found["dac_step_max_v"] == pytest.approx(1.5 * lsb)
    assert found["dac_step_min_v"] == pytest.approx(0.3 * lsb)
    assert found["dac_step_error_max_v"] == pytest.approx(0.7 * lsb)


def test_a_swapped_pair_is_not_monotonic():
    levels = VDD * np.arange(64) / 64
    levels[[20, 21]] = levels[[21, 20]]
    found = track.dac_levels(np.arange(64) + 0.5, levels, VDD)
    assert found["dac_monotonic"] == 0
    assert found["dac_step_min_v"] == pytest.approx(-VDD / 64)


def test_missing_codes_fail():
    with pytest.raises(BenchError, match="codes"):
        track.dac_levels(np.arange(63) + 0.5, VDD * np.arange(63) / 64, VDD)


# Code step

def exponential(tau, step=VDD / 64, start=31 * VDD / 64, at=20e-6, stop=420e-6):
    time = np.arange(0, stop, 0.2e-6)
    vtrk = start + step * np.where(time > at, 1 - np.exp(-(time - at) / tau), 0.0)
    return time, vtrk


@pytest.mark.parametrize("tau", [20e-6, 40e-6])
def test_known_time_constant(tau):
    found = track.settling(*exponential(tau), 20e-6)
    assert found["tau_s"] == pytest.approx(tau, rel=0.01)
    assert found["step_v"] == pytest.approx(VDD / 64, rel=1e-3)


def test_falling_step():
    found = track.settling(*exponential(25e-6, step=-VDD / 64), 20e-6)
    assert found["tau_s"] == pytest.approx(25e-6, rel=0.01)
    assert found["step_v"] == pytest.approx(-VDD / 64, rel=1e-3)


def test_unsettled_run_fails():
    with pytest.raises(BenchError, match="still moves"):
        track.settling(*exponential(200e-6), 20e-6)


def test_two_poles_fail():
    time, _ = exponential(10e-6)
    tau = 15e-6
    late = np.clip(time - 20e-6, 0, None)
    vtrk = 1 - (1 + late / tau) * np.exp(-late / tau)
    with pytest.raises(BenchError, match="single pole"):
        track.settling(time, vtrk, 20e-6)


def test_no_samples_before_the_step_fail():
    time, vtrk = exponential(20e-6)
    with pytest.raises(BenchError, match="both sides"):
        track.settling(time, vtrk, -1e-6)


# Hold

def hold_wave(tau, final, start_level, at=1e-6, stop=21e-6):
    time = np.arange(0, stop, 10e-9)
    vtrk = np.where(time < at, start_level, final + (start_level - final) * np.exp(-(time - at) / tau))
    return time, vtrk


@pytest.mark.parametrize("start_level", [63 * VDD / 64, 0.0])
def test_hold_settling_from_either_side(start_level):
    tau, final, lsb = 0.7e-6, VDD / 2, VDD / 64
    time, vtrk = hold_wave(tau, final, start_level)
    expected = tau * np.log(abs(start_level - final) / (0.25 * lsb))
    assert track.hold_settling(time, vtrk, 1e-6, final, lsb) == pytest.approx(expected, rel=2e-3)


def test_hold_settling_counts_from_its_start():
    time, vtrk = hold_wave(0.7e-6, VDD / 2, 0.0, at=0.0)
    early = track.hold_settling(time, vtrk, 0.0, VDD / 2, VDD / 64)
    late = track.hold_settling(time, vtrk, 0.5e-6, VDD / 2, VDD / 64)
    assert early - late == pytest.approx(0.5e-6, rel=1e-3)
    assert early == pytest.approx(0.7e-6 * np.log(128), rel=2e-3)


def test_hold_that_settles_elsewhere_fails():
    time, vtrk = hold_wave(0.7e-6, VDD / 2 + 0.2 * VDD / 64, 0.0)
    with pytest.raises(BenchError, match="from the held level"):
        track.hold_settling(time, vtrk, 1e-6, VDD / 2, VDD / 64)


def test_hold_still_moving_fails():
    time, vtrk = hold_wave(5e-6, VDD / 2, 0.0)
    with pytest.raises(BenchError, match="from the held level"):
        track.hold_settling(time, vtrk, 1e-6, VDD / 2, VDD / 64)


def test_hold_start_outside_the_run_fails():
    time, vtrk = hold_wave(0.7e-6, VDD / 2, 0.0)
    with pytest.raises(BenchError, match="does not cover"):
        track.hold_settling(time, vtrk, 30e-6, VDD / 2, VDD / 64)


# Leakage

def test_known_leak_resistance():
    current = np.array([0.0, 1e-9, 2e-9])
    assert track.leak_resistance(current, 0.9 - 15e6 * current) == pytest.approx(15e6, rel=1e-6)


def test_rising_vtrk_fails():
    current = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(BenchError, match="rises"):
        track.leak_resistance(current, 0.9 + 15e6 * current)


def test_bent_leak_line_fails():
    current = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(BenchError, match="straight"):
        track.leak_resistance(current, 0.9 - 15e6 * current - 1e24 * current ** 2)


def test_single_leak_point_fails():
    with pytest.raises(BenchError, match="fewer than two"):
        track.leak_resistance(np.array([0.0]), np.array([0.9]))


# Reading

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(" time v(zero) v(high)\n 0 0.3 0\n 1e-6 0.4 0\n 2e-6 0.5 1.8\n")
    time, columns = track.read_table(path, ["v(high)", "v(zero)"])
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(columns["v(zero)"]) == [0.3, 0.4, 0.5]


@pytest.mark.parametrize("text, match", [
    (" time v(zero)\n 0 0.3\n 1e-6 0.4\n", "no v\\(high\\)"),
    (" time v(zero) v(high)\n 0 0.3 0\n 1e-6 x 0\n", "not numbers"),
    (" time v(zero) v(high)\n 0 0.3 0\n 1e-6 0.4\n", "not numbers|finite"),
    (" v-sweep v(zero) v(high)\n 0 0.3 0\n 1 0.4 0\n", "first column"),
    ("", "lines"),
])
def test_garbled_tables_fail(tmp_path, text, match):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=match):
        track.read_table(path, ["v(zero)", "v(high)"])


def test_current_sweep_table(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text(" i-sweep v(vtrk)\n 0 0.9\n 1e-9 0.885\n 2e-9 0.87\n")
    current, columns = track.read_table(path, ["v(vtrk)"], sweep="i-sweep")
    assert list(current) == [0, 1e-9, 2e-9]
    with pytest.raises(BenchError, match="first column"):
        track.read_table(path, ["v(vtrk)"], sweep=True)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        track.read_table(tmp_path / "none.txt", ["v(vtrk)"])


# Window against the oscillator tables

GRID = [0.3, 0.5, 0.7, 0.9, 1.1, 1.4, 1.8]


def case(slope=50e6, band_step=25e6, steps=None, preset=0.85):
    """Bands that share one straight line, each band_step below the last unless steps says otherwise."""
    values = {"filter.preset_v": preset, "oscillator.drift_hz": -27e6}
    for index, value in enumerate(GRID):
        values[f"oscillator.vtune_v.{index}"] = value
    offsets = np.concatenate([[0.0], -np.cumsum(steps if steps is not None else [band_step] * 15)])
    for band, offset in enumerate(offsets):
        for index, value in enumerate(GRID):
            values[f"oscillator.freq_hz.{band}.{index}"] = 2.6e9 + offset + slope * value
    return values


EDGES = {"low_rise_v": 0.486, "high_rise_v": 1.116, "low_hysteresis_v": 0.036, "high_hysteresis_v": 0.036}


def test_known_window_on_a_straight_table():
    found = track.window_fit(EDGES, case(), 6)
    assert found["held_below_hz"] == pytest.approx(50e6 * (0.85 - 0.486))
    assert found["held_above_hz"] == pytest.approx(50e6 * (1.116 - 0.85))
    assert found["residual_hz"] == pytest.approx(12.5e6 + 2.7e6)
    assert found["kvco_high_edge_hz_v"] == pytest.approx(50e6)
    assert found["track_up_hz"] == pytest.approx(15.2e6 + 27e6 - 50e6 * (1.116 - 0.036 - 0.85))
    assert found["track_down_hz"] == pytest.approx(15.2e6 + 27e6 - 50e6 * (0.85 - 0.486 - 0.036))


@pytest.mark.parametrize("below, above", [(30e6, 20e6), (20e6, 30e6)])
def test_residual_takes_the_larger_neighbouring_step(below, above):
    steps = [25e6] * 15
    steps[5], steps[6] = below, above
    found = track.window_fit(EDGES, case(steps=steps), 6)
    assert found["residual_hz"] == pytest.approx(15e6 + 2.7e6)


def test_kvco_at_an_edge_between_segment_middles():
    values = case()
    # Above 1.1 V the gain halves, as the tables' top segments do
    for band in range(16):
        top = values[f"oscillator.freq_hz.{band}.4"]
        values[f"oscillator.freq_hz.{band}.5"] = top + 25e6 * 0.3
        values[f"oscillator.freq_hz.{band}.6"] = top + 25e6 * 0.7
    found = track.window_fit({**EDGES, "high_rise_v": 1.125}, values, 6)
    assert found["kvco_high_edge_hz_v"] == pytest.approx(50e6 - 25e6 * (1.125 - 1.0) / 0.25)


def test_a_band_outside_the_table_fails():
    with pytest.raises(BenchError, match="band 16"):
        track.window_fit(EDGES, case(), 16)


def test_a_case_without_drift_fails():
    values = case()
    del values["oscillator.drift_hz"]
    with pytest.raises(BenchError, match="drift"):
        track.window_fit(EDGES, values, 6)


def test_garbled_case_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("# header\nvdd 1.8\nfilter.preset_v\n")
    with pytest.raises(BenchError, match=":3:"):
        track.read_case(path)


# Deck sources

def test_code_sources_for_31_to_32():
    lines = track.stepped_code(31, 32, 20e-6, VDD)
    assert lines[0] == "vc0 c0 0 pwl(0 1.8 2e-05 1.8 2.0001e-05 0)"
    assert lines[5] == "vc5 c5 0 pwl(0 0 2e-05 0 2.0001e-05 1.8)"
    assert track.held_code(37, VDD) == [f"vc{bit} c{bit} 0 {1.8 if bit in (0, 2, 5) else 0}" for bit in range(6)]


# Model

def test_model_known_answers(tmp_path):
    program = tmp_path / "track_rnm_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "track_rnm_test", "-o", str(program),
                    str(ROOT / "rnm/track.sv"), str(ROOT / "benches/track_rnm_test.sv")],
                   check=True, capture_output=True, text=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    summary = [line for line in run.stdout.splitlines() if line.startswith("track_rnm_test: ") and "passed" in line]
    assert summary == ["track_rnm_test: 10 passed, 0 failed"], run.stdout


# Step and time constant for the blocks bench

def cell_setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt track zero code[5] code[4] code[3] code[2] code[1] code[0] hold high low vtrk vdd vss\n"
                       "r1 vtrk vss 1e6\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp -40\n.param vdd=1.89\n")
    return common.Setting("ff", tmp_path, header, netlist, 1.89, -40.0)


def fake_runs(tmp_path, monkeypatch, tau=None, fail=False):
    """ngspice_all replaced by a writer of exponential steps, or by a failed run."""
    def ngspice_all(paths, outputs, jobs):
        assert jobs <= 3
        if fail:
            raise BenchError(f"ngspice failed on {paths[0]}")
        for path, (name,) in zip(paths, outputs):
            time, vtrk = exponential(tau, step=1.89 / 64, start=31 * 1.89 / 64, at=track.STEP_AT_S,
                                     stop=track.STEP_STOP_S)
            rows = "".join(f" {at:.12e} {value:.12e}\n" for at, value in zip(time, vtrk))
            (path.parent / name).write_text(" time v(vtrk)\n" + rows)
        return [1.5] * len(paths)

    monkeypatch.setattr(common, "ngspice_all", ngspice_all)


def test_step_and_time_constant_known_answer(tmp_path, monkeypatch):
    fake_runs(tmp_path, monkeypatch, tau=160e-6)
    found = track.step_and_time_constant(cell_setting(tmp_path), tmp_path / "track")
    assert found["tau_s"] == pytest.approx(160e-6, rel=0.01)
    assert found["step_v"] == pytest.approx(1.89 / 64, rel=1e-3)
    assert found["cpu_s"] == 1.5
    deck = (tmp_path / "track/track_step.spice").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert "xtrack zero c5 c4 c3 c2 c1 c0 hold high low vtrk vdd 0 track" in deck
    assert "vhold hold 0 0" in deck


def test_step_and_time_constant_failed_run_raises(tmp_path, monkeypatch):
    fake_runs(tmp_path, monkeypatch, fail=True)
    with pytest.raises(BenchError, match="ngspice failed"):
        track.step_and_time_constant(cell_setting(tmp_path), tmp_path / "track")


def test_step_and_time_constant_unsettled_run_raises(tmp_path, monkeypatch):
    fake_runs(tmp_path, monkeypatch, tau=900e-6)
    with pytest.raises(BenchError, match="still moves"):
        track.step_and_time_constant(cell_setting(tmp_path), tmp_path / "track")


def test_step_and_time_constant_without_the_cell_raises(tmp_path, monkeypatch):
    setting = cell_setting(tmp_path)
    setting.netlist.write_text(".subckt lpf a b\n.ends\n")
    monkeypatch.setattr(track, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="no track cell"):
        track.step_and_time_constant(setting, tmp_path / "track")
