"""Phase noise by source and integrated jitter, from loop gain, .noise spectra and sensitivities."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 50e6

# A 100 MHz crystal oscillator of ordinary low-noise grade, SSB dBc/Hz at its own carrier.
# It is an assumed profile, not a measurement.
REFERENCE_PROFILE = ((1e2, -110.0), (1e3, -135.0), (1e4, -150.0), (1e5, -158.0), (1e6, -162.0), (1e9, -162.0))


class NoiseError(Exception):
    pass


def _checked(name, values, shape=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be a finite 1-D array of two values or more")
    if shape is not None and values.shape != shape:
        raise NoiseError(f"{name} has {values.size} values, expected {shape[0]}")
    return values


def _grid(freq):
    freq = _checked("frequency", freq)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    return freq


# Spectra

def loglog(freq, psd, at):
    """Power-law interpolation of a positive spectrum; refuses to extrapolate."""
    freq = _grid(freq)
    psd = _checked("spectrum", psd, freq.shape)
    at = np.asarray(at, dtype=float)
    if np.any(psd <= 0):
        raise NoiseError("spectrum must be positive for log interpolation")
    if np.any(at < freq[0] * (1 - 1e-9)) or np.any(at > freq[-1] * (1 + 1e-9)):
        raise NoiseError(f"spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, asked {at.min():.3g} to {at.max():.3g}")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(psd)))


def integrate(freq, psd, low=LOW_HZ, high=HIGH_HZ, points=4000):
    """Integral of a single-sided spectrum from low to high, power-law between its points."""
    grid = np.geomspace(low, high, points)
    values = loglog(freq, psd, grid)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def ssb_dbc(phase_psd):
    """SSB phase noise in dBc/Hz from a single-sided phase spectrum in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def phase_psd(ssb):
    return 2 * 10 ** (np.asarray(ssb, dtype=float) / 10)


def jitter(freq, phase_psd_value, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter (s) of a carrier from its single-sided phase spectrum (rad^2/Hz)."""
    if not carrier_hz > 0:
        raise NoiseError(f"carrier {carrier_hz} Hz")
    return math.sqrt(integrate(freq, phase_psd_value, low, high)) / (2 * math.pi * carrier_hz)


def periodogram(sequence, rate, segment=65536):
    """Single-sided PSD of a sequence by Welch's method (Hann, half overlap), units^2/Hz."""
    sequence = _checked("sequence", sequence)
    segment = min(segment, sequence.size)
    if segment < 64:
        raise NoiseError(f"sequence of {sequence.size} samples is too short")
    window = np.hanning(segment)
    starts = range(0, sequence.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for count, start in enumerate(starts, 1):
        piece = sequence[start:start + segment]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    psd = 2 * total / count / (rate * np.sum(window ** 2))
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / rate), psd


def band_average(freq, psd, centres):
    """Average of a finely resolved spectrum over the band around each centre of a log grid.

    A periodic modulator sequence gives tones, so the spectrum is averaged over bands before it is
    read on a log grid, which keeps each tone's power. A band narrower than the resolution takes
    the spectrum interpolated at its centre.
    """
    freq = _grid(freq)
    psd = _checked("spectrum", psd, freq.shape)
    centres = _grid(centres)
    if centres[0] < freq[0] or centres[-1] > freq[-1]:
        raise NoiseError(f"spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not the grid")
    edges = np.sqrt(centres[:-1] * centres[1:])
    edges = np.concatenate(([centres[0] ** 2 / edges[0]], edges, [centres[-1] ** 2 / edges[-1]]))
    result = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (freq >= low) & (freq < high)
        if high - low >= 2 * (freq[1] - freq[0]) and np.any(inside):
            result.append(np.sum(psd[inside]) * (freq[1] - freq[0]) / (high - low))
        else:
            result.append(np.interp(math.sqrt(low * high), freq, psd))
    return np.array(result)


# Sources

def modulator_phase(ratios, fraction_ratio, reference_hz):
    """Input-referred phase (rad of the oscillator) of a divider ratio sequence around its mean N.F.

    Every oscillator cycle that the divider swallows more than N.F moves fb by one oscillator
    period, so the accumulated ratio error in cycles, times 2 pi, is the phase error that the
    loop sees, scaled to the oscillator.
    """
    ratios = _checked("ratio sequence", ratios)
    error = ratios - fraction_ratio
    if abs(error.mean()) > 1e-3:
        raise NoiseError(f"ratio sequence averages {ratios.mean():.6f}, not {fraction_ratio:.6f}")
    return 2 * np.pi * np.cumsum(error - error.mean()), reference_hz


def reference_psd(freq, ratio):
    """Reference profile at the oscillator (rad^2/Hz), before the loop's shaping."""
    points, levels = zip(*REFERENCE_PROFILE)
    return ratio ** 2 * phase_psd(10 * np.log10(loglog(points, 10 ** (np.array(levels) / 10), freq)))


def folded_current(freq, psd, duty, reference_hz, harmonics=200):
    """Baseband spectrum of a stationary current noise gated by a rectangular window of the given duty.

    Each harmonic k of the gate carries (sin(pi k d) / (pi k))^2 of the noise around k fref down
    to baseband. The spectrum is read by power-law interpolation, flat beyond its last point.
    """
    freq = _grid(freq)
    psd = _checked("current spectrum", psd, freq.shape)
    if not 0 < duty < 1:
        raise NoiseError(f"duty {duty}")

    def read(at):
        at = np.clip(np.abs(at), freq[0], freq[-1])
        return np.exp(np.interp(np.log(at), np.log(freq), np.log(psd)))

    def result(at):
        at = np.asarray(at, dtype=float)
        total = duty ** 2 * read(at)
        for k in range(1, harmonics + 1):
            weight = (math.sin(math.pi * k * duty) / (math.pi * k)) ** 2
            total = total + weight * (read(k * reference_hz - at) + read(k * reference_hz + at))
        return total

    return result


def resistor_vtune(freq, loop, temperature_c):
    """Noise at vtune (V^2/Hz) from R1 and R3 with the pump's output open."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    y1 = 1 / (loop.r1 + 1 / (s * loop.c1))
    y3 = 1 / loop.r3
    total = np.zeros(s.shape)
    for resistor in ("r1", "r3"):
        # Nodal equations of vc1 and vtune with a unit series source in the resistor's branch
        matrix = np.zeros(s.shape + (2, 2), dtype=complex)
        drive = np.zeros(s.shape + (2,), dtype=complex)
        matrix[..., 0, 0] = y1 + s * loop.c2 + y3
        matrix[..., 0, 1] = -y3
        matrix[..., 1, 0] = -y3
        matrix[..., 1, 1] = y3 + s * loop.c3
        if resistor == "r1":
            drive[..., 0] = y1
        else:
            drive[..., 0] = -y3
            drive[..., 1] = y3
        vtune = np.linalg.solve(matrix, drive[..., None])[..., 1, 0]
        total = total + kt4 * getattr(loop, resistor) * np.abs(vtune) ** 2
    return total


def oscillator_psd(freq, sensitivity, white, flicker):
    """Free-running oscillator phase noise (rad^2/Hz) from impulse sensitivity and device noise.

    sensitivity: phase per unit charge (rad/C) at evenly spaced points of one cycle.
    white: white current spectrum at each point (A^2/Hz).
    flicker: function of offset giving the excess low-frequency spectrum at each point (A^2/Hz).
    The white part folds through the mean square of the weighted sensitivity and the flicker part
    through its mean, so flicker counts only as far as the waveform is asymmetric.
    """
    sensitivity = _checked("sensitivity", sensitivity)
    white = _checked("white noise", white, sensitivity.shape)
    if np.any(white < 0):
        raise NoiseError("white noise must not be negative")
    freq = np.asarray(freq, dtype=float)
    white_part = np.mean(sensitivity ** 2 * white) * np.ones_like(freq)
    flicker_part = np.array([np.mean(sensitivity * np.sqrt(np.clip(flicker(value), 0, None))) ** 2
                             for value in freq])
    return (white_part + flicker_part) / (2 * np.pi * freq) ** 2


def track_psd(freq, control_psd, gain_hz_v):
    """Phase spectrum (rad^2/Hz) of an oscillator whose frequency moves gain_hz_v per volt of a
    control voltage with the given spectrum (V^2/Hz, read by power-law interpolation at freq)."""
    if not math.isfinite(gain_hz_v) or gain_hz_v == 0:
        raise NoiseError(f"control gain {gain_hz_v} Hz/V")
    freq = np.asarray(freq, dtype=float)
    return gain_hz_v ** 2 * loglog(*control_psd, freq) / freq ** 2


def edge_psd(freq, edge_jitter_s, edge_rate_hz, carrier_hz):
    """Phase spectrum (rad^2/Hz, at the carrier) of white, uncorrelated edge jitter."""
    level = (2 * np.pi * carrier_hz * edge_jitter_s) ** 2 / (edge_rate_hz / 2)
    return level * np.ones_like(np.asarray(freq, dtype=float))


# Loop shaping

def shaped(freq, gain, sources):
    """Output phase spectra by source, from the open-loop gain at freq.

    sources: {name: (kind, spectrum)} where kind is "input" for phase referred to the oscillator
    at the detector (reference, modulator, pump, feedback divider), "oscillator" for phase at the
    oscillator, and "output" for noise added after the loop.
    """
    gain = np.asarray(gain)
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    result = {}
    for name, (kind, spectrum) in sources.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != gain.shape or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError(f"source {name}: spectrum unusable")
        if kind == "input":
            result[name] = spectrum * low_pass
        elif kind == "oscillator":
            result[name] = spectrum * high_pass
        elif kind == "output":
            result[name] = spectrum
        else:
            raise NoiseError(f"source {name}: kind {kind!r}")
    return result


def worst(points, key="jitter_s"):
    """The entry with the largest key, refusing an empty or incomplete list."""
    if not points:
        raise NoiseError("no points to pick a worst from")
    for point in points:
        value = point.get(key)
        if value is None or not math.isfinite(value):
            raise NoiseError(f"point without a finite {key}: {point}")
    return max(points, key=lambda point: point[key])
