import math

import numpy as np
import pytest

from budget import loop
from budget import noise
from budget.noise import NoiseError
from budget.tests.test_loop import params as loop_params

FREQ = np.geomspace(1e3, 1e8, 101)


# Integration and jitter

def test_plateau_gives_the_textbook_jitter():
    # -100 dBc/Hz flat from 10 kHz to 50 MHz at 2.45 GHz: sqrt(2 * 1e-10 * 49.99e6) / (2 pi f)
    ssb = np.full_like(FREQ, -100.0)
    expected = math.sqrt(2 * 1e-10 * (50e6 - 10e3)) / (2 * math.pi * 2.45e9)
    assert noise.jitter(FREQ, noise.phase_psd(ssb), 2.45e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(6.49e-12, rel=1e-3)


def test_power_law_integral_is_exact():
    # S = 1e-8 / f^2 integrates to 1e-8 (1/10k - 1/50M)
    psd = 1e-8 / FREQ ** 2
    assert noise.integrate(FREQ, psd) == pytest.approx(1e-8 * (1 / 10e3 - 1 / 50e6), rel=1e-4)


def test_factor_of_two_in_the_spectrum_shows():
    psd = np.full_like(FREQ, 1e-12)
    assert noise.jitter(FREQ, 2 * psd, 2.45e9) / noise.jitter(FREQ, psd, 2.45e9) == pytest.approx(math.sqrt(2))


def test_ssb_and_phase_spectrum_are_inverse():
    assert noise.ssb_dbc(noise.phase_psd(-101.0)) == pytest.approx(-101.0)
    assert noise.phase_psd(-100.0) == pytest.approx(2e-10)


@pytest.mark.parametrize("freq, psd", [
    (np.geomspace(1e5, 1e8, 10), np.ones(10)),           # does not reach 10 kHz
    (np.geomspace(1e3, 1e7, 10), np.ones(10)),           # does not reach 50 MHz
    (FREQ, np.ones(50)),                                 # lengths differ
    (FREQ[::-1], np.ones(101)),                          # falling frequency
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0)),           # garbled
    (FREQ, -np.ones(101)),                               # negative density
])
def test_bad_spectra_fail(freq, psd):
    with pytest.raises(NoiseError):
        noise.jitter(freq, psd, 2.45e9)


def test_worst_in_both_orders_and_refusals():
    points = [{"jitter_s": 1.1e-12, "name": "a"}, {"jitter_s": 1.4e-12, "name": "b"}]
    assert noise.worst(points)["name"] == "b"
    assert noise.worst(points[::-1])["name"] == "b"
    with pytest.raises(NoiseError):
        noise.worst([])
    with pytest.raises(NoiseError):
        noise.worst(points + [{"jitter_s": float("nan")}])


# Periodogram and modulator

def test_periodogram_of_white_noise_has_its_variance_per_hertz():
    rate = 100e6
    samples = np.random.default_rng(3).normal(0, 2.0, 1 << 17)
    freq, psd = noise.periodogram(samples, rate, segment=4096)
    # single-sided white density is 2 sigma^2 / rate
    assert np.median(psd[10:-10]) == pytest.approx(2 * 4.0 / rate, rel=0.05)


def test_periodogram_keeps_a_tone_power():
    rate = 100e6
    time = np.arange(1 << 16) / rate
    tone = 0.3 * np.sin(2 * np.pi * 1.234567e6 * time)
    freq, psd = noise.periodogram(tone, rate, segment=8192)
    assert np.sum(psd) * (freq[1] - freq[0]) == pytest.approx(0.3 ** 2 / 2, rel=0.02)


def test_modulator_phase_of_a_first_order_pattern():
    # ratios alternating 24, 25 around 24.5: the phase walks 0, -pi, 0, -pi ... around its mean
    ratios = np.tile([24.0, 25.0], 500)
    phase, rate = noise.modulator_phase(ratios, 24.5, 100e6)
    assert rate == 100e6
    assert np.ptp(phase) == pytest.approx(np.pi)
    assert np.diff(phase[:3]) == pytest.approx([np.pi, -np.pi])


def test_modulator_with_the_wrong_mean_fails():
    with pytest.raises(NoiseError, match="averages"):
        noise.modulator_phase(np.tile([24.0, 25.0], 500), 24.25, 100e6)
    with pytest.raises(NoiseError):
        noise.modulator_phase([], 24.0, 100e6)


# Pump folding

def test_white_noise_gated_by_a_duty_keeps_duty_of_its_power():
    freq = np.geomspace(1, 1e11, 50)
    folded = noise.folded_current(freq, np.full(50, 1e-22), 0.05, 100e6, harmonics=2000)
    assert folded(np.array([1e5]))[0] == pytest.approx(0.05 * 1e-22, rel=0.01)


def test_slow_noise_gated_by_a_duty_keeps_its_square():
    freq = np.geomspace(1, 1e11, 200)
    psd = 1e-18 * (freq < 1e6) + 1e-30
    folded = noise.folded_current(freq, psd, 0.05, 100e6)
    assert folded(np.array([1e3]))[0] == pytest.approx(0.05 ** 2 * 1e-18, rel=0.01)


def test_folding_refuses_a_bad_duty():
    with pytest.raises(NoiseError):
        noise.folded_current(FREQ, np.ones(101), 1.5, 100e6)


# Loop shaping and sources

def test_shaping_splits_the_spectrum_between_loop_and_oscillator():
    gain = np.array([100.0 + 0j, 1j, 0.01 + 0j])
    flat = np.ones(3)
    out = noise.shaped(FREQ[:3], gain, {"a": ("input", flat), "b": ("oscillator", flat), "c": ("output", flat)})
    assert out["a"] == pytest.approx([(100 / 101) ** 2, 0.5, (0.01 / 1.01) ** 2])
    assert out["b"] == pytest.approx([(1 / 101) ** 2, 0.5, (1 / 1.01) ** 2])
    assert out["a"] + out["b"] == pytest.approx([(100 ** 2 + 1) / 101 ** 2, 1.0, (1 + 1e-4) / 1.01 ** 2])
    assert list(out["c"]) == [1, 1, 1]
    with pytest.raises(NoiseError):
        noise.shaped(FREQ[:3], gain, {"a": ("sideways", flat)})
    with pytest.raises(NoiseError):
        noise.shaped(FREQ[:3], gain, {"a": ("input", flat[:2])})


def test_resistor_noise_far_below_the_poles_is_r3_alone():
    model, _, _ = loop.loop_at(loop_params(), 2.45e9)
    # at 1 Hz C1 blocks R1's noise from vtune, and R3 appears in series
    value = noise.resistor_vtune(np.array([1.0]), model, 27.0)[0]
    assert value == pytest.approx(4 * noise.BOLTZMANN * 300.15 * model.r3, rel=0.01)


def test_oscillator_spectrum_from_a_known_sensitivity():
    # sinusoidal sensitivity of amplitude A: mean square A^2 / 2, mean 0
    phases = 2 * np.pi * np.arange(16) / 16
    sensitivity = 3e11 * np.sin(phases)
    white = np.full(16, 2e-21)
    offsets = np.array([1e6])
    value = noise.oscillator_psd(offsets, sensitivity, white, lambda offset: np.full(16, 1e-15))
    assert value[0] == pytest.approx((3e11 ** 2 / 2) * 2e-21 / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    shifted = noise.oscillator_psd(offsets, sensitivity + 3e10, white, lambda offset: np.full(16, 1e-15))
    flicker = (3e10 * math.sqrt(1e-15)) ** 2 / (2 * np.pi * 1e6) ** 2
    assert shifted[0] - value[0] == pytest.approx(flicker + (3e10) ** 2 * 2e-21 / (2 * np.pi * 1e6) ** 2, rel=1e-6)


# Quadrature path edges

def test_white_edge_jitter_integrates_back():
    # all of the variance lies between 0 and half the edge rate
    freq = np.geomspace(1, 612.5e6, 400)
    psd = noise.edge_psd(freq, 1e-12, 1.225e9, 2.45e9)
    total = noise.integrate(freq, psd, low=1, high=612.5e6)
    assert math.sqrt(total) / (2 * math.pi * 2.45e9) == pytest.approx(1e-12, rel=1e-3)




def test_track_control_noise_to_phase():
    freq = np.array([1e3, 1e6, 1e9])
    control = (freq, np.full(3, (43e-9) ** 2))
    # 43 nV/rtHz through 76 MHz/V is 10.7 Hz^2/Hz of frequency noise, 10.7e-12 rad^2/Hz at 1 MHz
    found = noise.track_psd(np.array([1e6]), control, 76e6)
    assert found[0] == pytest.approx((43e-9 * 76e6) ** 2 / 1e12)
    assert noise.track_psd(np.array([1e6]), control, 152e6)[0] == pytest.approx(4 * found[0])
    assert noise.track_psd(np.array([1e6]), control, -76e6)[0] == pytest.approx(found[0])
    for gain in (0.0, float("nan")):
        with pytest.raises(NoiseError):
            noise.track_psd(np.array([1e6]), control, gain)
    with pytest.raises(NoiseError):
        noise.track_psd(np.array([1e10]), control, 76e6)
