import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import coldstart  # noqa: E402
from benches.coldstart import ColdStartError  # noqa: E402

PERIOD = 1 / coldstart.REF_HZ
RELEASE = 50e-9


def edges(count):
    return 5e-9 + PERIOD * np.arange(count)


def trace_text(error_s, ratio=(24, 32768), final="band 7 cal_fail 0 lock 1 lol 0", result="cold_trace PASS",
               extra=()):
    target = (ratio[0] + ratio[1] / 65536) * coldstart.REF_HZ
    times = edges(len(error_s))
    lines = ["EVENT     0.000 us rst_n released band  8 vtune 0.232 V", f"RELEASE {RELEASE!r}",
             f"RATIO {ratio[0]} {ratio[1]}", *extra]
    lines += [f"PHASE {float(time)!r} {float(target * (time + error))!r}" for time, error in zip(times, error_s)]
    lines += [f"FINAL {final}", "INFO simulated 70.05 us", f"RESULT {result}",
              "/work/main/tb/logic_tb.sv:545: $finish called at 70050000000 (1fs)"]
    return "\n".join(lines) + "\n"


def step_error(count, settle_s, before_s=200e-12, offset_s=0.0):
    """Error of before_s up to settle_s after release, then none, plus a constant offset."""
    times = edges(count)
    return np.where(times - RELEASE < settle_s, before_s, 0.0) + offset_s


# Parsing

def test_parse_trace_reads_every_field():
    parsed = coldstart.parse_trace(trace_text(step_error(100, 0.3e-6)), 0)
    assert parsed["release_s"] == RELEASE
    assert (parsed["n_int"], parsed["frac"]) == (24, 32768)
    assert (parsed["band"], parsed["cal_fail"], parsed["lock"], parsed["lol"]) == (7, 0, 1, 0)
    assert len(parsed["times"]) == 100
    assert parsed["times"][1] - parsed["times"][0] == pytest.approx(PERIOD)


@pytest.mark.parametrize("text, code", [
    (trace_text(step_error(100, 0.3e-6)), 1),
    (trace_text(step_error(100, 0.3e-6), result="cold_trace FAIL 1 2 model assertions"), 0),
    (trace_text(step_error(100, 0.3e-6), result="cold_start PASS"), 0),
    (trace_text(step_error(100, 0.3e-6), final="band 7 cal_fail x lock 1 lol 0"), 0),
    (trace_text(step_error(100, 0.3e-6), extra=["RESULT cold_trace PASS"]), 0),
    (trace_text(step_error(100, 0.3e-6), extra=["RATIO 24 0"]), 0),
    (trace_text(step_error(100, 0.3e-6), extra=["PHASE 1.0e-9 nan-ish"]), 0),
    (trace_text(step_error(100, 0.3e-6), extra=["Segmentation fault"]), 0),
    (trace_text(step_error(10, 0.03e-6)), 0),
    ("", 0),
])
def test_parse_trace_refuses_garbled_output(text, code):
    with pytest.raises(ColdStartError):
        coldstart.parse_trace(text, code)


def test_parse_trace_refuses_missing_lines():
    text = trace_text(step_error(100, 0.3e-6))
    for key in ("RELEASE", "RATIO", "FINAL", "RESULT"):
        garbled = "\n".join(line for line in text.splitlines() if not line.startswith(key))
        with pytest.raises(ColdStartError):
            coldstart.parse_trace(garbled, 0)


def test_parse_trace_refuses_a_missing_edge():
    lines = trace_text(step_error(100, 0.3e-6)).splitlines()
    phase_lines = [index for index, line in enumerate(lines) if line.startswith("PHASE")]
    del lines[phase_lines[50]]
    with pytest.raises(ColdStartError):
        coldstart.parse_trace("\n".join(lines), 0)


# Cold start time

def test_settle_time_known_answer():
    target = 24.5e8
    times = edges(2000)
    error = 400e-12 * np.exp(-(times - 5e-6) / 1e-6) * (times > 5e-6) + 1e-9 * (times <= 5e-6)
    measured = coldstart.settle_time(times, coldstart.phase_error_s(times, target * (times + error), target), RELEASE)
    # 400 ps falls to 50 ps after ln 8 time constants
    expected = 5e-6 + math.log(8) * 1e-6
    assert measured == pytest.approx(expected - RELEASE, abs=PERIOD)


def test_settle_time_removes_the_final_constant_and_takes_either_sign():
    times = edges(2000)
    for sign in (1, -1):
        for offset in (0.0, 3e-9, -3e-9):
            error = step_error(2000, 8e-6, sign * 60e-12, offset)
            measured = coldstart.settle_time(times, coldstart.phase_error_s(times, 2.4e9 * (times + error), 2.4e9),
                                             RELEASE)
            assert measured == pytest.approx(8e-6, abs=PERIOD)


def test_settle_time_uses_the_last_excursion():
    times = edges(2000)
    error = step_error(2000, 4e-6, 60e-12)
    error[1200] = -70e-12
    assert coldstart.settle_time(times, error, RELEASE) == pytest.approx(times[1201] - RELEASE)
    error[1200] = -40e-12
    assert coldstart.settle_time(times, error, RELEASE) == pytest.approx(4e-6, abs=PERIOD)


def test_settle_time_none_when_the_last_edge_is_out():
    times = edges(200)
    error = np.zeros(200)
    error[-1] = 51e-12
    assert coldstart.settle_time(times, error, RELEASE) is None


def test_phase_error_in_seconds_of_the_target():
    times = edges(200)
    target = 2.5e9
    error = coldstart.phase_error_s(times, target * times + 0.25 * (times > 1e-6), target)
    assert error[0] == pytest.approx(-0.1e-9)
    assert error[-1] == pytest.approx(0.0, abs=1e-18)


# Worst picking over the ratios

def fake_trace(ratio, settle_s, band=7, cal_fail=0, lock=1, count=7005, slope=0.0):
    whole, word = coldstart.ratio_word(ratio)
    target = (whole + word / 65536) * coldstart.REF_HZ
    times = edges(count)
    error = step_error(count, settle_s) + slope * times
    return {"release_s": RELEASE, "n_int": whole, "frac": word, "band": band, "cal_fail": cal_fail, "lock": lock,
            "lol": 0, "times": times, "phases": target * (times + error), "target_hz": target}


def fake_runs(monkeypatch, traces):
    monkeypatch.setattr(coldstart, "run_all", lambda folder, params, jobs, runs: traces[:len(runs)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_run_picks_the_latest(monkeypatch, order):
    settles = [36e-6, 41e-6]
    traces = [fake_trace(24.0 + 0.5 * index, settles[index], band=9 - 2 * index) for index in order]
    fake_runs(monkeypatch, traces)
    figures, rows = coldstart.run("unused", "unused", ratios=(24.0, 24.5))
    assert figures["cold_start_us"] == pytest.approx(41.0, abs=0.01)
    assert [row["band"] for row in rows] == [9 - 2 * index for index in order]


def test_run_gives_a_late_settle_its_real_time(monkeypatch):
    fake_runs(monkeypatch, [fake_trace(24.0, 36e-6), fake_trace(25.0, 57e-6)])
    figures, _ = coldstart.run("unused", "unused", ratios=(24.0, 25.0))
    assert figures["cold_start_us"] == pytest.approx(57.0, abs=0.01)


@pytest.mark.parametrize("trace", [
    fake_trace(24.0, 36e-6, cal_fail=1),
    fake_trace(24.0, 62e-6),
    fake_trace(24.0, 36e-6, slope=1e-3),
])
def test_run_fails_without_a_figure(monkeypatch, trace):
    fake_runs(monkeypatch, [fake_trace(24.5, 36e-6), trace])
    with pytest.raises(ColdStartError) as failure:
        coldstart.run("unused", "unused", ratios=(24.5, 24.0))
    assert len(failure.value.rows) == 2


def test_run_fails_without_a_parameter_file(tmp_path):
    with pytest.raises(ColdStartError):
        coldstart.run(tmp_path, tmp_path / "missing.txt", ratios=(24.5,))


# Fractional spurs

def tone(count, amplitude, cycles, phase=0.3):
    return amplitude * np.cos(2 * math.pi * cycles * np.arange(count) / count + phase)


def test_worst_spur_known_tone():
    record = tone(1024, 0.02, 8) + 0.4
    dbc, offset, drift = coldstart.worst_spur(record, 128)
    assert dbc == pytest.approx(20 * math.log10(0.01), abs=1e-6)
    assert offset == pytest.approx(8 / 1024 * coldstart.REF_HZ)
    assert drift == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("amplitudes", [(0.01, 0.004), (0.004, 0.01)])
def test_worst_spur_takes_the_larger_line(amplitudes):
    record = tone(1024, amplitudes[0], 8) + tone(1024, amplitudes[1], 24, 1.1)
    dbc, offset, _ = coldstart.worst_spur(record, 128)
    assert dbc == pytest.approx(20 * math.log10(0.005), abs=1e-6)
    assert offset == pytest.approx((8 if amplitudes[0] > amplitudes[1] else 24) / 1024 * coldstart.REF_HZ)


def test_worst_spur_sees_drift_and_refuses_part_periods():
    record = tone(1024, 0.01, 8) + 1e-5 * np.arange(1024)
    assert coldstart.worst_spur(record, 128)[2] == pytest.approx(128e-5)
    with pytest.raises(ColdStartError):
        coldstart.worst_spur(tone(1000, 0.01, 8), 128)
    with pytest.raises(ColdStartError):
        coldstart.worst_spur(tone(128, 0.01, 1), 128)


def test_mash_period_and_ratio_word():
    assert coldstart.mash_period(1024) == 128
    assert coldstart.mash_period(32768) == 4
    assert coldstart.mash_period(256) == 512
    assert coldstart.ratio_word(24.015625) == (24, 1024)
    assert coldstart.ratio_word(25.0) == (25, 0)
    with pytest.raises(ValueError):
        coldstart.ratio_word(23.9)


def spur_trace(ratio, amplitude_rad, cycles, cal_fail=0):
    period, edges_count, run_us = coldstart.spur_plan(ratio)
    count = int(round(run_us * 1e-6 / PERIOD)) + 5
    whole, word = coldstart.ratio_word(ratio)
    target = (whole + word / 65536) * coldstart.REF_HZ
    times = edges(count)
    wobble = amplitude_rad / (2 * math.pi) * np.cos(2 * math.pi * cycles * np.arange(count) / period)
    return {"release_s": RELEASE, "n_int": whole, "frac": word, "band": 7, "cal_fail": cal_fail, "lock": 1 - cal_fail,
            "lol": 0, "times": times, "phases": target * times + 1e3 + wobble, "target_hz": target}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_frac_spur_picks_the_worst(monkeypatch, order):
    ratios = (24.015625, 24.515625)
    amplitudes = (0.02, 0.005)
    traces = [spur_trace(ratios[index], amplitudes[index], 1) for index in order]
    fake_runs(monkeypatch, traces)
    figures, rows = coldstart.frac_spur("unused", "unused", [ratios[index] for index in order])
    assert figures["frac_spur_dbc"] == pytest.approx(-40.0, abs=1e-3)
    assert rows[0]["offset_hz"] == pytest.approx(coldstart.REF_HZ / 128)


def test_frac_spur_fails_unlocked(monkeypatch):
    fake_runs(monkeypatch, [spur_trace(24.015625, 0.01, 1, cal_fail=1)])
    with pytest.raises(ColdStartError):
        coldstart.frac_spur("unused", "unused", [24.015625])


# One real run of the models and the logic (about 13 s)

def test_real_cold_start_at_tt(tmp_path):
    figures, rows = coldstart.run(tmp_path, coldstart.ROOT / "tests" / "cases" / "tt.txt", ratios=(24.5,), jobs=1)
    assert 20.0 < figures["cold_start_us"] < 50.0
    assert rows[0]["cal_fail"] == 0 and rows[0]["lock"] == 1
    assert 0 <= rows[0]["band"] <= 15
