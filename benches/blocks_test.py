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
