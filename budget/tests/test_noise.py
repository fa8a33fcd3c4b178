import math

import numpy as np
import pytest

from benches import common
from benches import noise as bench
from budget import loop
from budget import noise
from budget.measure import MeasureError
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


def test_real_mash_sequence_is_second_order_shaped(tmp_path):
    sequences = bench.modulator_sequences(tmp_path, fractions=(1234 + 32768,), cycles=1 << 16)
    ratios = sequences[1234 + 32768]
    assert ratios.mean() == pytest.approx(24.5 + 1234 / 65536, abs=1e-4)
    assert ratios.min() >= 23 and ratios.max() <= 26
    phase, rate = noise.modulator_phase(ratios, 24.5 + 1234 / 65536, 100e6)
    freq, psd = noise.periodogram(phase, rate, segment=8192)
    low = np.mean(psd[(freq > 1e6) & (freq < 2e6)])
    high = np.mean(psd[(freq > 10e6) & (freq < 20e6)])
    # the accumulated phase of a MASH 1-1 rises as f^2: about 20 dB a decade
    assert 10 * np.log10(high / low) == pytest.approx(20, abs=4)


def test_missing_sequence_file_fails(tmp_path):
    with pytest.raises(Exception, match="p_sequence"):
        bench.read_sequences(tmp_path / "p_sequence.txt", (1234,), 16)
    (tmp_path / "p_sequence.txt").write_text("1234 8\n1234 x\n")
    with pytest.raises(Exception):
        bench.read_sequences(tmp_path / "p_sequence.txt", (1234,), 2)
    (tmp_path / "p_sequence.txt").write_text("1234 8\n1234 9\n")
    with pytest.raises(Exception, match="expected 3"):
        bench.read_sequences(tmp_path / "p_sequence.txt", (1234,), 3)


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


# Oscillator measurements from waveforms

def sine_with_kicks(kicks, sensitivity, freq=2.45e9, step=2e-12, stop=80e-9, charge=20e-15):
    """Tank waveform whose phase jumps by sensitivity(phase) * charge at each kick."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * freq * time
    offset = 0.0
    for kick in kicks:
        jump = sensitivity(np.mod(2 * np.pi * freq * kick + offset, 2 * np.pi)) * charge
        phase = phase + np.where(time >= kick, jump, 0.0)
        offset += jump
    return time, 0.4 * np.sin(phase), -0.4 * np.sin(phase)


def test_kicks_give_back_a_known_sensitivity():
    def known(x):
        return 3e11 * np.cos(x) + 5e10
    spacing = (bench.KICK_SPACING + 2 / 24) / 2.45e9
    kicks = 5e-9 + np.arange(24) * spacing
    time, outp, outn = sine_with_kicks(kicks, known, stop=kicks[-1] + 6e-9)
    phases, values, period = bench.impulse_sensitivity(time, outp, outn, kicks)
    assert period == pytest.approx(1 / 2.45e9, rel=1e-4)
    assert values == pytest.approx(known(phases), rel=0.02, abs=3e9)
    grid = bench.on_grid(phases, values, 16)
    assert grid == pytest.approx(known(2 * np.pi * np.arange(16) / 16), rel=0.02, abs=3e9)


def test_kicks_of_the_other_sign_flip_the_sensitivity():
    spacing = (bench.KICK_SPACING + 2 / 24) / 2.45e9
    kicks = 5e-9 + np.arange(24) * spacing
    time, outp, outn = sine_with_kicks(kicks, lambda x: -3e11 * np.cos(x), stop=kicks[-1] + 6e-9)
    phases, values, _ = bench.impulse_sensitivity(time, outp, outn, kicks)
    assert values == pytest.approx(-3e11 * np.cos(phases), abs=6e9)


def test_clustered_kicks_and_short_runs_fail():
    with pytest.raises(MeasureError, match="unsampled"):
        bench.on_grid(np.linspace(0, 1, 12), np.ones(12), 16)
    time = np.arange(0, 3e-9, 2e-12)
    with pytest.raises(MeasureError):
        bench.impulse_sensitivity(time, np.sin(2 * np.pi * 2.45e9 * time), 0 * time, [1e-9])


def test_spectrum_file_checks(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{f:.6e} 1e-11\n" for f in np.geomspace(1e3, 1e10, 20)))
    freq, psd = bench.read_spectrum(good)
    assert psd[0] == pytest.approx(1e-22)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 nan\n" * 20)
    for path in (bad, tmp_path / "missing.txt"):
        with pytest.raises(MeasureError):
            bench.read_spectrum(path)


# Deck pieces

def test_instance_maps_ports_by_name_and_refuses_unknown_ones(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp up dn vc1 zero vdd vss\n.ends\n")
    setting = common.Setting("tt", tmp_path, tmp_path / "header.spice", netlist, 1.8, 27)
    nets = {"up": "a", "dn": "b", "vc1": "c", "zero": "c", "vdd": "d", "vss": "0"}
    assert bench.instance(setting, "cp", "xcp", nets) == "xcp a b c c d 0 cp"
    with pytest.raises(common.BenchError, match="zero"):
        bench.instance(setting, "cp", "xcp", {key: value for key, value in nets.items() if key != "zero"})
    with pytest.raises(common.BenchError, match="no cell"):
        bench.instance(setting, "lpf", "xlpf", nets)


def test_bias_points_follow_the_last_cycle():
    time = np.arange(0, 4e-9, 1e-12)
    outp = 1.8 + 0.4 * np.sin(2 * np.pi * 2.5e9 * time)
    outn = 1.8 - 0.4 * np.sin(2 * np.pi * 2.5e9 * time)
    points = bench.bias_points(time, outp, outn, points=4)
    # a rising crossing of outp - outn, then a quarter cycle later the peak
    assert points[0][0] == pytest.approx(1.8, abs=1e-3)
    assert points[1][0] == pytest.approx(2.2, abs=1e-3)
    assert points[3][1] == pytest.approx(2.2, abs=1e-3)
    with pytest.raises(MeasureError):
        bench.bias_points(time, outp, outn, before=0.5e-9)


def test_oscillator_noise_takes_the_larger_low_frequency_coupling():
    freq = np.geomspace(1e3, 1e10, 71)
    flat = (freq, np.full(71, 1e-22))
    weight = 3e11 * np.sin(2 * np.pi * np.arange(16) / 16)
    tail = (freq, 1e-18 * (1e6 / freq))
    result = bench.oscillator_noise(weight, [flat] * 16, 2.45e9, 8e9, tail)
    white = 2 * np.mean(weight ** 2) * 1e-22 / (2 * np.pi * bench.GRID) ** 2
    pushed = 8e9 ** 2 * 1e-18 * (1e6 / bench.GRID) / bench.GRID ** 2
    assert result == pytest.approx(white + pushed, rel=1e-6)
    # a pushing of the other sign gives the same noise, and twice the pushing four times its part
    assert bench.oscillator_noise(weight, [flat] * 16, 2.45e9, -8e9, tail) == pytest.approx(result)
    doubled = bench.oscillator_noise(weight, [flat] * 16, 2.45e9, 16e9, tail)
    assert doubled - white == pytest.approx(4 * pushed, rel=1e-6)
    with pytest.raises(MeasureError):
        bench.oscillator_noise(weight, [flat] * 16, 2.45e9, float("nan"), tail)
    with pytest.raises(MeasureError):
        bench.oscillator_noise(weight, [flat] * 8, 2.45e9, 8e9, tail)


def test_frequency_before_a_time():
    time = np.arange(0, 20e-9, 1e-12)
    wave = np.sin(2 * np.pi * 2.4e9 * time)
    assert bench.frequency(time, wave, 15e-9) == pytest.approx(2.4e9, rel=1e-5)
    with pytest.raises(MeasureError):
        bench.frequency(time, wave, 2e-9)


def test_tail_node_is_found_in_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt xcp outp outn ibias vdd vss\n"
                       "XM1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64\n"
                       "XM3 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=1\n+ W=200\n"
                       "XM4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8\n.ends\n")
    setting = common.Setting("tt", tmp_path, tmp_path / "header.spice", netlist, 1.8, 27)
    assert bench.tail_node(setting, "xvco") == "xvco.xcore.tail"
    netlist.write_text(".subckt xcp outp outn ibias vdd vss\n.ends\n")
    with pytest.raises(common.BenchError):
        bench.tail_node(setting, "xvco")


# Quadrature path edges

def ramp_clock(time, rises, period, edge=50e-12, vdd=1.8):
    """Clock with linear edges, rising at each of rises and falling half a period later."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                    (rise + period / 2 - edge / 2, vdd), (rise + period / 2 + edge / 2, 0.0)]
    points, levels = zip(*corners)
    return np.interp(time, points, levels)


def test_edge_weight_of_a_linear_ramp():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.clip((time - 400e-12) / 100e-12, 0, 1) * 1.8
    # 10% to 50% of the swing is 40 ps at 18 V/ns on 10 fF, so 40 ps / (180 uA)^2
    assert bench.edge_weight(time, wave, 450e-12, 10e-15) == pytest.approx(40e-12 / 180e-6 ** 2, rel=0.05)
    falling = 1.8 - wave
    assert bench.edge_weight(time, falling, 450e-12, 10e-15) == pytest.approx(40e-12 / 180e-6 ** 2, rel=0.05)
    assert bench.edge_weight(time, wave, 450e-12, 20e-15) == pytest.approx(40e-12 / 360e-6 ** 2, rel=0.05)
    with pytest.raises(MeasureError):
        bench.edge_weight(time, wave, 2e-9, 10e-15)


def test_edge_instants_pick_the_last_crossing_before_ph0():
    time = np.arange(0, 5e-9, 1e-12)
    period = 0.8e-9
    rises = 0.3e-9 + period * np.arange(6)
    waves = {"v(ph0)": ramp_clock(time, rises, period),
             "v(a)": ramp_clock(time, rises - 100e-12, period),
             "v(b)": 0.9 + 0.1 * np.sin(2 * np.pi * 2.5e9 * time)}
    instants = bench.edge_instants(time, waves)
    assert set(instants) == {"ph0", "a"}
    assert instants["ph0"][0] == pytest.approx(rises[1], abs=2e-12)
    assert instants["a"][0] == pytest.approx(rises[1] - 100e-12, abs=2e-12)
    assert instants["a"][1] == pytest.approx(1.8)
    with pytest.raises(MeasureError):
        bench.edge_instants(time, {"v(ph0)": np.zeros_like(time)})


def test_white_edge_jitter_integrates_back():
    # all of the variance lies between 0 and half the edge rate
    freq = np.geomspace(1, 612.5e6, 400)
    psd = noise.edge_psd(freq, 1e-12, 1.225e9, 2.45e9)
    total = noise.integrate(freq, psd, low=1, high=612.5e6)
    assert math.sqrt(total) / (2 * math.pi * 2.45e9) == pytest.approx(1e-12, rel=1e-3)


def test_capacitance_file(tmp_path):
    path = tmp_path / "cap.txt"
    path.write_text(" 1.0e9 -1.0e-3 -6.283185307179587e-03\n")
    assert bench.read_capacitance(path) == pytest.approx(1e-12)
    path.write_text(" 1.0e9 -1.0e-3\n")
    with pytest.raises(MeasureError):
        bench.read_capacitance(path)
    with pytest.raises(MeasureError):
        bench.read_capacitance(tmp_path / "missing.txt")


def test_cell_nodes_of_devices_and_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qbuf in out vdd vss\n"
                       "XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15\n+ W=3.1\n"
                       "XR1 mid out vss sky130_fd_pr__res_high_po_0p35 L=5\n"
                       "C1 mid vss 2f m=1\n.ends\n")
    setting = common.Setting("tt", tmp_path, tmp_path / "header.spice", netlist, 1.8, 27)
    ports, nodes = bench.cell_nodes(setting, "qbuf")
    assert ports == ["in", "out", "vdd", "vss"]
    assert nodes == ["mid", "in", "vdd", "out", "vss"]


def test_edge_weight_skips_a_lingering_start():
    time = np.arange(0, 1e-9, 1e-12)
    # 1 mV/ps creep from 0.1 to 0.3 V, then a driven 18 V/ns edge
    creep = np.clip((time - 200e-12) * 1e9, 0, 0.2) + 0.0
    edge = np.clip((time - 400e-12) / 100e-12, 0, 1) * 1.6
    wave = creep + edge
    lingering = bench.edge_weight(time, wave, 455e-12, 10e-15)
    assert lingering == pytest.approx(55e-12 / 160e-6 ** 2, rel=0.15)
