import numpy as np
import pytest

from benches import oscillator as osc


def sine(freq, stop=2.5e-9, step=2.5e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


# Frequency

def test_frequency_of_a_sine():
    time, value = sine(2.45e9)
    assert osc.frequency(time, value) == pytest.approx(2.45e9, rel=1e-5)
    time, value = sine(1.225e9, stop=5e-9)
    assert osc.frequency(time, value) == pytest.approx(1.225e9, rel=1e-5)


def test_crossings_are_the_rising_ones():
    time, value = sine(1e9, stop=3.2e-9, phase=0.3)
    edges = osc.rising_crossings(time, value)
    expected = (np.arange(1, 4) - 0.3 / (2 * np.pi)) * 1e-9
    assert edges == pytest.approx(expected, abs=1e-14)
    falling = osc.rising_crossings(time, -value)
    assert falling[0] == pytest.approx(expected[0] - 0.5e-9, abs=1e-14)


def test_frequency_fails_without_enough_edges_or_on_bad_input():
    time, value = sine(2.45e9, stop=1.2e-9)
    with pytest.raises(osc.MeasureError):
        osc.frequency(time, value)
    time, value = sine(2.45e9)
    with pytest.raises(osc.MeasureError):
        osc.frequency(time, np.zeros_like(value))
    with pytest.raises(osc.MeasureError):
        osc.frequency(time[:-1], value)
    value[100] = np.nan
    with pytest.raises(osc.MeasureError):
        osc.frequency(time, value)


def test_frequency_fails_while_still_moving():
    time = np.arange(0, 2.5e-9, 2.5e-12)
    chirp = np.sin(2 * np.pi * (2.40e9 * time + 0.5 * 4e16 * time ** 2))
    with pytest.raises(osc.MeasureError, match="not settled"):
        osc.frequency(time, chirp)


def test_half_swing():
    _, value = sine(2e9)
    assert osc.half_swing(0.7 * value + 1.8) == pytest.approx(0.7, rel=1e-3)


def test_trap_correction_undoes_the_phase_error():
    step = 5e-12
    true = 2.45e9
    # trap turns a tank at w into one at (2 / h) atan(w h / 2)
    read = np.arctan(np.pi * true * step) / (np.pi * step)
    assert true - read == pytest.approx(1.2e6, rel=0.05)
    assert osc.trap_corrected(read, step) == pytest.approx(true, rel=1e-9)
    assert osc.trap_corrected(read, 2.5e-12) < true
    for bad in (0.0, -2.4e9, 1e11):
        with pytest.raises(osc.MeasureError):
            osc.trap_corrected(bad, step)


# Stress

def test_stress_takes_absolute_gate_source_and_gate_drain():
    time = np.linspace(0, 1e-9, 101)
    waves = {"g": 0.5 * np.sin(2 * np.pi * 2e9 * time), "d": np.full(101, 1.2), "s": np.full(101, -1.6),
             "0": np.zeros(101)}
    assert osc.stress(waves, [("m1", "d", "g", "0")])[0] == pytest.approx(1.7, abs=1e-3)
    assert osc.stress(waves, [("m1", "0", "g", "s")])[0] == pytest.approx(2.1, abs=1e-3)


def test_stress_picks_the_worst_device_in_either_order():
    waves = {"a": np.array([0.0, 1.9]), "b": np.array([0.0, 0.0]), "c": np.array([0.0, -1.0])}
    devices = [("low", "b", "c", "b"), ("high", "b", "a", "b")]
    assert osc.stress(waves, devices) == (pytest.approx(1.9), "high")
    assert osc.stress(waves, devices[::-1]) == (pytest.approx(1.9), "high")


def test_stress_fails_on_missing_node_bad_value_or_no_device():
    with pytest.raises(osc.MeasureError):
        osc.stress({"a": np.zeros(3)}, [("m1", "a", "missing", "a")])
    with pytest.raises(osc.MeasureError):
        osc.stress({"a": np.zeros(3), "b": np.array([0.0, np.nan, 0.0])}, [("m1", "a", "b", "a")])
    with pytest.raises(osc.MeasureError):
        osc.stress({"a": np.zeros(3)}, [])


def result(band, vtune, value, gated=False):
    return {"point": osc.Point(band, vtune, gated), "stress_v": value}


def test_stress_table_leaves_out_held_runs_below_the_threshold():
    runs = [result(0, 0.0, 2.2), result(0, 0.3, 1.90), result(15, 1.8, 1.93), result(0, 0.1, 1.2, gated=True)]
    for order in (runs, runs[::-1]):
        worst, ungated = osc.stress_table(order, 0.25)
        assert worst["stress_v"] == pytest.approx(1.93) and ungated["stress_v"] == pytest.approx(2.2)
    worst, _ = osc.stress_table(runs[:2] + [result(0, 0.1, 1.95, gated=True)], 0.25)
    assert worst["stress_v"] == pytest.approx(1.95) and worst["point"].gated
    with pytest.raises(osc.MeasureError):
        osc.stress_table([result(0, 0.0, 2.2)], 0.25)


# Tuning figures

def linear_table(vtune, centres, gain):
    return [[centre + gain * (v - 0.85) for v in vtune] for centre in centres]


def test_spans_use_the_window_only():
    vtune = [0.0, 0.4, 0.85, 1.3, 1.8]
    spans = osc.band_spans(vtune, linear_table(vtune, [2.5e9], 50e6))
    assert spans[0] == pytest.approx((2.5e9 - 22.5e6, 2.5e9 + 22.5e6))
    with pytest.raises(osc.MeasureError):
        osc.band_spans([0.0, 0.85, 1.8], linear_table([0.0, 0.85, 1.8], [2.5e9], 50e6))


def test_coverage_takes_the_part_that_holds_the_target():
    spans = [(2.50e9, 2.60e9), (2.42e9, 2.52e9), (2.30e9, 2.40e9)]
    assert osc.coverage(spans) == pytest.approx((2.42e9, 2.60e9))
    assert osc.coverage(spans[::-1]) == pytest.approx((2.42e9, 2.60e9))
    with pytest.raises(osc.MeasureError):
        osc.coverage([(2.30e9, 2.44e9), (2.46e9, 2.60e9)])


def test_overlaps_share_of_the_narrower_band():
    spans = [(2.50e9, 2.54e9), (2.48e9, 2.52e9), (2.40e9, 2.50e9)]
    assert osc.overlaps(spans) == pytest.approx([50.0, 50.0])
    spans = [(2.50e9, 2.54e9), (2.49e9, 2.52e9), (2.45e9, 2.50e9)]
    assert min(osc.overlaps(spans)) == pytest.approx(100 * 0.01 / 0.03)
    assert min(osc.overlaps(spans[::-1])) == pytest.approx(100 * 0.01 / 0.03)
    assert osc.overlaps([(2.5e9, 2.54e9), (2.40e9, 2.48e9)])[0] == pytest.approx(-50.0)
    with pytest.raises(osc.MeasureError):
        osc.overlaps([(2.5e9, 2.5e9), (2.4e9, 2.5e9)])


def test_target_band_nearest_the_preset():
    vtune = [0.0, 0.4, 0.85, 1.3, 1.8]
    table = linear_table(vtune, [2.47e9, 2.455e9, 2.44e9], 50e6)
    band, point = osc.target_band(vtune, table)
    assert band == 1 and point == pytest.approx(0.75)
    band, point = osc.target_band(vtune, table[::-1])
    assert band == 1 and point == pytest.approx(0.75)
    with pytest.raises(osc.MeasureError):
        osc.target_band(vtune, linear_table(vtune, [2.6e9], 50e6))


def test_crossing_outside_the_window_is_ignored():
    vtune = [0.0, 0.4, 0.85, 1.3, 1.8]
    assert osc.crossing_vtune(vtune, linear_table(vtune, [2.48e9], 50e6)[0]) is None


def test_nearest_bands_for_the_three_targets():
    vtune = [0.4, 0.85, 1.3]
    centres = [2.70e9 - 25e6 * code for code in range(16)]
    table = linear_table(vtune, centres, 50e6)
    # 2.50 GHz in band 8 at 0.85 V, 2.45 in band 10, 2.40 in band 12
    assert osc.nearest_bands(vtune, table) == [8, 10, 12]
    assert osc.nearest_bands(vtune, table[::-1]) == [3, 5, 7]
    # a target no band reaches takes the band nearest it at the preset
    assert osc.nearest_bands(vtune, table, (2.0e9,)) == [15]


def test_slope_sign_and_step():
    assert osc.slope(2.4475e9, 2.4525e9, 0.05) == pytest.approx(50e6)
    assert osc.slope(2.4525e9, 2.4475e9, 0.05) == pytest.approx(-50e6)
    with pytest.raises(osc.MeasureError):
        osc.slope(1.0, 2.0, 0.0)


GRID = [0.3, 0.4, 0.6, 0.85, 1.1, 1.3, 1.8]


def curve(code, point):
    # a bent curve: 40 MHz/V below the preset and 60 above, each band 30 MHz apart
    base = 2.7e9 - 30e6 * code
    return base + (40e6 if point < 0.85 else 60e6) * (point - 0.85)


def test_shape_keeps_runs_and_fills_the_rest_from_the_full_band():
    measured = {(code, point): curve(code, point) for code in range(16) for point in osc.CORE_V}
    measured.update({(5, point): curve(5, point) for point in GRID})
    # band 12 tunes twice as far as band 5 on both sides
    for point in osc.CORE_V:
        measured[12, point] = curve(12, 0.85) + 2 * (curve(12, point) - curve(12, 0.85))
    table = osc.shaped(GRID, measured, [5])
    assert table[3][GRID.index(0.4)] == measured[3, 0.4]
    assert table[3][GRID.index(1.1)] == pytest.approx(curve(3, 1.1))
    assert table[3][GRID.index(0.3)] == pytest.approx(curve(3, 0.3))
    assert table[12][GRID.index(0.6)] == pytest.approx(curve(12, 0.85) - 2 * 40e6 * 0.25)
    assert table[12][GRID.index(1.8)] == pytest.approx(curve(12, 0.85) + 2 * 60e6 * 0.95)


def test_shape_takes_the_nearest_full_band_either_way():
    measured = {(code, point): curve(code, point) for code in range(16) for point in osc.CORE_V}
    for point in GRID:
        measured[2, point] = curve(2, point)
        measured[9, point] = curve(9, 0.85) + 3 * (curve(9, point) - curve(9, 0.85))
    for point in osc.CORE_V:
        measured[9, point] = curve(9, 0.85) + 3 * (curve(9, point) - curve(9, 0.85))
    for full in ([2, 9], [9, 2]):
        table = osc.shaped(GRID, measured, full)
        assert table[4][GRID.index(1.8)] == pytest.approx(curve(4, 1.8))
        assert table[7][GRID.index(1.8)] == pytest.approx(curve(7, 1.8))


def test_shape_fails_on_missing_runs_or_a_flat_band():
    measured = {(code, point): curve(code, point) for code in range(16) for point in osc.CORE_V}
    with pytest.raises(osc.MeasureError):
        osc.shaped(GRID, measured, [])
    with pytest.raises(osc.MeasureError, match="lacks"):
        osc.shaped(GRID, measured, [5])
    measured.update({(5, point): curve(5, point) for point in GRID})
    del measured[7, 1.3]
    with pytest.raises(osc.MeasureError, match="band 7"):
        osc.shaped(GRID, measured, [5])
    measured[7, 1.3] = curve(7, 1.3)
    for point in GRID:
        measured[5, point] = 2.5e9
    with pytest.raises(osc.MeasureError, match="does not tune"):
        osc.shaped(GRID, measured, [5])


def test_probe_kick_scales_with_the_swing():
    assert osc.probe_kick(0.4, 0.5) == pytest.approx(25e-3)
    assert osc.probe_kick(0.5, 0.4) == pytest.approx(16e-3)
    for start, final in ((0.4, 0.1), (0.1, 0.4), (0.0, 0.4)):
        with pytest.raises((osc.MeasureError, ZeroDivisionError)):
            osc.probe_kick(start, final)


def test_band_drift_is_hot_less_cold():
    assert osc.band_drift({-40.0: 2.4623e9, 125.0: 2.4361e9}) == pytest.approx(-26.2e6, abs=1.0)
    assert osc.band_drift({125.0: 2.4623e9, -40.0: 2.4361e9, 27.0: 2.45e9}) == pytest.approx(26.2e6, abs=1.0)


def test_band_drift_fails_on_a_missing_or_bad_run():
    with pytest.raises(osc.MeasureError, match="125"):
        osc.band_drift({-40.0: 2.46e9, 27.0: 2.45e9})
    for bad in (float("nan"), 0.0, -2.44e9, "2.44e9", None):
        with pytest.raises(osc.MeasureError):
            osc.band_drift({-40.0: 2.46e9, 125.0: bad})


HEADER = "* tt\n.param mismatch_factor=1\n.include /pdk/models_fet.spice\n.temp 27\n.param vdd=1.8\n"


def test_header_moves_only_the_temperature():
    moved = osc.header_at(HEADER, -40.0)
    assert moved.splitlines() == ["* tt", ".param mismatch_factor=1", ".include /pdk/models_fet.spice", ".temp -40",
                                  ".param vdd=1.8"]
    assert ".temp 125\n" in osc.header_at(HEADER.replace(".temp 27", ".TEMP  27"), 125.0)


def test_header_without_one_temperature_line_fails():
    with pytest.raises(osc.MeasureError):
        osc.header_at(HEADER.replace(".temp 27\n", ""), 125.0)
    with pytest.raises(osc.MeasureError):
        osc.header_at(HEADER + ".temp 125\n", -40.0)


# Files

def write_raw(path, names, data, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points if points is not None else len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(data, "<f8").tobytes())


def test_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.0, 2.0], [1e-12, 1.5, 2.5], [2e-12, 1.2, 2.2]])
    write_raw(tmp_path / "a.raw", ["time", "v(outp)", "v(xosc.xvco.xtank.gp0)"], data)
    waves = osc.waveforms(tmp_path / "a.raw")
    assert waves["outp"] == pytest.approx([1.0, 1.5, 1.2])
    assert waves["xosc.xvco.xtank.gp0"] == pytest.approx([2.0, 2.5, 2.2])
    assert waves["0"] == pytest.approx([0.0, 0.0, 0.0])


def test_raw_fails_when_short_missing_or_text(tmp_path):
    data = np.array([[0.0, 1.0], [1e-12, 1.5], [2e-12, 1.2]])
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], data, points=4)
    with pytest.raises(osc.MeasureError):
        osc.read_raw(tmp_path / "short.raw")
    with pytest.raises(osc.MeasureError):
        osc.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 0.0\n")
    with pytest.raises(osc.MeasureError):
        osc.read_raw(tmp_path / "text.raw")


def test_capacitance_line(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("vtune_cap_f = 3.709e-13\n")
    assert osc.capacitance(log) == pytest.approx(3.709e-13)
    log.write_text("vtune_cap_f = -3.709e-13\n")
    assert osc.capacitance(log) == pytest.approx(3.709e-13)
    for text in ("no value here\n", "vtune_cap_f = 3.7e-13\nvtune_cap_f = 3.7e-13\n", "vtune_cap_f = 3.7e-7\n",
                 "vtune_cap_f = nothing\n"):
        log.write_text(text)
        with pytest.raises(osc.MeasureError):
            osc.capacitance(log)
    with pytest.raises(OSError):
        osc.capacitance(tmp_path / "none.log")


# Netlist and deck

NETLIST = """
.subckt inner a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2 * W'
XM2 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
M3 vdd a b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
.ends
.subckt vco p n vdd vss
xi p n vdd vss inner
.ends
.subckt other p n vdd vss
xi p n vdd vss inner
.ends
"""


def test_flatten_keeps_thin_oxide_devices_of_stressed_cells():
    cells = osc.subcircuits(NETLIST)
    found = osc.flatten(cells, "vco", "xvco", ["outp", "outn", "vdd", "0"], [], [])
    assert found == [("xvco.xi.xm1", "outp", "outn", "0"), ("xvco.xi.m3", "vdd", "outp", "outn")]
    assert osc.flatten(cells, "other", "xo", ["outp", "outn", "vdd", "0"], [], []) == []
    with pytest.raises(osc.common.BenchError):
        osc.flatten(cells, "vco", "xvco", ["outp", "vdd", "0"], [], [])


def test_copies_carry_the_real_loads_and_the_gating():
    for text in (osc.COPY_HELD, osc.COPY_GATED):
        assert text.count("sky130_fd_sc_hd__clkinv_8") == 4 and text.count(" 40f") == 4
        assert " div23" in text and " qgen" in text and " bias" in text
    assert "vsense" in osc.COPY_GATED and "vsense" not in osc.COPY_HELD
    assert "xbias en vdd " in osc.COPY_HELD and "xbias en tail_en " in osc.COPY_GATED


class Setting:
    vdd = 1.8


def test_deck_runs_each_point_from_a_reset():
    runs = [(osc.Point(3, 0.4), 21e-3), (osc.Point(12, 1.3, vtrk=0.0), 23e-3)]
    text = osc.deck_text(Setting(), [".include h"], "d", runs, ["outp", "outn"], 4.5e-9, 2e-9, osc.Point(8, 0.85))
    assert text.count("reset") == 2 and "write d_001.raw" in text
    assert "alter vb1 dc = 1.8" in text and "alter vb3 dc = 1.8" in text and "alter vtune dc = 1.3000" in text
    assert "[ 0 0.023 10p" in text and "xosc outp outn vtune vtrk b3 b2 b1 b0 en vdd osc_held" in text
    first, second = text.split("reset")[1:]
    assert "alter vtrack_dac dc = 0.9000" in first and "alter vtrack_dac dc = 0.0000" in second
    assert text.index("ac lin") < text.index("reset")
    with pytest.raises(osc.common.BenchError):
        osc.deck_text(Setting(), [], "d", [(osc.Point(0, 0.0, True), 0.0), (osc.Point(0, 0.4), 0.02)], [], 1e-9, 0)


# Tracking section

def test_track_range_reads_both_ways_from_mid_code():
    ends = (0.0, 0.9, 1.771875)
    up, down = osc.track_range({0.0: 2400e6, 0.9: 2440e6, 1.771875: 2475e6}, *ends)
    assert up == pytest.approx(35e6) and down == pytest.approx(40e6)
    up, down = osc.track_range({0.0: 2405e6, 0.9: 2440e6, 1.771875: 2480e6}, *ends)
    assert up == pytest.approx(40e6) and down == pytest.approx(35e6)


def test_track_range_keeps_the_sign_of_a_falling_section():
    up, down = osc.track_range({0.0: 2475e6, 0.9: 2440e6, 1.771875: 2400e6}, 0.0, 0.9, 1.771875)
    assert up == pytest.approx(-40e6) and down == pytest.approx(-35e6)


def test_track_range_fails_on_a_missing_or_garbled_run():
    ends = (0.0, 0.9, 1.771875)
    with pytest.raises(osc.MeasureError, match="vtrk 1.77"):
        osc.track_range({0.0: 2400e6, 0.9: 2440e6}, *ends)
    for bad in (float("nan"), 0.0, -2.4e9, "2.44e9", None, True):
        with pytest.raises(osc.MeasureError):
            osc.track_range({0.0: 2400e6, 0.9: bad, 1.771875: 2475e6}, *ends)


def section(amplitude=40e6, centre=1.15, width=0.5, vdd=1.8, codes=osc.STEEP_CODES):
    """A tanh section whose steepest gain is amplitude / width at vtrk centre."""
    return {vdd * code / osc.DAC_STEPS: 2.45e9 + amplitude * np.tanh((vdd * code / osc.DAC_STEPS - centre) / width)
            for code in codes}


def test_steepest_gain_finds_the_peak_between_points():
    gain, (low, high) = osc.steepest_gain(section())
    assert gain == pytest.approx(80e6, rel=0.01)
    assert low <= 1.15 <= high and high - low == pytest.approx(2 * 1.8 / 64)
    # the parabola adds what the segment's mean slope misses at a sharp peak
    sharp, _ = osc.steepest_gain(section(amplitude=16e6, width=0.1))
    assert sharp == pytest.approx(160e6, rel=0.03)


def test_steepest_gain_follows_a_factor_of_two_and_the_sign():
    assert osc.steepest_gain(section(amplitude=80e6))[0] == pytest.approx(160e6, rel=0.01)
    falling, (low, high) = osc.steepest_gain(section(amplitude=-40e6))
    assert falling == pytest.approx(-80e6, rel=0.01)
    assert low <= 1.15 <= high


def test_steepest_gain_takes_the_steeper_of_two_stretches_either_way():
    for first, second in ((0.6, 1.3), (1.3, 0.6)):
        freq = {vtrk: value + 20e6 * np.tanh((vtrk - second) / 0.1)
                for vtrk, value in section(amplitude=10e6, centre=first, width=0.1).items()}
        gain, (low, high) = osc.steepest_gain(freq)
        assert gain == pytest.approx(200e6, rel=0.05)
        assert low <= second <= high


def test_steepest_gain_fails_on_too_few_or_garbled_runs():
    with pytest.raises(osc.MeasureError):
        osc.steepest_gain({0.0: 2.40e9, 0.9: 2.44e9})
    for bad in (float("nan"), 0.0, -2.4e9):
        freq = section()
        freq[0.9] = bad
        with pytest.raises(osc.MeasureError):
            osc.steepest_gain(freq)
    with pytest.raises(osc.MeasureError):
        osc.steepest_gain({0.0: 2.44e9, 0.9: 2.44e9, 1.8: 2.44e9})


def test_points_of_reads_band_and_vtune():
    assert osc.points_of(["7:0.93", "15:0.4"]) == [(7, 0.93), (15, 0.4)]
    with pytest.raises(SystemExit):
        osc.points_of(["7-0.93"])


def test_a_run_without_a_frequency_fails():
    assert osc.oscillating({"point": osc.Point(3, 0.4), "freq_hz": 2.5e9}) == 2.5e9
    with pytest.raises(osc.MeasureError, match="band 3 at 0.400 V: not settled"):
        osc.oscillating({"point": osc.Point(3, 0.4), "freq_error": "not settled"})
