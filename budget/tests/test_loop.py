import math

import numpy as np
import pytest

from budget import loop
from budget.loop import LoopError

VTUNE = [round(0.2 * step, 1) for step in range(10)]


def table(kvco=50e6, top=2.66e9, step=28e6):
    """Bands falling by step with the code, each linear in vtune."""
    return [[top - step * band + kvco * (v - 0.85) for v in VTUNE] for band in range(16)]


def params(**changes):
    result = {
        "oscillator": {"vtune_v": VTUNE, "freq_hz": table(), "vtune_cap_f": 3.5e-13},
        "pump": {"icp_up_a": 1e-4, "icp_dn_a": 1e-4},
        "filter": {"r1_ohm": 13000, "c1_f": 1.2e-10, "c2_f": 7e-12, "r3_ohm": 8000, "c3_f": 1.75e-12,
                   "sample_start_s": 5.1e-9, "sample_stop_s": 10.05e-9},
    }
    for key, value in changes.items():
        block, name = key.split("__")
        result[block][name] = value
    return result


# Crossover on a loop with a known answer

def second_order(gain_constant, zero_hz):
    """K (1 + s / wz) / s^2, whose crossover and margin have closed forms."""
    def gain(freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return gain_constant * (1 + s / (2 * np.pi * zero_hz)) / s ** 2
    return gain


def closed_form(gain_constant, zero_hz):
    # |G| = 1: w^4 = K^2 (1 + w^2 / wz^2), a quadratic in w^2
    wz = 2 * np.pi * zero_hz
    b = gain_constant ** 2 / wz ** 2
    w2 = (b + math.sqrt(b * b + 4 * gain_constant ** 2)) / 2
    w = math.sqrt(w2)
    return w / (2 * np.pi), math.degrees(math.atan(w / wz))


@pytest.mark.parametrize("gain_constant, zero_hz", [(4e12, 100e3), (1.6e13, 100e3), (4e12, 300e3)])
def test_crossover_matches_closed_form(gain_constant, zero_hz):
    unity, margin = loop.crossover(second_order(gain_constant, zero_hz))
    expected_unity, expected_margin = closed_form(gain_constant, zero_hz)
    assert unity == pytest.approx(expected_unity, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)


def test_crossover_sees_a_factor_of_two():
    unity, _ = loop.crossover(second_order(4e12, 100e3))
    doubled, _ = loop.crossover(second_order(8e12, 100e3))
    assert doubled / unity > 1.3


def test_crossover_refuses_a_positive_feedback_sign():
    gain = second_order(4e12, 100e3)
    with pytest.raises(LoopError, match="type-II"):
        loop.crossover(lambda freq: -gain(freq))


def test_crossover_refuses_no_crossing_and_garbage():
    with pytest.raises(LoopError):
        loop.crossover(lambda freq: 0.5 * np.ones_like(np.asarray(freq, dtype=float)))
    with pytest.raises(LoopError):
        loop.crossover(lambda freq: np.full_like(np.asarray(freq, dtype=float), np.nan))


# Sampled loop against the held one

def test_sampled_loop_with_switch_always_closed_matches_continuous():
    model, _, _ = loop.loop_at(params(filter__sample_start_s=0.0, filter__sample_stop_s=10e-9 - 1e-15), 2.45e9)
    freq = np.geomspace(1e4, 3e6, 30)
    ratio = loop.sampled_gain(model, freq) / loop.continuous_gain(model, freq)
    # one period of delay between charge and read-out is the only difference at low frequency
    assert np.allclose(np.abs(ratio), 1, atol=0.02)
    unity, margin = loop.crossover(lambda f: loop.sampled_gain(model, f))
    held_unity, held_margin = loop.crossover(lambda f: loop.continuous_gain(model, f))
    assert unity == pytest.approx(held_unity, rel=0.02)
    assert margin == pytest.approx(held_margin, abs=1.0)


def test_sampling_costs_margin_and_a_late_window_costs_more():
    base = params()
    late = params(filter__sample_start_s=7.5e-9)
    _, rows = loop.figures(base)
    _, late_rows = loop.figures(late)
    for row, late_row in zip(rows, late_rows):
        assert row["margin_deg"] < row["held_margin_deg"]
        assert late_row["margin_deg"] < row["margin_deg"]


def test_figures_scale_with_pump_current():
    low, _ = loop.figures(params(pump__icp_up_a=5e-5, pump__icp_dn_a=5e-5))
    high, _ = loop.figures(params())
    assert high["bw_min_mhz"] / low["bw_min_mhz"] > 1.4


def test_figures_at_the_plan_values():
    result, rows = loop.figures(params())
    assert 0.35 < result["bw_min_mhz"] <= result["bw_max_mhz"] < 0.5
    assert 50 < result["pm_min_deg"] < 60
    assert [row["target_hz"] for row in rows] == list(loop.TARGETS_HZ)


def test_worst_is_taken_in_both_orders():
    flat = params()
    # make the bottom band's gain twice the rest: 2.50 GHz then has the widest bandwidth
    steep = [list(band) for band in table()]
    band = loop.picked_band(flat["oscillator"], 2.50e9)
    steep[band] = [2.66e9 - 28e6 * band + 100e6 * (v - 0.85) for v in VTUNE]
    result, rows = loop.figures(params(oscillator__freq_hz=steep))
    assert result["bw_max_mhz"] == pytest.approx(rows[2]["unity_hz"] / 1e6)
    result, rows = loop.figures(params(oscillator__freq_hz=steep), targets=loop.TARGETS_HZ[::-1])
    assert result["bw_max_mhz"] == pytest.approx(rows[0]["unity_hz"] / 1e6)
    assert result["bw_min_mhz"] == pytest.approx(min(row["unity_hz"] for row in rows) / 1e6)


def test_given_band_is_used_in_place_of_the_picked_one():
    # a neighbour band of twice the gain, given for one target, moves that target's row alone
    steep = [list(band) for band in table()]
    picked = loop.picked_band(params()["oscillator"], 2.45e9)
    other = picked + 1
    steep[other] = [2.66e9 - 28e6 * other + 100e6 * (v - 0.85) for v in VTUNE]
    _, plain = loop.figures(params(oscillator__freq_hz=steep))
    _, given = loop.figures(params(oscillator__freq_hz=steep), bands={2.45e9: other})
    assert [row["band"] for row in plain] != [row["band"] for row in given]
    assert given[1]["band"] == other and plain[1]["band"] == picked
    assert given[1]["kvco_hz_v"] == pytest.approx(100e6, rel=1e-6)
    assert given[1]["unity_hz"] > 1.4 * plain[1]["unity_hz"]
    assert [row["unity_hz"] for row in given[::2]] == [row["unity_hz"] for row in plain[::2]]


# Band choice and gain

def test_band_is_nearest_by_count():
    oscillator = params()["oscillator"]
    # band b sits at 2.66 GHz - 28 MHz b at the preset
    assert loop.picked_band(oscillator, 2.66e9 - 28e6 * 5) == 5
    assert loop.picked_band(oscillator, 2.66e9 - 28e6 * 5 - 10e6) == 5
    assert loop.picked_band(oscillator, 2.66e9 - 28e6 * 5 - 18e6) == 6


def test_gain_where_the_band_meets_the_target():
    oscillator = params()["oscillator"]
    vtune, kvco = loop.gain_at(oscillator, 5, 2.66e9 - 28e6 * 5 + 10e6)
    assert vtune == pytest.approx(0.85 + 0.2, abs=1e-6)
    assert kvco == pytest.approx(50e6, rel=1e-6)


def test_quadratic_band_gives_the_local_slope():
    curved = [[2.45e9 + 50e6 * (v - 0.85) + 20e6 * (v - 0.85) ** 2 for v in VTUNE] for _ in range(16)]
    oscillator = {"vtune_v": VTUNE, "freq_hz": curved, "vtune_cap_f": 0}
    vtune, kvco = loop.gain_at(oscillator, 3, 2.45e9 + 50e6 * 0.3 + 20e6 * 0.09)
    assert vtune == pytest.approx(1.15, abs=1e-6)
    assert kvco == pytest.approx(50e6 + 2 * 20e6 * 0.3, rel=1e-6)


def test_target_outside_the_band_fails():
    with pytest.raises(LoopError, match="spans"):
        loop.gain_at(params()["oscillator"], 0, 2.2e9)


@pytest.mark.parametrize("change", [
    {"pump__icp_up_a": None},
    {"filter__r1_ohm": "13k"},
    {"filter__c3_f": -1e-12},
    {"oscillator__freq_hz": [[2.4e9] * 3]},
    {"oscillator__freq_hz": [[float("nan")] * 10] * 16},
    {"filter__sample_stop_s": 25e-9},
])
def test_garbled_params_fail(change):
    with pytest.raises(LoopError):
        loop.figures(params(**change))


def test_missing_block_fails():
    broken = params()
    del broken["filter"]
    with pytest.raises(LoopError):
        loop.figures(broken)


def test_band_folding_back_near_the_rail_uses_the_crossing_near_the_preset():
    folded = [[2.45e9 + 50e6 * (v - 0.85) - 60e6 * max(0.0, v - 1.4) ** 2 * 10 for v in VTUNE] for _ in range(16)]
    oscillator = {"vtune_v": VTUNE, "freq_hz": folded, "vtune_cap_f": 0}
    vtune, kvco = loop.gain_at(oscillator, 2, 2.45e9 + 50e6 * 0.1)
    assert vtune == pytest.approx(0.95, abs=1e-3)
    assert kvco == pytest.approx(50e6, rel=0.02)


def test_falling_band_fails():
    falling = [[2.45e9 - 50e6 * (v - 0.85) for v in VTUNE] for _ in range(16)]
    with pytest.raises(LoopError, match="never rises"):
        loop.gain_at({"vtune_v": VTUNE, "freq_hz": falling, "vtune_cap_f": 0}, 2, 2.45e9)


# Frequency rise after a phase step

def plan_loop(**changes):
    values = {"icp": 100e-6, "kvco": 50e6, "ratio": 24.5, "r1": 13e3, "c1": 120e-12, "c2": 7e-12,
              "r3": 8e3, "c3": 2e-12 + 0.3e-12, "sample_start": 5.2e-9, "sample_stop": 9.8e-9}
    return loop.Loop(**(values | changes))


def stepped_circuit(model, lead, cycles=10, step=10e-12):
    """Oscillator cycles gained by each ref edge after the step, from the circuit's node equations.

    The pump drives Icp for the detector's error after each edge, so the charge comes as a pulse
    here and not an impulse. RK4 with fixed steps, split at the pulse end and the switch edges.
    """
    assert model.sample_stop < model.period
    state = np.zeros(4)   # C1 node, vc1, vtune, oscillator cycles

    def slope(state, current, closed):
        v1, vc1, vtune, _ = state
        into_c1 = (vc1 - v1) / model.r1
        into_c3 = (vc1 - vtune) / model.r3 if closed else 0.0
        return np.array([into_c1 / model.c1, (current - into_c1 - into_c3) / model.c2,
                         into_c3 / model.c3, model.kvco * vtune])

    gained = [0.0]
    for _ in range(cycles):
        error = lead - state[3] / model.ratio * model.period
        width = abs(error)
        bounds = sorted({0.0, min(width, model.period), model.sample_start, model.sample_stop, model.period})
        for low, high in zip(bounds[:-1], bounds[1:]):
            current = math.copysign(model.icp, error) if high <= width else 0.0
            closed = model.sample_start <= low < model.sample_stop
            count = max(1, math.ceil((high - low) / step))
            h = (high - low) / count
            for _ in range(count):
                k1 = slope(state, current, closed)
                k2 = slope(state + h / 2 * k1, current, closed)
                k3 = slope(state + h / 2 * k2, current, closed)
                k4 = slope(state + h * k3, current, closed)
                state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        gained.append(state[3])
    return np.array(gained)


def circuit_rise(model, lead):
    gained = stepped_circuit(model, lead)
    early = (gained[2] - gained[0]) / (2 * model.period)
    late = (gained[10] - gained[7]) / (3 * model.period)
    return late - early


def test_step_rise_follows_the_sign_of_the_lead():
    model = plan_loop()
    rise = loop.phase_step_rise(model, 300e-12)
    assert rise > 0
    assert loop.phase_step_rise(model, -300e-12) == pytest.approx(-rise, rel=1e-12)
    assert loop.phase_step_rise(model, 0.0) == 0


def test_step_rise_at_the_plan_values():
    # Each edge puts Icp x 300 ps = 30 fC on C2, 4.3 mV on vc1, which leaks into C1 with R1 C2
    # near 90 ns and so climbs to about 20 mV by edge 9. vtune closes only a fifth of its gap to
    # vc1 in each 4.6 ns window (R3 C3 = 18 ns), so it trails by four or five cycles of that climb
    # and sits near 10 to 15 mV over cycles 8 to 10, against well under 1 mV in cycles 1 and 2.
    # At 50 MHz/V that is 0.5 to 0.75 MHz.
    rise = loop.phase_step_rise(plan_loop(), 300e-12)
    assert 0.4e6 < rise < 1.0e6


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_step_rise_follows_the_pump_current(factor):
    base = plan_loop()
    rise = loop.phase_step_rise(base, 300e-12)
    scaled = loop.phase_step_rise(plan_loop(icp=base.icp * factor), 300e-12)
    ratio = max(scaled, rise) / min(scaled, rise)
    assert 1.5 < ratio < 2.1
    # the stronger pump also closes more of the lag by cycle 10, so the ratio falls short of 2
    assert ratio < 2 - 1e-3


@pytest.mark.parametrize("changes, lead", [
    ({}, 300e-12),
    ({}, -300e-12),
    ({"sample_start": 7.5e-9}, 300e-12),
    ({"icp": 200e-6, "sample_start": 1e-9, "sample_stop": 3e-9}, 500e-12),
])
def test_step_rise_matches_the_circuit(changes, lead):
    model = plan_loop(**changes)
    assert loop.phase_step_rise(model, lead) == pytest.approx(circuit_rise(model, lead), rel=0.01)


@pytest.mark.parametrize("lead, early, late", [
    (float("nan"), (1, 2), (8, 10)),
    ("300p", (1, 2), (8, 10)),
    (None, (1, 2), (8, 10)),
    (300e-12, (0, 2), (8, 10)),
    (300e-12, (2, 1), (8, 10)),
    (300e-12, (1, 8), (8, 10)),
    (300e-12, (8, 10), (1, 2)),
    (300e-12, (1,), (8, 10)),
])
def test_step_rise_refuses_bad_input(lead, early, late):
    with pytest.raises(LoopError):
        loop.phase_step_rise(plan_loop(), lead, early, late)


def test_step_rise_refuses_a_window_outside_the_period():
    with pytest.raises(LoopError):
        loop.phase_step_rise(plan_loop(sample_stop=25e-9), 300e-12)


# Tables of any length, and the committed parameter sets

def test_two_point_table_gives_its_slope():
    grid = [0.3, 1.8]
    two = params(oscillator__vtune_v=grid,
                 oscillator__freq_hz=[[2.66e9 - 28e6 * band + 40e6 * (v - 0.85) for v in grid] for band in range(16)])
    vtune, kvco = loop.gain_at(two["oscillator"], 7, 2.66e9 - 28e6 * 7)
    assert vtune == pytest.approx(0.85, abs=1e-6)
    assert kvco == pytest.approx(40e6, rel=1e-6)


def test_one_point_table_fails():
    with pytest.raises(LoopError):
        loop.gain_at(params(oscillator__vtune_v=[0.85], oscillator__freq_hz=[[2.6e9]] * 16)["oscillator"], 7, 2.6e9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_set_gives_the_loop(corner):
    from pathlib import Path
    from benches import model

    text = (Path(__file__).resolve().parents[2] / "tests" / "cases" / f"{corner}.txt").read_text()
    found, rows = loop.figures(model.params_from_text(text))
    assert len(rows) == 3
    assert 0.1 < found["bw_min_mhz"] <= found["bw_max_mhz"] < 2
    assert 20 < found["pm_min_deg"] < 90


# Track code step

def step_loop(**changes):
    values = dict(icp=98e-6, kvco=44.3e6, ratio=24.5, r1=13000, c1=1.2e-10, c2=6.99e-12, r3=8000, c3=2.07e-12,
                  sample_start=5.1e-9, sample_stop=10.05e-9)
    return loop.Loop(**(values | changes))


def slow_step(model, gain, step, tau):
    """T Ctot (df / tau) / (Kvco Icp): the pump's mean current that ramps vtune as fast as the track
    ramps the frequency at the start."""
    total = model.c1 + model.c2 + model.c3
    return model.period * total * (gain * step / tau) / (model.kvco * model.icp)


def test_slow_track_step_gives_the_hand_figure():
    model = step_loop()
    found = loop.track_step_error(model, 76e6, 28e-3, 500e-6)
    assert found == pytest.approx(slow_step(model, 76e6, 28e-3, 500e-6), rel=0.02)
    assert found * 1e12 == pytest.approx(1.26, abs=0.02)


def test_track_step_follows_its_gain_and_filter():
    model = step_loop()
    base = loop.track_step_error(model, 76e6, 28e-3, 300e-6)
    assert loop.track_step_error(model, 152e6, 28e-3, 300e-6) == pytest.approx(2 * base, rel=1e-9)
    assert loop.track_step_error(model, 76e6, 28e-3, 600e-6) == pytest.approx(base / 2, rel=0.03)
    assert loop.track_step_error(step_loop(kvco=88.6e6), 76e6, 28e-3, 300e-6) == pytest.approx(base / 2, rel=0.03)


def test_fast_track_step_is_held_below_the_slow_formula():
    model = step_loop()
    found = loop.track_step_error(model, 76e6, 28e-3, 20e-6)
    assert 0.8 * slow_step(model, 76e6, 28e-3, 20e-6) < found < slow_step(model, 76e6, 28e-3, 20e-6)


def test_track_step_up_puts_fb_ahead_and_down_behind():
    model = step_loop()
    up = loop.track_step_error(model, 76e6, 28e-3, 100e-6)
    assert up > 0
    assert loop.track_step_error(model, 76e6, -28e-3, 100e-6) == pytest.approx(-up)
    assert loop.track_step_error(model, -76e6, 28e-3, 100e-6) == pytest.approx(-up)


@pytest.mark.parametrize("gain, step, tau", [(None, 28e-3, 1e-4), (76e6, float("nan"), 1e-4), (76e6, 28e-3, 0.0),
                                             (76e6, 28e-3, -1e-4), (0.0, 28e-3, 1e-4), (76e6, "x", 1e-4)])
def test_track_step_refuses_missing_or_garbled_inputs(gain, step, tau):
    with pytest.raises(LoopError):
        loop.track_step_error(step_loop(), gain, step, tau)


def test_gain_near_reads_the_band_at_any_vtune():
    oscillator = {"vtune_v": VTUNE, "freq_hz": table(kvco=40e6)}
    assert loop.gain_near(oscillator, 3, 1.1) == pytest.approx(40e6)
    with pytest.raises(LoopError):
        loop.gain_near(oscillator, 3, 2.5)
    with pytest.raises(LoopError):
        loop.gain_near(oscillator, 16, 1.0)
