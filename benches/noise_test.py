"""Tests of the noise bench's measurements and deck pieces on signals and netlists with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from benches import noise as bench  # noqa: E402
from budget import noise  # noqa: E402
from budget.measure import MeasureError  # noqa: E402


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


def cells(tmp_path, text):
    """A tt setting whose cells' netlist holds text."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return common.Setting("tt", tmp_path, tmp_path / "header.spice", netlist, 1.8, 27)


def test_tail_node_is_found_in_the_core(tmp_path):
    setting = cells(tmp_path, ".subckt xcp outp outn ibias vdd vss\n"
                              "XM1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64\n"
                              "XM3 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=1\n+ W=200\n"
                              "XM4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=8\n.ends\n")
    assert bench.tail_node(setting, "xvco") == "xvco.xcore.tail"
    setting.netlist.write_text(".subckt xcp outp outn ibias vdd vss\n.ends\n")
    with pytest.raises(common.BenchError):
        bench.tail_node(setting, "xvco")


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
    setting = cells(tmp_path, ".subckt qbuf in out vdd vss\n"
                              "XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15\n+ W=3.1\n"
                              "XR1 mid out vss sky130_fd_pr__res_high_po_0p35 L=5\n"
                              "C1 mid vss 2f m=1\n.ends\n")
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


# Track

TANKCAP = """.subckt tankcap outp outn b3 b2 b1 b0 vtune vtrk vdd vss
XCtrp0 outp gtp0 sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1 m=1
XMtrp0 vtrk gtp0 vtrk vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=56 nf=4
XRtrp0 vr gtp0 vss sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1
XMtrn0 vtrk gtn0 vtrk vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=56 nf=4
XMtrp1 vtrk
+ gtp1 vtrk vss sky130_fd_pr__nfet_01v8_lvt L=1 W=78 nf=8
XMtrn1 vtrk gtn1 vtrk vss sky130_fd_pr__nfet_01v8_lvt L=1 W=78 nf=8
XMv1 vtune gv vtune vss sky130_fd_pr__nfet_01v8 L=0.5 W=100
.ends
"""


def test_section_gates_pair_each_subsection(tmp_path):
    setting = cells(tmp_path, TANKCAP)
    assert bench.section_gates(setting) == {0: ["xvco.xtank.gtp0", "xvco.xtank.gtn0"],
                                            1: ["xvco.xtank.gtp1", "xvco.xtank.gtn1"]}
    setting.netlist.write_text(TANKCAP.replace("XMtrn1 vtrk gtn1", "XMv2 vtrk gtn1"))
    with pytest.raises(common.BenchError):
        bench.section_gates(setting)
    setting.netlist.write_text(TANKCAP.replace("gtp0 vtrk vss", "vtune vtrk vss"))
    with pytest.raises(common.BenchError):
        bench.section_gates(setting)


def test_track_deck_senses_each_subsection_with_the_cell_at_mid_code(tmp_path):
    track = (".subckt track zero code[5] code[4] code[3] code[2] code[1] code[0] hold high low vtrk vdd vss\n"
             "R1 zero vtrk 1k\n.ends\n")
    bias = ".subckt bias en tail_en itail ibuf vdd vss\n.ends\n"
    setting = cells(tmp_path, TANKCAP + track + bias)
    path, outputs = bench.track_deck(setting, tmp_path, 7, 1.046)
    text = path.read_text()
    assert outputs == ["track_0.txt", "track_1.txt"]
    assert "v = v(vtrk) - 0.5 * (v(xvco.xtank.gtp1) + v(xvco.xtank.gtn1))" in text
    assert "xtrack zero c5 c4 c3 c2 c1 c0 0 high low vtrk vdd 0 track" in text
    # code 32 is code[5] alone
    assert "vc5 c5 0 1.8" in text and "vc4 c4 0 0" in text and "vc0 c0 0 0" in text
    assert "noise v(section1) vin" in text and "setplot noise3" in text


def test_track_output_keeps_the_noisier_subsection_in_either_order():
    freq = bench.GRID
    gain = 4e5 / (1j * freq)
    quiet = (freq, np.full(freq.size, 1e-15))
    loud = (freq, np.full(freq.size, 4e-15))
    for spectra in ((quiet, loud), (loud, quiet)):
        found = bench.track_output(gain, 76e6, list(spectra))
        assert found == pytest.approx(np.abs(1 / (1 + gain)) ** 2 * 4e-15 * 76e6 ** 2 / freq ** 2)
    with pytest.raises(noise.NoiseError):
        bench.track_output(gain, 76e6, [])
