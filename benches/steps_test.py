"""Tests of the loop bench's edge and step measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import steps  # noqa: E402
from budget.measure import MeasureError  # noqa: E402

FRACTION = 32768 + 1234
RATIO = 24 + FRACTION / 65536
PERIOD = steps.PERIOD


def fb_edges(ratios, frequency, first):
    """fb edges of a divider that counts the given ratios of a clock at a fixed frequency."""
    return first + np.concatenate(([0.0], np.cumsum(ratios))) / frequency


# MASH replica

def test_mash_half_repeats_0110():
    assert list(steps.mash_ratios(24, 32768, 8)) == [24, 25, 25, 24, 24, 25, 25, 24]


def test_mash_mean_is_the_fraction():
    ratios = steps.mash_ratios(24, FRACTION, 65536)
    assert ratios.mean() == pytest.approx(RATIO, abs=1e-12)
    assert ratios.min() >= 23 and ratios.max() <= 26


def test_mash_phase_sign_and_scale():
    # a cycle longer than N.F delays the next fb edge by the extra periods
    assert np.allclose(steps.mash_phase([25, 24], 24.5, 1e-9), [0, 0.5e-9, 0])


@pytest.mark.parametrize("delay", [-2, -1, 0, 1, 2])
def test_mash_phase_fit_finds_the_delay(delay):
    period = 1 / (RATIO * steps.REFERENCE)
    # a negative delay: the first -delay ratios went to fb edges before the first paired one
    ratios = steps.shifted_ratios(24, FRACTION, 300, delay)
    ref = np.arange(301) * PERIOD + 10e-9
    _, offsets = steps.detector_offsets(ref, fb_edges(ratios, 1 / period, ref[0] + 300e-12))
    phase, found = steps.mash_phase_fit(offsets, 24, FRACTION, period)
    assert found == delay
    assert np.allclose(offsets - phase[:offsets.size], 300e-12, atol=1e-15)
    with pytest.raises(MeasureError):
        steps.mash_phase_fit(offsets[:50], 24, FRACTION, period)


def test_shifted_ratios_late_and_early():
    ratios = steps.mash_ratios(24, FRACTION, 6)
    assert list(steps.shifted_ratios(24, FRACTION, 4, 2)) == [24, 24, *ratios[:2]]
    assert list(steps.shifted_ratios(24, FRACTION, 4, -1)) == list(ratios[1:5])
    assert list(steps.shifted_ratios(24, FRACTION, 4, 0)) == list(ratios[:4])


@pytest.mark.parametrize("delay", [-1, 1])
def test_mash_mean_phase_follows_the_delay(delay):
    # one ratio of 24 or 25 against 24.52 moves the long-run mean by about half a period, the
    # late one by the reset ratio's -0.52 periods and the early one by minus the first ratio's
    period = 1 / (RATIO * steps.REFERENCE)
    moved = steps.mash_mean_phase(24, FRACTION, period, delay, 20000) - steps.mash_mean_phase(24, FRACTION, period, 0, 20000)
    first = steps.mash_ratios(24, FRACTION, 1)[0]
    expected = (24 - RATIO) * period if delay > 0 else -(first - RATIO) * period
    assert abs(moved - expected) < 2e-12


def test_mash_rejects_bad_fraction():
    with pytest.raises(MeasureError):
        steps.mash_ratios(24, 70000, 4)


# Offsets

def test_offsets_positive_when_fb_lags():
    ref = np.arange(20) * PERIOD + 5e-9
    _, offsets = steps.detector_offsets(ref, ref + 300e-12)
    assert np.allclose(offsets, 300e-12)
    _, offsets = steps.detector_offsets(ref, ref - 300e-12)
    assert np.allclose(offsets, -300e-12)


def test_offsets_grow_through_a_slip():
    ref = np.arange(80) * PERIOD + 5e-9
    fb = np.arange(80) * PERIOD * 1.01 + 5e-9
    _, offsets = steps.detector_offsets(ref, fb)
    assert offsets[-1] == pytest.approx(79 * 0.01 * PERIOD)


def test_offsets_need_edges():
    with pytest.raises(MeasureError):
        steps.detector_offsets([5e-9], [5.3e-9])
    with pytest.raises(MeasureError):
        steps.detector_offsets(np.arange(5) * PERIOD, [])


# Lock offset

def free_running_edges(detune, cycles=500, first=300e-12):
    """ref, fb and ph0 edges of a divider and oscillator running open loop, detune off the target."""
    frequency = RATIO * steps.REFERENCE + detune
    ratios = steps.mash_ratios(24, FRACTION, cycles)
    ref = np.arange(cycles + 1) * PERIOD + 10e-9
    start = ref[0] + first
    fb = fb_edges(ratios, frequency, start)
    count = math.ceil((ref[-1] + PERIOD - start) * frequency / 2)
    clock = start + 2 * np.arange(-4, count) / frequency
    return ratios, ref, fb, clock


def free_running(detune, cycles=500, first=300e-12):
    ratios, ref, fb, _ = free_running_edges(detune, cycles, first)
    _, offsets = steps.detector_offsets(ref, fb)
    phase = steps.mash_phase(ratios, RATIO, 1 / (RATIO * steps.REFERENCE))
    return offsets, phase


def test_lock_offset_of_a_locked_loop():
    base = 12e-12 - steps.mash_mean_phase(24, FRACTION, 1 / (RATIO * steps.REFERENCE))
    offsets, phase = free_running(0.0, first=base)
    assert steps.lock_offset(offsets, phase, base) < 1e-13
    offsets, phase = free_running(0.0, first=base + 60e-12)
    assert steps.lock_offset(offsets, phase, base) == pytest.approx(60e-12, abs=1e-13)
    offsets, phase = free_running(0.0, first=base - 60e-12)
    assert steps.lock_offset(offsets, phase, base) == pytest.approx(60e-12, abs=1e-13)


@pytest.mark.parametrize("detune", [-1e6, -0.27e6, 0.27e6, 1e6])
def test_pump_off_never_reads_locked(detune):
    # a free-running oscillator preset within 1 MHz, 300 ps from lock at the start, after 5 us
    base = 12e-12 - steps.mash_mean_phase(24, FRACTION, 1 / (RATIO * steps.REFERENCE))
    offsets, phase = free_running(detune, cycles=500, first=base + 300e-12)
    assert steps.lock_offset(offsets, phase, base) > 50e-12


def test_lock_offset_needs_the_window():
    with pytest.raises(MeasureError):
        steps.lock_offset(np.zeros(10), np.zeros(10), 0.0)


# Frequency from edges

def test_cycle_frequency_of_a_divided_clock():
    frequency = 2.45e9
    edges = np.arange(2000) * 2 / frequency
    ref = np.arange(1, 8) * PERIOD
    assert np.allclose(steps.cycle_frequency(edges, ref), frequency, rtol=1e-9)
    assert np.allclose(steps.cycle_frequency(edges, ref, divide=1), frequency / 2, rtol=1e-9)


def test_cycle_frequency_outside_the_edges():
    with pytest.raises(MeasureError):
        steps.cycle_frequency(np.arange(10) * 1e-9, [5e-9, 20e-9])


def test_smooth_removes_alternation():
    values = 1 + np.where(np.arange(64) % 2, 1.0, -1.0)
    assert np.allclose(steps.smooth(values, 8)[8:-8], 1.0)
    with pytest.raises(MeasureError):
        steps.smooth(np.ones(4), 8)


# Step figures

def cosine(size, period=1e-6, points=2001):
    time = np.linspace(0, 2 * period, points)
    return time, size * np.cos(math.pi * time / period)


def test_step_figures_known_answer():
    time, error = cosine(300e-12)
    figures = steps.step_figures(time, error, 300e-12)
    assert figures["settle_s"] == pytest.approx(1e-6 / math.pi * math.acos(0.35), rel=1e-4)
    assert figures["undershoot"] == pytest.approx(1.0, rel=1e-4)
    assert figures["undershoot_s"] == pytest.approx(1e-6, rel=1e-3)


def test_step_figures_negative_step_reads_the_same():
    time, error = cosine(-7e6)
    assert steps.step_figures(time, error, -7e6) == pytest.approx(steps.step_figures(*cosine(1.0), 1.0) | {"size": -7e6})


def test_step_figures_scale_and_sign():
    time, error = cosine(300e-12)
    doubled = steps.step_figures(time, error, 600e-12)
    assert doubled["undershoot"] == pytest.approx(0.5, rel=1e-4)
    assert doubled["settle_s"] < steps.step_figures(time, error, 300e-12)["settle_s"]
    with pytest.raises(MeasureError):
        steps.step_figures(time, error, -300e-12)


def test_step_figures_from_start():
    time, error = cosine(1.0)
    shifted = steps.step_figures(time + 0.1e-6, error, 1.0, 0.1e-6)
    assert shifted["undershoot_s"] == pytest.approx(1e-6, rel=1e-3)


def test_step_figures_refuse_missing_parts():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        steps.step_figures(time, np.exp(-time / 0.2e-6), 1.0)
    time, error = cosine(1.0)
    with pytest.raises(MeasureError):
        steps.step_figures(time[:1000], error[:1000], 1.0)
    with pytest.raises(MeasureError):
        steps.step_figures(time, error, 0.0)
    with pytest.raises(MeasureError):
        steps.step_figures(time, error[:-1], 1.0)


# First cycles

def first_cycles(ratios, frequency=RATIO * steps.REFERENCE):
    clock = np.arange(1, 400) / frequency
    fb = 0.3e-9 + clock[np.cumsum(np.concatenate(([24], ratios)))[:len(ratios) + 1] - 1]
    ref = fb - 300e-12
    return ref, fb, clock + 0.3e-9


def test_count_errors_none_when_right():
    ratios = steps.mash_ratios(24, FRACTION, 12)
    ref, fb, clock = first_cycles(ratios)
    ref = ref[0] + np.arange(12) * PERIOD
    assert steps.count_errors(ref, fb, clock, ratios) == 0


def test_count_errors_counts_each_wrong_cycle():
    ratios = steps.mash_ratios(24, FRACTION, 12)
    ref, fb, clock = first_cycles(ratios)
    ref = ref[0] + np.arange(12) * PERIOD
    told = ratios.copy()
    told[3] += 1
    told[7] -= 1
    assert steps.count_errors(ref, fb, clock, told) == 2


def test_count_errors_sees_an_extra_fb_edge():
    ratios = steps.mash_ratios(24, FRACTION, 12)
    ref, fb, clock = first_cycles(ratios)
    ref = ref[0] + np.arange(12) * PERIOD
    extra = np.sort(np.append(fb, fb[4] + 2e-9))
    assert steps.count_errors(ref, extra, clock, ratios) >= 1


def test_count_errors_needs_ratios():
    ref = np.arange(12) * PERIOD
    with pytest.raises(MeasureError):
        steps.count_errors(ref, ref, ref, [24, 25])


def test_divider_ratios_read_after_the_edge():
    time = np.linspace(0, 40e-9, 4001)
    fb = np.array([1e-9, 11e-9, 21e-9])
    # p moves 2.8 ns after each fb edge: 8 (ratio 24), then 9, then 7
    code = np.where(time < 3.8e-9, 8, np.where(time < 13.8e-9, 9, np.where(time < 23.8e-9, 7, 8)))
    bits = [1.8 * ((code >> bit) & 1) for bit in range(4)]
    assert list(steps.divider_ratios(time, bits, fb, 0.9)) == [25, 23, 24]
    assert list(steps.divider_ratios(time, bits[::-1], fb, 0.9)) != [25, 23, 24]
    with pytest.raises(MeasureError):
        steps.divider_ratios(time, bits[:3], fb, 0.9)


def test_correction_sign_and_size():
    time = np.linspace(0, 120e-9, 12001)
    ref = 10e-9 + np.arange(11) * PERIOD
    rising = 0.9 + np.clip(time - 10e-9, 0, None) * 1e5
    # 1e5 V/s, and the last cycle is centred 95 ns after the first edge
    assert steps.correction(time, rising, ref) == pytest.approx(9.5e-3, rel=1e-3)
    assert steps.correction(time, 1.8 - rising, ref) == pytest.approx(-9.5e-3, rel=1e-3)
    early = 0.3e-9 + np.arange(11) * PERIOD
    assert steps.correction(time, 0.9 + time * 1e5, early) == pytest.approx(1e5 * (95.3e-9 - 0.15e-9), rel=1e-3)
    with pytest.raises(MeasureError):
        steps.correction(time, rising, ref[:5])


# Output phase at the ref edges

TARGET = 2.45e9


def divided_clock(delay, frequency=TARGET, stop=400e-9, divide=2):
    """Rising edges of an oscillator at frequency divided by divide, each delay(t) late."""
    ideal = divide * np.arange(math.ceil(stop * frequency / divide) + 1) / frequency
    edges = ideal.copy()
    for _ in range(20):
        edges = ideal + delay(edges)
    return edges


def ref_edges(count=31, first=12e-9):
    return first + np.arange(count) * PERIOD


def test_output_phase_of_an_exact_clock_is_zero():
    clock = divided_clock(lambda t: 0.123e-9 + 0 * t)
    errors = steps.output_phase_error(clock, ref_edges(), TARGET)
    assert np.allclose(errors, 0, atol=1e-16)
    assert steps.lock_pe_from_phase(errors) < 1e-3


def test_output_phase_is_positive_when_late():
    clock = divided_clock(lambda t: np.where(t > 100e-9, 50e-12, 0.0))
    ref = ref_edges()
    errors = steps.output_phase_error(clock, ref, TARGET)
    assert np.allclose(errors[ref < 99e-9], 0, atol=1e-16)
    assert np.allclose(errors[ref > 101e-9], 50e-12, atol=1e-16)


@pytest.mark.parametrize("amplitude", [20e-12, 40e-12])
def test_output_phase_reads_a_wobble(amplitude):
    # 5 MHz wobble, one whole period over the last 20 ref edges and a peak on edge 16
    wobble = 2 * math.pi * 5e6
    ref = ref_edges()
    phase = math.pi / 2 - wobble * ref[15]
    clock = divided_clock(lambda t: amplitude * np.sin(wobble * t + phase))
    errors = steps.output_phase_error(clock, ref, TARGET)
    expected = amplitude * (np.sin(wobble * ref + phase) - math.sin(wobble * ref[0] + phase))
    assert np.allclose(errors, expected, atol=0.01 * amplitude)
    assert steps.lock_pe_from_phase(errors) == pytest.approx(amplitude * 1e12, rel=0.02)


def test_output_phase_of_a_free_running_oscillator():
    # 1 MHz fast: a ramp that gains 1e6 / 2.45e9 of the time, seen over 19 cycles
    clock = divided_clock(lambda t: 0 * t, frequency=TARGET + 1e6)
    ref = ref_edges()
    errors = steps.output_phase_error(clock, ref, TARGET)
    assert np.allclose(errors, -(ref - ref[0]) * 1e6 / TARGET, atol=1e-16)
    expected = 9.5 * PERIOD * 1e6 / TARGET * 1e12
    assert steps.lock_pe_from_phase(errors) == pytest.approx(expected, rel=1e-6)
    assert steps.lock_pe_from_phase(errors) < 50


def test_output_phase_counts_the_divider():
    clock = divided_clock(lambda t: 0 * t)
    ref = ref_edges()
    # read as undivided, the clock runs at half the target and falls behind by half the time
    assert np.allclose(steps.output_phase_error(clock, ref, TARGET, divide=1), (ref - ref[0]) / 2, rtol=1e-9)
    assert np.allclose(steps.output_phase_error(clock, ref, TARGET / 2, divide=1), 0, atol=1e-16)
    assert np.allclose(steps.output_phase_error(clock, ref, TARGET / 2, divide=2), -(ref - ref[0]), rtol=1e-9)


@pytest.mark.parametrize("clock, ref, frequency, divide", [
    ("exact", [5e-9, 15e-9], TARGET, 2),
    ("exact", [15e-9, 500e-9], TARGET, 2),
    ("exact", [15e-9], TARGET, 2),
    ("exact", [], TARGET, 2),
    ("exact", None, TARGET, 2),
    ("exact", [15e-9, float("nan")], TARGET, 2),
    ("exact", [25e-9, 15e-9], TARGET, 2),
    ([], [15e-9, 25e-9], TARGET, 2),
    (None, [15e-9, 25e-9], TARGET, 2),
    ("reversed", [15e-9, 25e-9], TARGET, 2),
    ("exact", [15e-9, 25e-9], 0.0, 2),
    ("exact", [15e-9, 25e-9], None, 2),
    ("exact", [15e-9, 25e-9], TARGET, 0),
    ("exact", [15e-9, 25e-9], TARGET, 1.5),
])
def test_output_phase_refuses_bad_input(clock, ref, frequency, divide):
    exact = 10e-9 + divided_clock(lambda t: 0 * t)
    clock = {"exact": exact, "reversed": exact[::-1]}.get(clock, clock) if isinstance(clock, str) else clock
    with pytest.raises(MeasureError):
        steps.output_phase_error(clock, ref, frequency, divide)


def test_lock_pe_from_phase_needs_the_window():
    assert steps.lock_pe_from_phase(np.r_[1e-9, np.zeros(20)]) == 0
    with pytest.raises(MeasureError):
        steps.lock_pe_from_phase(np.zeros(19))
    with pytest.raises(MeasureError):
        steps.lock_pe_from_phase([])
    with pytest.raises(MeasureError):
        steps.lock_pe_from_phase(np.r_[np.zeros(19), np.nan])


# Sign of the first correction

EXPECTED_RISE = 0.64e6   # budget.loop.phase_step_rise for the plan's loop and a 300 ps lead


def ramped_clock(slope, start, frequency=TARGET, stop=400e-9, divide=2):
    """Divided clock of an oscillator at frequency at start, its frequency moving by slope (Hz/s)."""
    cycles = divide * np.arange(-200, math.ceil(stop * frequency / divide)) - 0.37
    return start + 2 * cycles / (frequency + np.sqrt(frequency ** 2 + 2 * slope * cycles))


def ramp_rise(slope):
    # mean of a linear ramp over a window is its value mid-window: 10 ns for cycles 1 and 2,
    # 85 ns for cycles 8 to 10
    return slope * (85e-9 - 10e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_lock_sign_of_a_ramp(direction):
    ref = ref_edges(11)
    slope = direction * 1.2e6 / 75e-9
    sign, rise = steps.lock_sign(ramped_clock(slope, ref[0]), ref, 1.6e6)
    assert rise == pytest.approx(ramp_rise(slope), rel=1e-4)
    assert sign == (1 if direction > 0 else 0)


def test_lock_sign_threshold_is_half_the_expected_rise():
    ref = ref_edges(11)
    slope = 1.2e6 / 75e-9
    clock = ramped_clock(slope, ref[0])
    assert steps.lock_sign(clock, ref, 2 * ramp_rise(slope) * 1.01)[0] == 0
    assert steps.lock_sign(clock, ref, 2 * ramp_rise(slope) * 0.99)[0] == 1


def test_lock_sign_of_a_free_running_oscillator():
    ref = ref_edges(11)
    sign, rise = steps.lock_sign(divided_clock(lambda t: 0 * t, frequency=TARGET + 1e6), ref, EXPECTED_RISE)
    assert sign == 0
    assert abs(rise) < 10


def test_lock_sign_refuses_bad_input():
    ref = ref_edges(11)
    clock = ramped_clock(1e13, ref[0])
    with pytest.raises(MeasureError):
        steps.lock_sign(clock, ref[:10], EXPECTED_RISE)
    for expected in (0.0, -EXPECTED_RISE, float("nan"), None):
        with pytest.raises(MeasureError):
            steps.lock_sign(clock, ref, expected)
    with pytest.raises(MeasureError):
        steps.lock_sign(clock[clock < ref[9]], ref, EXPECTED_RISE)
    with pytest.raises(MeasureError):
        steps.lock_sign(clock, ref, EXPECTED_RISE, early=(3, 8), late=(8, 10))
    with pytest.raises(MeasureError):
        steps.lock_sign(clock, ref, EXPECTED_RISE, early=(1,), late=(8, 10))
    with pytest.raises(MeasureError):
        steps.lock_sign([], ref, EXPECTED_RISE)


def test_free_running_oscillator_fails_only_the_offset_and_sign():
    # 1 MHz fast for 3 us: smooth enough over 20 cycles, but it drifts away from the lock point
    # and never speeds up
    base = 12e-12 - steps.mash_mean_phase(24, FRACTION, 1 / (RATIO * steps.REFERENCE))
    ratios, ref, fb, clock = free_running_edges(1e6, cycles=300, first=base + 300e-12)
    _, offsets = steps.detector_offsets(ref, fb)
    phase = steps.mash_phase(ratios, RATIO, 1 / (RATIO * steps.REFERENCE))

    lock_pe = steps.lock_pe_from_phase(steps.output_phase_error(clock, ref, RATIO * steps.REFERENCE))
    assert lock_pe == pytest.approx(9.5 * PERIOD * 1e6 / (RATIO * steps.REFERENCE) * 1e12, rel=1e-3)
    assert lock_pe < 50
    assert steps.lock_offset(offsets, phase, base) > 50e-12
    assert steps.lock_sign(clock, ref, EXPECTED_RISE)[0] == 0


# Open deck's drift

def chirp_crossings(start_hz, slope_hz_per_s, stop):
    """Zero crossings, both ways, of an oscillator whose frequency moves linearly in time."""
    time = np.linspace(0, stop, 2_000_001)
    cycles = (start_hz * time + 0.5 * slope_hz_per_s * time ** 2) * 2
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_window_frequency_counts_two_crossings_a_period():
    crossings = np.arange(1, 600) / 4.9e9
    assert steps.window_frequency(crossings, 10e-9, 30e-9) == pytest.approx(2.45e9, rel=1e-9)
    assert steps.window_frequency(crossings, 10e-9, 30e-9, per_period=1) == pytest.approx(4.9e9, rel=1e-9)


def test_drift_of_a_rising_and_a_falling_frequency():
    # 0.2 MHz over 100 ns: the windows' centres lie 75 ns apart
    slope = 0.2e6 / 100e-9
    rising = steps.frequency_drift(chirp_crossings(2.45e9, slope, 120e-9), (10e-9, 30e-9), (80e-9, 110e-9))
    falling = steps.frequency_drift(chirp_crossings(2.45e9, -slope, 120e-9), (10e-9, 30e-9), (80e-9, 110e-9))
    assert rising == pytest.approx(0.15e6, abs=0.002e6)
    assert falling == pytest.approx(-0.15e6, abs=0.002e6)


def test_crossing_jitter_of_a_tenth_of_a_picosecond_stays_under_a_fifth_of_the_bound():
    crossings = chirp_crossings(2.45e9, 0.0, 120e-9)
    crossings = crossings + np.random.default_rng(7).normal(0, 0.1e-12, crossings.size)
    assert abs(steps.frequency_drift(crossings, (10e-9, 30e-9), (80e-9, 110e-9))) < 0.004e6


def test_kicks_every_reference_period_leave_a_steady_oscillator_steady():
    # each reference edge advances the phase by 0.3 ps, recovered over the next 2 ns
    crossings = chirp_crossings(2.45e9, 0.0, 120e-9)
    since = np.mod(crossings - 5e-9, 10e-9)
    kicked = crossings - 0.3e-12 * np.exp(-since / 2e-9)
    assert abs(steps.frequency_drift(kicked, (10e-9, 30e-9), (80e-9, 110e-9))) < 0.001e6


def test_drift_fails_on_a_short_record_and_swapped_windows():
    crossings = np.arange(1, 300) / 4.9e9
    with pytest.raises(MeasureError, match="do not span"):
        steps.frequency_drift(crossings, (10e-9, 30e-9), (80e-9, 110e-9))
    with pytest.raises(MeasureError, match="ordered"):
        steps.frequency_drift(np.arange(1, 600) / 4.9e9, (80e-9, 110e-9), (10e-9, 30e-9))
    with pytest.raises(MeasureError):
        steps.window_frequency([0.0, float("nan"), 1e-9], 0, 1e-9)


def test_start_move_reads_the_quick_step_without_the_relaxation():
    # a node at 0.9 V that steps by -14 mV as the swing builds over 2 ns, then relaxes with 55 ns
    # under a 0.35 V swing at 2.45 GHz; its clock is the oscillator halved
    time = np.arange(0, 40e-9, 2e-12)
    build = np.clip(time / 2e-9, 0, 1)
    value = 0.9 - 0.014 * build * np.exp(-np.maximum(time - 2e-9, 0) / 55e-9)
    value = value + 0.35 * build * np.sin(2 * np.pi * 2.45e9 * time)
    clock = np.arange(1, 48) / 1.225e9
    assert steps.start_move(time, value, clock) == pytest.approx(-0.014, abs=0.0005)
    assert steps.start_move(time, 1.8 - value, clock) == pytest.approx(0.014, abs=0.0005)


def test_start_move_fails_without_enough_edges_or_a_matching_record():
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(MeasureError, match="need edges"):
        steps.start_move(time, np.zeros_like(time), np.arange(1, 10) / 1.225e9)
    with pytest.raises(MeasureError, match="one length"):
        steps.start_move(time, np.zeros(10), np.arange(1, 48) / 1.225e9)


def test_window_gaps_sign_and_ends():
    deck = np.arange(100, dtype=float)
    models = np.zeros(100)
    gaps = steps.window_gaps(deck, models[:99], [(10, 19), (90, 99), (100, 109)])
    assert gaps == {(10, 19): pytest.approx(14.5), (90, 98): pytest.approx(94.0)}
    assert steps.window_gaps(models, deck, [(10, 19)])[(10, 19)] == pytest.approx(-14.5)
    with pytest.raises(MeasureError, match="not ordered"):
        steps.window_gaps(deck, models, [(19, 10)])
