"""Linear phase-domain model of the loop, with the third pole sampled as the switch really acts."""

import dataclasses
import math

import numpy as np

REFERENCE_HZ = 100e6
TARGETS_HZ = (2.40e9, 2.45e9, 2.50e9)
PRESET_V = 0.85
COUNT_CYCLES = 1024


class LoopError(Exception):
    pass


@dataclasses.dataclass
class Loop:
    icp: float           # A
    kvco: float          # Hz/V
    ratio: float         # N
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float            # filter C3 with the varactor counted
    sample_start: float  # s after the ref edge
    sample_stop: float
    period: float = 1 / REFERENCE_HZ


# Band and gain at a target

def _table(oscillator):
    try:
        vtune = np.asarray(oscillator["vtune_v"], dtype=float)
        freq = np.asarray(oscillator["freq_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"oscillator table unreadable: {error!r}") from None
    if vtune.ndim != 1 or freq.ndim != 2 or freq.shape[1] != vtune.size or vtune.size < 2:
        raise LoopError(f"oscillator table has shape {freq.shape} against {vtune.size} vtune points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(vtune)) and np.all(np.diff(vtune) > 0)):
        raise LoopError("oscillator table holds non-finite values or an unsorted vtune grid")
    return vtune, freq


def _curve_at(vtune, freq, point):
    """Frequency and slope at point, from a cubic through the four nearest grid points, or the
    polynomial through all of them where the table is shorter."""
    nearest = np.sort(np.argsort(np.abs(vtune - point))[:4])
    coefficients = np.polyfit(vtune[nearest] - point, freq[nearest], nearest.size - 1)
    return coefficients[-1], coefficients[-2]


def gain_near(oscillator, band, vtune):
    """Kvco (Hz/V) of a band at a given vtune, read as gain_at reads it."""
    grid, freq = _table(oscillator)
    if not 0 <= band < len(freq):
        raise LoopError(f"no band {band} in the oscillator table")
    if not grid[0] <= vtune <= grid[-1]:
        raise LoopError(f"vtune {vtune:.3f} V lies outside the table's {grid[0]:.2f} to {grid[-1]:.2f} V")
    slope = _curve_at(grid, freq[band], vtune)[1]
    if not slope > 0:
        raise LoopError(f"band {band} has a slope of {slope:.3g} Hz/V at {vtune:.3f} V")
    return float(slope)


def picked_band(oscillator, target_hz, reference_hz=REFERENCE_HZ):
    """Band whose 1024-cycle count of fb edges at the preset vtune lies nearest the target's count.

    A tie in the count goes to the band whose frequency at the preset lies nearer the target.
    """
    vtune, freq = _table(oscillator)
    ratio = target_hz / reference_hz
    at_preset = np.array([_curve_at(vtune, band, PRESET_V)[0] for band in freq])
    counts = np.floor(at_preset * COUNT_CYCLES / (ratio * reference_hz))
    keys = [(abs(count - COUNT_CYCLES), abs(value - target_hz)) for count, value in zip(counts, at_preset)]
    return min(range(len(keys)), key=keys.__getitem__)


def gain_at(oscillator, band, target_hz):
    """vtune where the band meets the target, and Kvco there (Hz/V)."""
    vtune, freq = _table(oscillator)
    curve = freq[band]
    if not curve.min() <= target_hz <= curve.max():
        raise LoopError(f"band {band} spans {curve.min() / 1e9:.4f} to {curve.max() / 1e9:.4f} GHz, "
                        f"not {target_hz / 1e9:.4f} GHz")
    # A band that folds back near a rail can meet the target twice: the loop settles at the
    # rising crossing nearest the preset, where the search left it.
    rising = np.nonzero((curve[:-1] <= target_hz) & (curve[1:] > target_hz))[0]
    if rising.size == 0:
        raise LoopError(f"band {band} never rises through {target_hz / 1e9:.4f} GHz")
    index = rising[np.argmin(np.abs((vtune[rising] + vtune[rising + 1]) / 2 - PRESET_V))]
    low, high = vtune[index], vtune[index + 1]
    point = low + (target_hz - curve[index]) / (curve[index + 1] - curve[index]) * (high - low)
    for _ in range(20):
        value, slope = _curve_at(vtune, curve, point)
        if slope <= 0:
            raise LoopError(f"band {band} has a slope of {slope:.3g} Hz/V near {point:.3f} V")
        point -= (value - target_hz) / slope
    value, slope = _curve_at(vtune, curve, point)
    if abs(value - target_hz) > 1e3:
        raise LoopError(f"band {band}: no vtune found for {target_hz / 1e9:.4f} GHz")
    return point, slope


def loop_from(pump, filter_, kvco, ratio, reference_hz=REFERENCE_HZ, load_f=0.0):
    """The loop from the pump and filter entries of params and the oscillator's gain; load_f is the
    oscillator's capacitance on vtune, counted in C3."""
    try:
        loop = Loop(
            icp=(float(pump["icp_up_a"]) + float(pump["icp_dn_a"])) / 2,
            kvco=float(kvco),
            ratio=float(ratio),
            r1=float(filter_["r1_ohm"]), c1=float(filter_["c1_f"]), c2=float(filter_["c2_f"]),
            r3=float(filter_["r3_ohm"]),
            c3=float(filter_["c3_f"]) + float(load_f),
            sample_start=float(filter_["sample_start_s"]), sample_stop=float(filter_["sample_stop_s"]),
            period=1 / reference_hz,
        )
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"params incomplete for the loop model: {error!r}") from None
    values = dataclasses.asdict(loop)
    if not all(math.isfinite(value) and (value > 0 or name == "sample_start" and value == 0)
               for name, value in values.items()):
        raise LoopError(f"loop parameters must be positive and finite: {loop}")
    return loop


def loop_at(params, target_hz, reference_hz=REFERENCE_HZ, band=None):
    """Loop parameters at a target from the oscillator, pump and filter entries of params, in the band
    given, or else the one that the search's long count picks."""
    try:
        oscillator, pump, filter_ = params["oscillator"], params["pump"], params["filter"]
        if band is None:
            band = picked_band(oscillator, target_hz, reference_hz)
        vtune, kvco = gain_at(oscillator, band, target_hz)
        load_f = oscillator["vtune_cap_f"]
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"params incomplete for the loop model: {error!r}") from None
    loop = loop_from(pump, filter_, kvco, target_hz / reference_hz, reference_hz, load_f)
    return loop, band, vtune


# Transfer functions

def impedance(loop, freq):
    """Filter transimpedance to vtune with the switch held closed (ohm)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z1 = loop.r1 + 1 / (s * loop.c1)
    z_c2 = 1 / (s * loop.c2)
    z3 = loop.r3 + 1 / (s * loop.c3)
    z_vc1 = 1 / (1 / z1 + 1 / z_c2 + 1 / z3)
    return z_vc1 / (s * loop.c3 * z3)


def continuous_gain(loop, freq):
    """Open-loop gain Icp Z Kvco / (N s) with the switch held closed."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return loop.icp * impedance(loop, freq) * loop.kvco / (loop.ratio * s)


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series (small, well-scaled matrices)."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 16):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _state_matrices(loop):
    """States: C1 node, vc1, vtune, fb phase (rad of the reference). Switch closed and open."""
    g1, g3 = 1 / loop.r1, 1 / loop.r3
    theta = 2 * np.pi * loop.kvco / loop.ratio
    closed = np.array([
        [-g1 / loop.c1, g1 / loop.c1, 0, 0],
        [g1 / loop.c2, -(g1 + g3) / loop.c2, g3 / loop.c2, 0],
        [0, g3 / loop.c3, -g3 / loop.c3, 0],
        [0, 0, theta, 0],
    ])
    opened = closed.copy()
    opened[1] = [g1 / loop.c2, -g1 / loop.c2, 0, 0]
    opened[2] = 0
    return closed, opened


def window(loop):
    """Switch-closed interval (start, stop) in seconds after the pump's charge.

    The detector sees ref two buffers late, after a switch opening that falls just past the
    ref edge, so the charge is placed at the later of the ref edge and that opening.
    """
    period = loop.period
    start, stop = loop.sample_start, loop.sample_stop
    if not (0 <= start < stop and stop - start < period and stop < 2 * period):
        raise LoopError(f"sampling window {start:.3g} to {stop:.3g} s does not fit a {period:.3g} s period")
    charge = max(0.0, stop - period)
    start, stop = start - charge, stop - charge
    if start < 0:
        raise LoopError("the sampling window overlaps the pump's charge")
    return start, stop


def period_map(loop, matrices=None):
    """State transition over one reference period, starting just after the pump's charge."""
    closed, opened = matrices or _state_matrices(loop)
    start, stop = window(loop)
    return (_expm(opened * (loop.period - stop)) @ _expm(closed * (stop - start)) @ _expm(opened * start))


def sampled_gain(loop, freq):
    """Open-loop gain of the sampled-data loop, phase error at one ref edge to fb phase at the next.

    The pump's net charge Icp T phi / 2 pi lands on vc1 as an impulse at each edge, the filter and
    the oscillator's phase then evolve exactly over the period, with R3 and C3 in circuit only
    while the switch conducts, and the detector reads the fb phase at the next edge.
    """
    transition = period_map(loop)
    charge = np.array([0, loop.icp * loop.period / (2 * np.pi * loop.c2), 0, 0])
    driven = transition @ charge
    output = np.array([0, 0, 0, 1.0])
    result = []
    for value in np.atleast_1d(np.asarray(freq, dtype=float)):
        z = np.exp(2j * np.pi * value * loop.period)
        result.append(output @ np.linalg.solve(z * np.eye(4) - transition, driven))
    result = np.array(result)
    return result if np.ndim(freq) else result[0]


# Crossover and margin

def crossover(gain, low=1e3, high=None, points=2000):
    """Unity-gain frequency (Hz) and phase margin (deg) of gain(freq), an open-loop function.

    The crossing is the first fall of abs(gain) through 1 on a log grid, refined by bisection.
    A gain that never crosses, or crosses back above 1 below the top of the grid, is refused.
    """
    high = high if high is not None else REFERENCE_HZ / 2
    grid = np.geomspace(low, high, points)
    magnitude = np.abs(np.asarray(gain(grid)))
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("open-loop gain is not finite on the grid")
    above = magnitude >= 1
    if not above[0]:
        raise LoopError(f"open-loop gain is below 1 at {low:.3g} Hz")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if falls.size != 1 or rises.size:
        raise LoopError(f"open-loop gain crosses 1 {falls.size + rises.size} times below {high:.3g} Hz")
    low, high = grid[falls[0]], grid[falls[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) >= 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)

    # Phase by continuity from the lowest grid point, where a type-II loop sits near -180 deg
    phases = np.unwrap(np.angle(np.append(np.asarray(gain(grid[:falls[0] + 1])), gain(unity))))
    phase = math.degrees(phases[-1])
    turns = round((phase + 180) / 360)
    if abs(math.degrees(phases[0]) - 360 * turns + 180) > 90:
        raise LoopError(f"open-loop phase {math.degrees(phases[0]):.1f} deg at {grid[0]:.3g} Hz is not a type-II loop's")
    return unity, 180 + phase - 360 * turns


def figures(params, reference_hz=REFERENCE_HZ, targets=TARGETS_HZ, bands=None):
    """Bandwidth and margin of the sampled loop at every target, and the rows' figures.

    bands maps a target to the band that the logic picked there; the others take picked_band's."""
    rows = []
    for target in targets:
        loop, band, vtune = loop_at(params, target, reference_hz, (bands or {}).get(target))
        unity, margin = crossover(lambda freq: sampled_gain(loop, freq))
        held_unity, held_margin = crossover(lambda freq: continuous_gain(loop, freq))
        rows.append({"target_hz": target, "band": band, "vtune_v": vtune, "kvco_hz_v": loop.kvco,
                     "unity_hz": unity, "margin_deg": margin,
                     "held_unity_hz": held_unity, "held_margin_deg": held_margin})
    result = {
        "bw_min_mhz": min(row["unity_hz"] for row in rows) / 1e6,
        "bw_max_mhz": max(row["unity_hz"] for row in rows) / 1e6,
        "pm_min_deg": min(row["margin_deg"] for row in rows),
    }
    return result, rows


# Response to a phase step

def phase_step_rise(loop, lead_s, early=(1, 2), late=(8, 10)):
    """Oscillator frequency rise (Hz) from the early to the late cycles after ref steps ahead by lead_s.

    The loop starts at rest in lock. Cycle k runs from ref edge k to k + 1, edge 1 being the
    step, and each window's frequency is the mean over its cycles, from the fb phase at the
    edges. A lead of ref gives up pulses and a positive rise, a lag the same rise negated.
    """
    try:
        lead_s = float(lead_s)
        (first_early, last_early), (first_late, last_late) = ((int(a), int(b)) for a, b in (early, late))
    except (TypeError, ValueError) as error:
        raise LoopError(f"lead {lead_s!r} or windows {early!r}, {late!r} unusable: {error}") from None
    if not math.isfinite(lead_s):
        raise LoopError(f"lead {lead_s} s is not finite")
    if not 1 <= first_early <= last_early < first_late <= last_late:
        raise LoopError(f"cycle windows {early} and {late} must be ordered and start at cycle 1 or later")

    transition = period_map(loop)
    kick = np.array([0, loop.icp * loop.period / (2 * np.pi * loop.c2), 0, 0])
    lead = 2 * np.pi * lead_s / loop.period

    # fb phase at edges 1 to last_late + 1
    state = np.zeros(4)
    phase = [0.0]
    for _ in range(last_late):
        state = transition @ (state + kick * (lead - state[3]))
        phase.append(state[3])

    def mean_deviation(first, last):
        cycles = last - first + 1
        advance = (phase[last] - phase[first - 1]) / (2 * np.pi)
        return loop.ratio * advance / (cycles * loop.period)

    return mean_deviation(first_late, last_late) - mean_deviation(first_early, last_early)


# Response to a track code step

def track_step_error(loop, gain_hz_v, step_v, tau_s, settle_taus=3.0, after_s=20e-6):
    """Peak time error (s) at the detector when the oscillator's frequency moves by
    gain_hz_v * step_v * (1 - exp(-t / tau_s)), as one code of the track through its filter does.

    Positive means fb ahead of ref. Two states join the loop's: the track's frequency offset, which
    relaxes towards the step with tau_s, and the step itself. The loop starts at rest in lock and runs
    whole reference periods for settle_taus time constants and after_s more, read at each ref edge.
    """
    try:
        gain_hz_v, step_v, tau_s = float(gain_hz_v), float(step_v), float(tau_s)
    except (TypeError, ValueError) as error:
        raise LoopError(f"track step inputs unusable: {error}") from None
    if not all(math.isfinite(value) for value in (gain_hz_v, step_v, tau_s)):
        raise LoopError(f"track step inputs must be finite: {gain_hz_v}, {step_v}, {tau_s}")
    if tau_s <= 0 or gain_hz_v == 0 or step_v == 0:
        raise LoopError(f"track step needs a gain, a step and a positive time constant: "
                        f"{gain_hz_v:g} Hz/V, {step_v:g} V, {tau_s:g} s")

    matrices = []
    for matrix in _state_matrices(loop):
        grown = np.zeros((6, 6))
        grown[:4, :4] = matrix
        grown[3, 4] = 2 * np.pi / loop.ratio
        grown[4, 4] = -1 / tau_s
        grown[4, 5] = 1 / tau_s
        matrices.append(grown)
    transition = period_map(loop, tuple(matrices))
    kick = np.zeros(6)
    kick[1] = loop.icp * loop.period / (2 * np.pi * loop.c2)

    cycles = int(math.ceil((settle_taus * tau_s + after_s) / loop.period))
    state = np.zeros(6)
    state[5] = gain_hz_v * step_v
    peak = 0.0
    for _ in range(cycles):
        state = transition @ (state - kick * state[3])
        if abs(state[3]) > abs(peak):
            peak = state[3]
    return peak / (2 * np.pi) * loop.period
