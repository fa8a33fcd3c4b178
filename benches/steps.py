"""Edges, detector offsets and step figures of the loop bench."""

import math

import numpy as np

from budget.measure import MeasureError

REFERENCE = 100e6
PERIOD = 1 / REFERENCE
FIRST_CYCLES = 10
LOCK_CYCLES = 20
SETTLE_SHARE = 0.35
SMOOTH_CYCLES = 8


# MASH 1-1 replica

def mash_ratios(n_int, fraction, count):
    """Divider ratio of each fb cycle from reset, as rtl/mash11.sv sets it."""
    if not 0 <= fraction < 65536 or count < 1:
        raise MeasureError(f"fraction {fraction} or count {count} out of range")
    first = second = carry_last = 0
    ratios = np.empty(count, dtype=int)
    for index in range(count):
        sum1 = first + fraction
        sum2 = second + (sum1 & 0xFFFF)
        ratios[index] = n_int + (sum1 >> 16) + (sum2 >> 16) - carry_last
        first, second, carry_last = sum1 & 0xFFFF, sum2 & 0xFFFF, sum2 >> 16
    return ratios


def mash_phase(ratios, ratio, oscillator_period):
    """Lag of each fb edge that the ratio sequence alone gives (s), zero at the first edge."""
    steps = (np.asarray(ratios, dtype=float) - ratio) * oscillator_period
    return np.concatenate(([0.0], np.cumsum(steps)))


def shifted_ratios(n_int, fraction, count, delay):
    """count ratios of the replica lined up delay cycles late (the reset ratio n_int fills in),
    or, for a negative delay, started -delay ratios in."""
    ratios = mash_ratios(n_int, fraction, count + max(-delay, 0))
    return np.concatenate((np.full(max(delay, 0), n_int), ratios[max(-delay, 0):]))[:count]


def mash_phase_fit(offsets, n_int, fraction, oscillator_period, shifts=3, leads=2, cycles=100):
    """MASH phase of a run whose divider may take the modulator's ratios some cycles late or early.

    The replica is tried from leads cycles early to shifts - 1 cycles late (shifted_ratios); early
    means the first ratios were spent on fb edges before the first paired one, as when a deck's
    first fb edge comes from its operating point before the first reference edge. The delay that
    leaves the smoothest offsets is kept. Returns (phase, delay).
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise MeasureError(f"{offsets.size} offsets, too few to place the MASH phase")
    ratio = n_int + fraction / 65536
    best = None
    for delay in range(-leads, shifts):
        phase = mash_phase(shifted_ratios(n_int, fraction, offsets.size - 1, delay), ratio, oscillator_period)
        roughness = np.std(np.diff(offsets[:cycles] - phase[:cycles]))
        if best is None or roughness < best[0]:
            best = (roughness, phase, delay)
    return best[1], best[2]


def mash_mean_phase(n_int, fraction, oscillator_period, delay=0, count=65536):
    """Long-run mean of the replica's phase lined up as mash_phase_fit's delay says: the part of
    the lock point that the modulator sets."""
    ratio = n_int + fraction / 65536
    return float(np.mean(mash_phase(shifted_ratios(n_int, fraction, count, delay), ratio, oscillator_period)[:-1]))


# Edges and offsets

def pair_edges(ref_edges, fb_edges, start=0.0):
    """ref and fb edges paired in order from the first ref edge after start.

    Pairs are never re-matched to the nearest edge, so a slip shows as a growing offset.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} ref edge(s) after {start * 1e9:.3f} ns")
    fb_edges = fb_edges[fb_edges > ref_edges[0] - PERIOD / 2]
    count = min(ref_edges.size, fb_edges.size)
    if count < 2:
        raise MeasureError("fewer than two fb edges to pair with ref")
    return ref_edges[:count], fb_edges[:count]


def detector_offsets(ref_edges, fb_edges, start=0.0):
    """(ref edge times, fb minus ref at each edge pair); positive when fb lags."""
    ref, fb = pair_edges(ref_edges, fb_edges, start)
    return ref, fb - ref


def lock_offset(offsets, phase, lock_point, cycles=LOCK_CYCLES):
    """Absolute mean offset over the last cycles, MASH phase removed, against the lock point (s)."""
    offsets = np.asarray(offsets, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if offsets.size < cycles or phase.size < offsets.size:
        raise MeasureError(f"{offsets.size} offsets and {phase.size} MASH phases for a {cycles}-cycle window")
    window = slice(offsets.size - cycles, offsets.size)
    return abs(float(np.mean(offsets[window] - phase[window])) - lock_point)


def cycle_frequency(edges, ref_edges, divide=2):
    """Mean oscillator frequency over each reference cycle from the edges of a divided clock."""
    edges = np.asarray(edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if edges.size < 2 or ref_edges.size < 2:
        raise MeasureError("too few edges for a frequency")
    if ref_edges[0] < edges[0] or ref_edges[-1] > edges[-1]:
        raise MeasureError("reference edges outside the span of the clock edges")
    count = np.interp(ref_edges, edges, np.arange(edges.size, dtype=float))
    return divide * np.diff(count) / np.diff(ref_edges)


def smooth(values, cycles=SMOOTH_CYCLES):
    """Centred moving average; the ends use the cycles they have."""
    values = np.asarray(values, dtype=float)
    if values.size < cycles:
        raise MeasureError(f"{values.size} values, fewer than the {cycles}-cycle average")
    kernel = np.ones(cycles)
    total = np.convolve(values, kernel, mode="same")
    weight = np.convolve(np.ones(values.size), kernel, mode="same")
    return total / weight


# Step figures

def step_figures(time, error, size, start=0.0):
    """Time to fall inside 35% of the step, and the first undershoot's size and time.

    error is the response's distance from its final value, with the sign of size at the
    start. Times are from start. The undershoot is the deepest point of the first span
    in which the error has the opposite sign, as a share of the step; it must turn back
    before the data end.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.size < 3:
        raise MeasureError("time and error must be 1-D arrays of one length, three points at least")
    if not size or not np.isfinite(size):
        raise MeasureError(f"step size {size} is not usable")
    share = error / size
    after = time >= start
    time, share = time[after], share[after]
    if time.size < 3:
        raise MeasureError("fewer than three points after the step")

    inside = np.nonzero(share <= SETTLE_SHARE)[0]
    if inside.size == 0:
        raise MeasureError(f"the error never falls inside {SETTLE_SHARE:.0%} of the step")
    index = inside[0]
    if index == 0:
        raise MeasureError("the error is inside the band at the step itself")
    fraction = (share[index - 1] - SETTLE_SHARE) / (share[index - 1] - share[index])
    settle = time[index - 1] + fraction * (time[index] - time[index - 1]) - start

    below = np.nonzero(share < 0)[0]
    if below.size == 0:
        raise MeasureError("no undershoot in the data")
    first = below[0]
    back = np.nonzero(share[first:] >= 0)[0]
    last = first + back[0] if back.size else share.size
    deepest = first + int(np.argmin(share[first:last]))
    if deepest == share.size - 1:
        raise MeasureError("the data end before the undershoot turns back")
    return {"size": float(size), "settle_s": float(settle),
            "undershoot": float(-share[deepest]), "undershoot_s": float(time[deepest] - start)}


# First cycles on transistors

def count_errors(ref_edges, fb_edges, clock_edges, ratios, cycles=FIRST_CYCLES):
    """Cycles among the first whose fb edge is not alone in its ref cycle or whose count is wrong.

    ratios[k] is the ratio that the modulator set for the fb cycle from fb edge k to k + 1;
    clock_edges are the divider's input clock edges.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if ref_edges.size < cycles + 1 or len(ratios) < cycles:
        raise MeasureError(f"{ref_edges.size} ref edges and {len(ratios)} ratios for {cycles} cycles")
    errors = 0
    ref, fb = pair_edges(ref_edges, fb_edges)
    if ref.size < cycles + 1:
        return cycles
    for index in range(cycles):
        low, high = ref[index] - PERIOD / 2, ref[index] + PERIOD / 2
        alone = np.count_nonzero((fb_edges >= low) & (fb_edges < high)) == 1
        counted = np.count_nonzero((clock_edges > fb[index]) & (clock_edges <= fb[index + 1]))
        if not alone or counted != ratios[index]:
            errors += 1
    return errors


def divider_ratios(time, bits, fb_edges, level, read=5e-9):
    """Ratio 16 + p that the modulator set for each fb cycle, p read after the edge that starts it.

    bits holds the waveforms of p0 to p3, least significant first.
    """
    if len(bits) != 4:
        raise MeasureError(f"{len(bits)} p waveforms, need 4")
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0 or fb_edges[-1] + read > time[-1]:
        fb_edges = fb_edges[fb_edges + read <= time[-1]]
    code = sum((np.interp(fb_edges + read, time, wave) > level).astype(int) << bit for bit, wave in enumerate(bits))
    return 16 + code


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))



def window_frequency(crossings, start, stop, per_period=2, spread=PERIOD):
    """The oscillator's mean frequency over [start, stop], from its crossings (per_period of them in a
    period), counted with the ends interpolated between crossings.

    The count is averaged over the window slid through one reference period (spread) about its place.
    A window of whole reference periods then takes in each kick of the reference's edges equally, and
    the average brings the crossings' own timing error down by about the square root of the crossings
    in a period.
    """
    crossings = _edges(crossings, "crossing")
    if not stop - start > 0:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s is empty")
    shifts = np.linspace(-spread / 2, spread / 2, 64, endpoint=False)
    if not (crossings[0] <= start + shifts[0] and stop + shifts[-1] <= crossings[-1]):
        raise MeasureError(f"crossings from {crossings[0]:.4e} to {crossings[-1]:.4e} s do not span the window "
                           f"{start:.4e} to {stop:.4e} s with half a reference period each side")
    counts = np.interp(stop + shifts, crossings, np.arange(crossings.size)) \
        - np.interp(start + shifts, crossings, np.arange(crossings.size))
    return float(np.mean(counts) / per_period / (stop - start))


def frequency_drift(crossings, early, late, per_period=2):
    """The move of the oscillator's mean frequency from the window early to the later window late, in Hz."""
    try:
        (early_start, early_stop), (late_start, late_stop) = early, late
    except (TypeError, ValueError):
        raise MeasureError(f"windows {early!r} and {late!r} are not two (start, stop) pairs") from None
    if not early_start < early_stop <= late_start < late_stop:
        raise MeasureError(f"windows {early} and {late} must be ordered and apart")
    return (window_frequency(crossings, late_start, late_stop, per_period)
            - window_frequency(crossings, early_start, early_stop, per_period))


def start_move(time, value, clock_edges, first=4, last=16, at=2e-9):
    """How far a node's mean has moved from its value at time 0 once the tank swings.

    The means over pairs of clock periods from edge first to edge last lie on the node's slow
    relaxation, so a line through them, read at the time at which the swing has built up, gives
    the quick move at the start without it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = _edges(clock_edges, "clock")
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"time and value must be 1-D arrays of one length, not {time.shape} and {value.shape}")
    if edges.size <= last or not 0 <= first < last - 2:
        raise MeasureError(f"{edges.size} clock edges, need edges {first} to {last} for the start's move")
    starts = np.arange(first, last - 1, 2)
    centres = 0.5 * (edges[starts] + edges[starts + 2])
    means = [window_mean(time, value, edges[index], edges[index + 2]) for index in starts]
    return float(np.polyval(np.polyfit(centres, means, 1), at) - value[0])



def window_gaps(first, second, windows):
    """Mean of first less second over each (first cycle, last cycle) window, cycles counted from 0 and
    both ends included. A window is cut at the shorter record's end, and left out if nothing remains."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    gaps = {}
    for start, stop in windows:
        if not 0 <= start <= stop:
            raise MeasureError(f"cycle window {start} to {stop} is not ordered")
        stop = min(stop, first.size - 1, second.size - 1)
        if start <= stop:
            gaps[(start, stop)] = float(np.mean(first[start:stop + 1] - second[start:stop + 1]))
    return gaps


def correction(time, vtune, ref_edges, cycles=FIRST_CYCLES):
    """Rise of vtune (V) from the half cycle before the first ref edge (or the run's start) to the last of the first cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"{ref_edges.size} ref edges for {cycles} cycles")
    start = max(ref_edges[0] - PERIOD / 2, float(np.asarray(time)[0]))
    before = window_mean(time, vtune, start, ref_edges[0])
    after = window_mean(time, vtune, ref_edges[cycles - 1], ref_edges[cycles])
    return after - before


# Output phase and lock figures

def _edges(values, name):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} edges unreadable: {error}") from None
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError(f"{name} edges must be a 1-D array of two or more times, not shape {edges.shape}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edge times are not finite and increasing")
    return edges


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, not {value}")
    return value


def _oscillator_count(clock_edges, ref_edges, divide):
    """Oscillator cycles from the first clock edge to each ref edge, by linear interpolation."""
    clock_edges = _edges(clock_edges, "clock")
    if ref_edges[0] < clock_edges[0] or ref_edges[-1] > clock_edges[-1]:
        raise MeasureError(f"ref edges from {ref_edges[0] * 1e9:.3f} to {ref_edges[-1] * 1e9:.3f} ns leave the clock's "
                           f"span of {clock_edges[0] * 1e9:.3f} to {clock_edges[-1] * 1e9:.3f} ns")
    if isinstance(divide, bool) or not isinstance(divide, (int, np.integer)) or divide < 1:
        raise MeasureError(f"divide must be a positive integer, not {divide!r}")
    return divide * np.interp(ref_edges, clock_edges, np.arange(clock_edges.size, dtype=float))


def output_phase_error(clock_edges, ref_edges, frequency, divide=2):
    """Time error of the oscillator at each ref edge against an ideal clock at frequency (s).

    clock_edges are the rising edges of the oscillator divided by divide (ph0). The ideal clock
    is lined up with the oscillator at the first ref edge, so the first entry is zero, and no
    mean is removed. Positive means the oscillator is late.
    """
    frequency = _positive(frequency, "frequency")
    ref_edges = _edges(ref_edges, "ref")
    count = _oscillator_count(clock_edges, ref_edges, divide)
    return (ref_edges - ref_edges[0]) - (count - count[0]) / frequency


def lock_pe_from_phase(errors, cycles=LOCK_CYCLES):
    """Peak absolute output phase error (ps) over the last cycles entries, with their mean removed."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"phase errors unreadable: {error}") from None
    if errors.ndim != 1 or cycles < 2 or errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors for a {cycles}-cycle window")
    window = errors[-cycles:]
    if not np.all(np.isfinite(window)):
        raise MeasureError("phase errors hold non-finite values")
    return float(np.max(np.abs(window - window.mean()))) * 1e12


def lock_sign(clock_edges, ref_edges, expected_rise_hz, divide=2, early=(1, 2), late=(8, 10)):
    """Whether the oscillator speeds up by half the expected rise from early to late, as (1 or 0, rise in Hz).

    Cycle k runs from ref edge k to k + 1, edge 1 being the first one given, and a window's
    frequency is the oscillator's cycle count across it over its length. The expected rise
    must be positive, as a loop gives for a lead of ref.
    """
    expected_rise_hz = _positive(expected_rise_hz, "expected rise")
    try:
        (first_early, last_early), (first_late, last_late) = early, late
    except (TypeError, ValueError):
        raise MeasureError(f"cycle windows {early!r} and {late!r} are not two (first, last) pairs") from None
    if not 1 <= first_early <= last_early < first_late <= last_late:
        raise MeasureError(f"cycle windows {early} and {late} must be ordered and start at cycle 1 or later")
    ref_edges = _edges(ref_edges, "ref")
    if ref_edges.size < last_late + 1:
        raise MeasureError(f"{ref_edges.size} ref edges, need {last_late + 1} for cycles up to {last_late}")
    ref_edges = ref_edges[:last_late + 1]
    count = _oscillator_count(clock_edges, ref_edges, divide)

    def mean_frequency(first, last):
        return (count[last] - count[first - 1]) / (ref_edges[last] - ref_edges[first - 1])

    rise = float(mean_frequency(first_late, last_late) - mean_frequency(first_early, last_early))
    return int(rise >= expected_rise_hz / 2), rise
