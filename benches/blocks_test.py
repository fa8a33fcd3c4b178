"""Tests of the blocks bench's own arithmetic: the table look-up, the model fit and the start figures."""

import math

import pytest

from benches import blocks
from benches.common import BenchError

GRID = [0.4, 0.85, 1.3]


def tuned():
    # band b runs 2.6 GHz - 20 MHz b at 0.4 V and rises 100 MHz/V
    table = [[2.6e9 - 20e6 * band + 100e6 * (v - 0.4) for v in GRID] for band in range(16)]
    return {"vtune_v": GRID, "freq_hz": table, "band": 7, "vtune": 0.9, "amplitude_v": 0.35}


def fitted(offsets=(1e-12, 3e-12, 9e-12)):
    pump = {"icp_up_a": 100e-6, "icp_dn_a": 98e-6, "reset_pulse_s": 450e-12, "flag_lag_s": 1.6e-9,
            "flag_lead_s": 1.2e-9, "offset_vc1_v": GRID, "offset_table_s": list(offsets)}
    filtered = {"r1_ohm": 13e3, "c1_f": 120e-12, "c2_f": 7e-12, "r3_ohm": 8e3, "c3_f": 2.07e-12,
                "sample_start_s": 5.2e-9, "sample_stop_s": 9.8e-9, "preset_v": 0.85, "preset_tau_s": 0.4e-6,
                "clamp_v": 0.31, "switch_charge_c": 0.4e-15}
    return {"pump": pump, "filter": filtered}


def small():
    return {"bias": {"settle_s": 2.05e-6}, "divider": {"fb_delay_s": 1.1e-9},
            "sense": {"tail_on_v": 0.496, "tail_off_v": 0.223, "vtok_low_v": 0.752, "vtok_high_v": 0.951}}


def test_table_frequency_interpolates_the_band_row():
    # band 3 at 0.625 V: 2.6 GHz - 60 MHz + 22.5 MHz
    assert blocks.table_frequency(tuned(), 3, 0.625) == pytest.approx(2.5625e9)
    # a higher band is lower in frequency, not higher
    assert blocks.table_frequency(tuned(), 4, 0.85) < blocks.table_frequency(tuned(), 3, 0.85)


def test_fit_takes_the_still_load_out_of_c3_and_keeps_the_swinging_load():
    params = blocks.fit(1.8, tuned(), (305e-15, 318e-15), fitted(), small())
    assert params["filter"]["c3_f"] == pytest.approx(2.07e-12 - 318e-15)
    assert params["oscillator"]["vtune_cap_f"] == pytest.approx(305e-15)
    assert params["filter"]["r3_ohm"] == 8e3


def test_fit_reads_the_offset_at_the_preset_in_either_order_of_the_table():
    rising = blocks.fit(1.8, tuned(), (0.3e-12, 0.3e-12), fitted((1e-12, 3e-12, 9e-12)), small())
    falling = blocks.fit(1.8, tuned(), (0.3e-12, 0.3e-12), fitted((9e-12, -3e-12, 1e-12)), small())
    assert rising["pump"]["offset_s"] == pytest.approx(3e-12)
    assert falling["pump"]["offset_s"] == pytest.approx(-3e-12)


def test_fit_fails_when_the_still_load_exceeds_c3():
    with pytest.raises(BenchError):
        blocks.fit(1.8, tuned(), (1e-12, 2.5e-12), fitted(), small())


def test_fit_fails_on_a_missing_or_garbled_input():
    broken = small()
    del broken["sense"]["vtok_high_v"]
    with pytest.raises(BenchError, match="vtok_high_v"):
        blocks.fit(1.8, tuned(), (0.3e-12, 0.3e-12), fitted(), broken)
    garbled = fitted()
    garbled["filter"]["r1_ohm"] = float("nan")
    with pytest.raises(BenchError):
        blocks.fit(1.8, tuned(), (0.3e-12, 0.3e-12), garbled, small())


def test_start_figures_give_the_preset_arrival_within_10_mv():
    params = {"sense": {"tail_on_v": 0.496}, "filter": {"preset_tau_s": 0.4e-6, "preset_v": 0.85, "clamp_v": 0.31}}
    found = blocks.start_figures(params)
    assert found["preset_arrival_us"] == pytest.approx(0.4 * math.log(85))
    assert found["tail_on_v"] == 0.496
    assert found["clamp_v"] == 0.31


# Track code step

def track_params(kvco=50e6):
    grid = [round(0.1 * step, 1) for step in range(19)]
    table = [[2.6e9 - 25e6 * band + kvco * (v - 0.85) for v in grid] for band in range(16)]
    return {"oscillator": {"vtune_v": grid, "freq_hz": table, "vtune_cap_f": 3.2e-13},
            "pump": {"icp_up_a": 98e-6, "icp_dn_a": 98e-6},
            "filter": {"r1_ohm": 13e3, "c1_f": 120e-12, "c2_f": 7e-12, "r3_ohm": 8e3, "c3_f": 1.75e-12,
                       "sample_start_s": 5.1e-9, "sample_stop_s": 10.05e-9}}


def cell(tau=500e-6):
    return {"step_v": 28e-3, "tau_s": tau, "low_rise_v": 0.49, "high_rise_v": 1.12}


def test_track_step_of_a_slow_filter_gives_the_hand_figure():
    found, cases = blocks.track_step(track_params(), {2.45e9: 7}, cell(), 76e6)
    # T Ctot (df / tau) / (Kvco Icp), Ctot with the oscillator's load
    hand = 10e-9 * (120e-12 + 7e-12 + 1.75e-12 + 0.32e-12) * (76e6 * 28e-3 / 500e-6) / (50e6 * 98e-6) * 1e12
    assert found == pytest.approx(hand, rel=0.02)
    assert len(cases) == 2 and {case["vtune_v"] for case in cases} == {0.49, 1.12}
    assert blocks.track_step(track_params(), {2.45e9: 7}, cell(1e-3), 76e6)[0] == pytest.approx(found / 2, rel=0.02)
    assert blocks.track_step(track_params(), {2.45e9: 7}, cell(), 152e6)[0] == pytest.approx(2 * found, rel=1e-6)


def test_track_step_takes_the_flattest_band_in_either_order():
    params = track_params()
    params["oscillator"]["freq_hz"][3] = [2.6e9 - 75e6 + 25e6 * (v - 0.85) for v in params["oscillator"]["vtune_v"]]
    flat = blocks.track_step(track_params(kvco=25e6), {2.40e9: 3}, cell(), 76e6)[0]
    steep = blocks.track_step(track_params(), {2.50e9: 5}, cell(), 76e6)[0]
    assert flat > 1.8 * steep
    for bands in ({2.40e9: 3, 2.50e9: 5}, {2.50e9: 5, 2.40e9: 3}):
        found, _ = blocks.track_step(params, bands, cell(), 76e6)
        assert found == pytest.approx(flat, rel=1e-9)


def test_track_step_is_a_size_whatever_the_sign():
    up, cases = blocks.track_step(track_params(), {2.45e9: 7}, cell(), 76e6)
    down, _ = blocks.track_step(track_params(), {2.45e9: 7}, cell(), -76e6)
    assert up > 0 and down == pytest.approx(up)
    assert all(case["error_ps"] > 0 for case in cases)


def test_track_step_fails_on_a_missing_input():
    for name in ("step_v", "tau_s", "high_rise_v"):
        broken = cell()
        del broken[name]
        with pytest.raises(BenchError, match=name):
            blocks.track_step(track_params(), {2.45e9: 7}, broken, 76e6)
    with pytest.raises(BenchError):
        blocks.track_step(track_params(), {}, cell(), 76e6)
    with pytest.raises(blocks.linear.LoopError):
        blocks.track_step(track_params(), {2.45e9: 7}, cell(), None)
    with pytest.raises(BenchError):
        blocks.track_step(track_params(), {2.45e9: 7}, None, 76e6)
