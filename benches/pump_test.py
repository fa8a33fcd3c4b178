import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common, pump  # noqa: E402


# charge and zero-charge offset

def test_cycle_charge_of_a_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.5e-9), 100e-6, 0.0)
    assert pump.cycle_charge(time, current, 1e-9, 9e-9) == pytest.approx(50e-15, rel=2e-3)


def test_cycle_charge_needs_the_whole_cycle():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pump.cycle_charge(time, np.zeros_like(time), 1e-9, 12e-9)
    with pytest.raises(ValueError):
        pump.cycle_charge(time, np.full_like(time, np.nan), 1e-9, 9e-9)


def test_zero_offset_by_interpolation():
    # 100 uA pump, zero charge at fb lagging 7 ps
    charge = lambda offset: 100e-6 * (offset - 7e-12)  # noqa: E731
    assert pump.zero_offset((-20e-12, 20e-12), (charge(-20e-12), charge(20e-12))) == pytest.approx(7e-12)
    assert pump.zero_offset((20e-12, -20e-12), (charge(20e-12), charge(-20e-12))) == pytest.approx(7e-12)
    leading = lambda offset: 100e-6 * (offset + 31e-12)  # noqa: E731
    assert pump.zero_offset((-20e-12, 20e-12), (leading(-20e-12), leading(20e-12))) == pytest.approx(-31e-12)


def test_zero_offset_refuses_a_wrong_sign_or_garbage():
    with pytest.raises(ValueError):
        pump.zero_offset((-20e-12, 20e-12), (1e-15, -1e-15))
    with pytest.raises(ValueError):
        pump.zero_offset((-20e-12, 20e-12), (math.nan, 1e-15))


# edges and pulses

def test_pulse_width_and_edges():
    time = np.linspace(0, 30e-9, 30001)
    wave = np.where((time % 10e-9 > 1e-9) & (time % 10e-9 < 1.3e-9), 1.8, 0.0)
    assert pump.pulse_width(time, wave, 0.9, 0, 30e-9) == pytest.approx(300e-12, abs=2e-12)
    rises = pump.edges(time, wave, 0.9, True)
    falls = pump.edges(time, wave, 0.9, False)
    assert rises[:3] == pytest.approx([1e-9, 11e-9, 21e-9], abs=2e-12)
    assert falls[0] > rises[0]


def test_pulse_width_needs_a_pulse():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pump.pulse_width(time, np.zeros_like(time), 0.9, 0, 10e-9)


# tone on vtune and the spur

def test_tone_amplitude_under_a_ramp():
    time = np.linspace(0, 100e-9, 40001)
    wave = 0.85 + 3e-3 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 2e5 * time
    assert pump.tone_amplitude(time, wave, 100e6, 20e-9, 8) == pytest.approx(3e-3, rel=1e-3)
    doubled = 0.85 + 6e-3 * np.sin(2 * np.pi * 100e6 * time)
    assert pump.tone_amplitude(time, doubled, 100e6, 20e-9, 8) == pytest.approx(6e-3, rel=1e-3)


def test_tone_amplitude_ignores_a_harmonic():
    time = np.linspace(0, 100e-9, 40001)
    wave = 1e-3 * np.sin(2 * np.pi * 100e6 * time) + 5e-3 * np.sin(2 * np.pi * 200e6 * time)
    assert pump.tone_amplitude(time, wave, 100e6, 20e-9, 8) == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitude_refuses_short_or_garbled_records():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(ValueError):
        pump.tone_amplitude(time, np.zeros_like(time), 100e6, 20e-9, 8)
    with pytest.raises(ValueError):
        pump.tone_amplitude(time, np.full_like(time, np.nan), 100e6, 0, 4)


def test_spur_of_a_known_tone():
    # 50 MHz/V and 4 mV give a modulation index of 1e-3, so -60 dBc
    assert pump.spur_dbc(50e6, 4e-3) == pytest.approx(-60.0, abs=1e-9)
    assert pump.spur_dbc(50e6, 8e-3) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)
    with pytest.raises(ValueError):
        pump.spur_dbc(50e6, 0.0)


def test_kvco_takes_the_steepest_band_in_either_order():
    grid = np.linspace(0, 1.8, 10)
    gentle = 2.5e9 - 40e6 * grid
    steep = 2.4e9 - 60e6 * grid
    for table in ([gentle, steep], [steep, gentle]):
        assert pump.kvco_at({"vtune_v": grid, "freq_hz": table}, 0.85) == pytest.approx(60e6)
    with pytest.raises(ValueError):
        pump.kvco_at({"vtune_v": grid, "freq_hz": [gentle[:-1]]}, 0.85)
    with pytest.raises(ValueError):
        pump.kvco_at({"vtune_v": grid, "freq_hz": [gentle]}, 2.0)


# flag threshold

def test_reference_spur_takes_the_worst_run_in_either_order():
    grid = [0.4, 0.85, 1.3]
    oscillator = {"vtune_v": grid, "freq_hz": [[2.40e9, 2.4225e9, 2.445e9]]}
    quiet, loud = (0.4, 2e-3), (1.3, 8e-3)
    for first, second in ((quiet, loud), (loud, quiet)):
        ripple = {"vc1_v": [first[0], second[0]], "amplitude_v": [first[1], second[1]]}
        assert pump.reference_spur(oscillator, ripple) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    with pytest.raises(ValueError):
        pump.reference_spur(oscillator, {"vc1_v": [], "amplitude_v": []})
    with pytest.raises(ValueError):
        pump.reference_spur(oscillator, {"vc1_v": [2.0], "amplitude_v": [4e-3]})


def test_least_flagged_in_any_order():
    trials = [(1.75e-9, True), (1.1e-9, False), (1.4e-9, False), (1.6e-9, True)]
    assert pump.least_flagged(trials) == 1.6e-9
    assert pump.least_flagged(trials[::-1]) == 1.6e-9


def test_least_flagged_refuses_unbracketed_or_disordered_trials():
    with pytest.raises(ValueError):
        pump.least_flagged([(1e-9, False), (2e-9, False)])
    with pytest.raises(ValueError):
        pump.least_flagged([(1e-9, True), (2e-9, False)])


# filter fit and preset

def test_filter_fit_recovers_the_elements():
    freq = np.logspace(3, 8.5, 120)
    truth = {"r1_ohm": 14e3, "c1_f": 110e-12, "c2_f": 8e-12, "r3_ohm": 9e3, "c3_f": 2.3e-12}
    impedance, transfer = pump.filter_response(freq, *truth.values())
    fitted, rms = pump.fit_filter(freq, impedance, transfer)
    assert rms < 1e-6
    for key, value in truth.items():
        assert fitted[key] == pytest.approx(value, rel=1e-4)


def test_filter_fit_catches_a_doubled_resistor():
    freq = np.logspace(3, 8.5, 120)
    impedance, transfer = pump.filter_response(freq, 26e3, 120e-12, 7e-12, 8e3, 2e-12)
    fitted, _ = pump.fit_filter(freq, impedance, transfer)
    assert fitted["r1_ohm"] == pytest.approx(26e3, rel=1e-4)


def test_filter_fit_refuses_garbage():
    freq = np.logspace(3, 8.5, 120)
    impedance, transfer = pump.filter_response(freq, 13e3, 120e-12, 7e-12, 8e3, 2e-12)
    with pytest.raises(ValueError):
        pump.fit_filter(freq, impedance * np.nan, transfer)
    noisy = impedance * (1 + 0.5 * np.sin(np.arange(len(freq))))
    with pytest.raises(ValueError):
        pump.fit_filter(freq, noisy, transfer)


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 5e-6, 5001)
    wave = 0.85 * (1 - np.exp(-time / 0.4e-6))
    assert pump.time_constant(time, wave, 0.85) == pytest.approx(0.4e-6, rel=1e-3)
    with pytest.raises(ValueError):
        pump.time_constant(time, 0.2 * wave, 0.85)


# tables

def test_read_table_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(common.BenchError):
        pump.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(common.BenchError):
        pump.read_table(garbled)
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n")
    assert list(pump.read_table(good)["v(a)"]) == [1, 2]


# Up and down currents from the charge a cycle

def charges(up, down, common_charge=3e-15):
    return {offset: common_charge + (up if offset > 0 else down) * offset
            for offset in (-pump.FAR, -pump.NEAR, pump.NEAR, pump.FAR)}


@pytest.mark.parametrize("up, down", [(120e-6, 80e-6), (80e-6, 120e-6)])
def test_pump_currents_keep_up_and_down_apart(up, down):
    assert pump.pump_currents(charges(up, down)) == pytest.approx((up, down), rel=1e-9)


def test_pump_currents_refuse_a_missing_offset_a_wrong_sign_or_garbage():
    partial = charges(1e-4, 1e-4)
    del partial[pump.FAR]
    with pytest.raises(common.BenchError):
        pump.pump_currents(partial)
    with pytest.raises(common.BenchError, match="positive"):
        pump.pump_currents(charges(-1e-4, 1e-4))
    with pytest.raises(common.BenchError, match="positive"):
        pump.pump_currents(charges(1e-4, -1e-4))
    with pytest.raises(common.BenchError):
        pump.pump_currents({offset: math.nan for offset in charges(1e-4, 1e-4)})


# fb's lag at the detector

def clocks(ref_rises, fb_rises, stop=30e-9):
    time = np.linspace(0, stop, 30001)
    wave = lambda rises: np.where(np.any([(time >= rise) & (time < rise + 5e-9) for rise in rises], axis=0), 1.8, 0.0)  # noqa: E731
    return time, wave(ref_rises), wave(fb_rises)


@pytest.mark.parametrize("lag", [37e-12, -23e-12, 300e-12])
def test_detector_offset_is_fb_less_ref(lag):
    time, ref, fb = clocks([10.3e-9, 20.3e-9], [10.3e-9 + lag, 20.3e-9 + lag])
    assert pump.detector_offset(time, ref, fb, 0.9, *pump.CYCLE) == pytest.approx(lag, abs=1.1e-12)
    assert pump.detector_offset(time, fb, ref, 0.9, *pump.CYCLE) == pytest.approx(-lag, abs=1.1e-12)


def test_detector_offset_needs_one_ref_edge_in_the_cycle():
    time, ref, fb = clocks([10.3e-9], [10.3e-9])
    with pytest.raises(ValueError):
        pump.detector_offset(time, ref, fb, 0.9, *pump.CYCLE)
    time, ref, _ = clocks([10.3e-9, 20.3e-9], [])
    with pytest.raises(ValueError):
        pump.detector_offset(time, ref, np.zeros_like(time), 0.9, *pump.CYCLE)


def static_table(lag, charge):
    time, ref, fb = clocks([10.3e-9, 20.3e-9], [10.3e-9 + lag, 20.3e-9 + lag])
    return {"time": time, "v(refd)": ref, "v(fbd)": fb,
            "i(vvc1)": np.full_like(time, charge / (pump.CYCLE[1] - pump.CYCLE[0]))}


def test_case_record_reads_the_lag_and_the_charge():
    offset, charge = pump.case_record(static_table(23e-12, 2e-15), 0.9, 20e-12)
    assert offset == pytest.approx(23e-12, abs=1.1e-12)
    assert charge == pytest.approx(2e-15, rel=1e-6)


def test_case_record_refuses_a_case_off_its_aim_or_without_its_columns():
    with pytest.raises(ValueError, match="aim"):
        pump.case_record(static_table(45e-12, 2e-15), 0.9, 20e-12)
    with pytest.raises(ValueError, match="aim"):
        pump.case_record(static_table(-20e-12, 2e-15), 0.9, 20e-12)
    table = static_table(20e-12, 2e-15)
    del table["v(fbd)"]
    with pytest.raises(ValueError, match="fbd"):
        pump.case_record(table, 0.9, 20e-12)


def test_zero_offset_from_measured_lags():
    # 80 uA, zero charge with fb leading by 26 ps, cases landed 1 ps off their aims
    lags = (-19e-12, 21e-12)
    charges = [80e-6 * (lag + 26e-12) for lag in lags]
    assert pump.zero_offset(lags, charges) == pytest.approx(-26e-12)


# the detector's start

def cells(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt pfd ref fb up upb dn dnb wide vdd vss\n{body}\n.ends\n")
    return common.Setting("tt", tmp_path, tmp_path / "header.spice", path, 1.8, 27.0)


def test_cleared_detector_names_both_flip_flops(tmp_path):
    setting = cells(tmp_path, "x1 ref vdd rstb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1\n"
                              "x7 fb vdd rstb vss vss vdd vdd dnq sky130_fd_sc_hd__dfrtp_1")
    line = pump.cleared_detector(setting, "xpfd")
    assert "v(xpfd.upq)=0" in line and "v(xpfd.x1.a_1108_47#)=0" in line
    assert "v(xpfd.dnq)=0" in line and "v(xpfd.x7.a_1108_47#)=0" in line


def test_cleared_detector_refuses_a_detector_it_cannot_read(tmp_path):
    with pytest.raises(common.BenchError):
        pump.cleared_detector(cells(tmp_path, "x1 ref vdd rstb vss vss vdd vdd upq sky130_fd_sc_hd__dfrtp_1"), "xpfd")
    (tmp_path / "cells.spice").write_text("* no detector\n")
    with pytest.raises(common.BenchError):
        pump.cleared_detector(common.Setting("tt", tmp_path, tmp_path / "h", tmp_path / "cells.spice", 1.8, 27.0), "xpfd")


# the static runs

def test_static_runs_group_the_cases_by_vc1_in_order():
    runs = pump.static_runs(pump.static_cases())
    assert [vc for vc, _ in runs] == list(pump.WINDOW)
    assert dict(runs)[pump.CENTRE] == [-pump.NEAR, pump.NEAR, -pump.FAR, pump.FAR]


def write_run(path, lags, charges):
    """One static run: a lead cycle at the first lag, then each case's cycle with its charge."""
    stop = pump.case_window(len(lags) - 1)[1] + 0.5e-9
    ref = 10.3e-9 + 10e-9 * np.arange(len(lags) + 1)
    time, refd, fbd = clocks(ref, ref + np.array([lags[0], *lags]), stop)
    current = np.zeros_like(time)
    for position, charge in enumerate(charges):
        opens, closes = pump.case_window(position)
        current[(time > opens + 1e-10) & (time < closes - 1e-10)] = charge / (closes - opens - 2e-10)
    columns = {"time": time, "i(vvc1)": current, "v(refd)": refd, "v(fbd)": fbd}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.15e")


@pytest.mark.parametrize("first, second", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_static_records_read_each_case_in_its_own_cycle(tmp_path, first, second):
    write_run(tmp_path / "static_0.txt", [-20e-12, 21e-12], [first, second])
    records = pump.static_records(tmp_path, [(0.85, -20e-12), (0.85, 20e-12)], 0.9)
    (lead, lead_charge), (lag, lag_charge) = records[0.85, -20e-12], records[0.85, 20e-12]
    assert lead == pytest.approx(-20e-12, abs=1.1e-12) and lag == pytest.approx(21e-12, abs=1.1e-12)
    assert lead_charge == pytest.approx(first, rel=2e-3) and lag_charge == pytest.approx(second, rel=2e-3)


def test_static_records_refuse_a_missing_run(tmp_path):
    write_run(tmp_path / "static_0.txt", [-20e-12, 20e-12], [1e-15, 3e-15])
    with pytest.raises(common.BenchError):
        pump.static_records(tmp_path, [(0.4, -20e-12), (0.4, 20e-12), (1.3, -20e-12), (1.3, 20e-12)], 0.9)
