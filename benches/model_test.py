"""Tests of the models' comparison with the transistors, their parameter file and their runs in Icarus."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model, steps  # noqa: E402
from benches.common import BenchError  # noqa: E402
from budget import loop as linear  # noqa: E402

PERIOD = 1 / model.REF_HZ
RATIO = 24.5188
STEP_HZ = 10e6


# Responses of a sampled loop near the design's values at tt, with its pump current scaled

def loop_of(gain):
    return linear.Loop(icp=97.5e-6 * gain, kvco=54e6, ratio=RATIO, r1=12.97e3, c1=120e-12, c2=7e-12, r3=6.28e3,
                       c3=2.29e-12, sample_start=4.92e-9, sample_stop=9.91e-9)


def respond(gain, lead_of_cycle, cycles):
    """fb phase (rad of the reference) at each edge of a loop whose ref leads by lead_of_cycle(k)."""
    loop = loop_of(gain)
    transition = linear.period_map(loop)
    kick = np.array([0, loop.icp * loop.period / (2 * np.pi * loop.c2), 0, 0])
    state = np.zeros(4)
    errors, phases = [], [0.0]
    for k in range(cycles):
        error = lead_of_cycle(k) - state[3]
        errors.append(error)
        state = transition @ (state + kick * error)
        phases.append(state[3])
    return np.array(errors) * PERIOD / (2 * np.pi), np.array(phases)


def phase_step(gain, cycles=300, lead_s=300e-12):
    errors, _ = respond(gain, lambda k: 2 * np.pi * lead_s / PERIOD, cycles)
    return errors


def frequency_step(gain, cycles=60):
    """Mean oscillator frequency over four-cycle windows after a step of STEP_HZ, as a deviation."""
    share = STEP_HZ / (RATIO * model.REF_HZ)
    _, phases = respond(gain, lambda k: 2 * np.pi * share * (k + 1), cycles)
    starts = np.arange(0, cycles - model.WINDOW_CYCLES, model.WINDOW_CYCLES)
    advance = (phases[starts + model.WINDOW_CYCLES] - phases[starts]) / (2 * np.pi)
    return RATIO * advance / (model.WINDOW_CYCLES * PERIOD)


# The phase step

def test_phase_step_of_equal_responses_is_zero():
    nominal = phase_step(1.0)
    assert model.phase_step_error_pct(nominal, nominal) == 0.0


def test_phase_step_of_a_known_offset():
    nominal = phase_step(1.0)
    # 30 ps more in the model over one four-cycle window, against the first window's mean (near 300 ps)
    bumped = nominal.copy()
    bumped[20:24] += 30e-12
    expected = 100 * 30e-12 / np.mean(nominal[:4])
    assert 9.5 < expected < 10.5
    assert model.phase_step_error_pct(bumped, nominal) == pytest.approx(expected, rel=1e-9)
    assert model.phase_step_error_pct(nominal, bumped) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_phase_step_catches_the_loop_gain_doubled_or_halved(gain):
    nominal, other = phase_step(1.0), phase_step(gain)
    assert model.phase_step_error_pct(other, nominal) > 20
    assert model.phase_step_error_pct(nominal, other) > 20


def test_phase_step_reads_only_the_first_50_cycles():
    nominal = phase_step(1.0)
    late = nominal.copy()
    late[50:] += 200e-12
    assert model.phase_step_error_pct(late, nominal) == 0.0


def test_phase_step_scale_is_the_transistors_first_mean():
    nominal = phase_step(1.0)
    half = nominal / 2
    # the same absolute difference reads twice as large against a step half the size
    assert model.phase_step_error_pct(half + 10e-12, half) == pytest.approx(
        2 * model.phase_step_error_pct(nominal + 10e-12, nominal), rel=1e-9)


@pytest.mark.parametrize("model_offsets, transistor_offsets", [
    (np.zeros(30), np.ones(50)),                   # too short
    (np.r_[np.ones(49), np.nan], np.ones(50)),     # not finite
    (np.ones(50), np.zeros(50)),                   # no step
    ([[1.0] * 50], np.ones(50)),                   # not one-dimensional
])
def test_phase_step_refuses_garbled_input(model_offsets, transistor_offsets):
    with pytest.raises(BenchError):
        model.phase_step_error_pct(model_offsets, transistor_offsets)


# The fraction step

def test_frequency_step_of_a_known_difference():
    nominal = frequency_step(1.0)
    assert model.freq_step_error_pct(nominal, nominal, STEP_HZ) == 0.0
    shifted = nominal.copy()
    shifted[3] -= 1.5e6
    assert model.freq_step_error_pct(shifted, nominal, STEP_HZ) == pytest.approx(15.0, rel=1e-9)
    assert model.freq_step_error_pct(nominal, shifted, -STEP_HZ) == pytest.approx(15.0, rel=1e-9)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_frequency_step_catches_the_loop_gain_doubled_or_halved(gain):
    nominal, other = frequency_step(1.0), frequency_step(gain)
    assert model.freq_step_error_pct(other, nominal, STEP_HZ) > 20
    assert model.freq_step_error_pct(nominal, other, STEP_HZ) > 20


def test_frequency_step_refuses_garbled_input():
    nominal = frequency_step(1.0)
    with pytest.raises(BenchError):
        model.freq_step_error_pct(nominal[:-1], nominal, STEP_HZ)
    with pytest.raises(BenchError):
        model.freq_step_error_pct(nominal, nominal, 0.0)
    with pytest.raises(BenchError):
        model.freq_step_error_pct(np.r_[nominal[:-1], np.inf], nominal, STEP_HZ)


def test_window_frequencies_of_a_known_clock():
    # an oscillator at 2.45 GHz rising 1 MHz each reference cycle, read from its phase and from ph0
    f0, slope = 2.45e9, 1e6 / PERIOD
    ref = PERIOD * np.arange(1, 30)
    phase = f0 * ref + 0.5 * slope * ref ** 2
    starts = np.array([0, 4, 8])
    expected = (phase[starts + 4] - phase[starts]) / (4 * PERIOD)
    assert model.phase_window_frequency(ref, phase, starts) == pytest.approx(expected, rel=1e-12)
    # ph0 rises at every second oscillator cycle; phase(t) = 2k solved for t
    cycles = np.arange(2 * math.ceil(phase[0] / 2), phase[-1], 2.0)
    ph0 = (-f0 + np.sqrt(f0 ** 2 + 2 * slope * cycles)) / slope
    measured = model.edge_window_frequency(ph0, ref, starts)
    assert measured == pytest.approx(expected, abs=0.2e6)
    # read as the oscillator's own clock, the same edges give half the frequency
    assert model.edge_window_frequency(ph0, ref, starts, divide=1) == pytest.approx(expected / 2, abs=0.1e6)
    with pytest.raises(BenchError):
        model.edge_window_frequency(ph0, ref, [26])
    with pytest.raises(BenchError):
        model.phase_window_frequency(ref, phase, [26])


def test_frequency_rise_counts_lock_signs_cycles():
    # frequency of cycle k (from edge k to k + 1) is f0 + k MHz, so cycles 8 to 10 less 1 to 2 is 7.5 MHz
    f0 = 2.45e9
    ref = PERIOD * np.arange(0, 20)
    frequency = f0 + 1e6 * np.arange(0, 19)
    phase = np.r_[0.0, np.cumsum(frequency * PERIOD)]
    assert model.frequency_rise(ref, phase, 1) == pytest.approx(7.5e6, rel=1e-9)
    assert model.frequency_rise(ref, -phase, 1) == pytest.approx(-7.5e6, rel=1e-9)
    with pytest.raises(BenchError):
        model.frequency_rise(ref[:10], phase[:10], 1)


# The first undershoot

def undershoot_of(errors):
    return steps.step_figures(np.arange(errors.size) * PERIOD, errors, float(errors[0]))


def test_undershoot_of_equal_responses_and_a_known_difference():
    nominal = undershoot_of(phase_step(1.0))
    assert model.undershoot_error_pct(nominal, nominal) == 0.0
    deeper = nominal | {"undershoot": nominal["undershoot"] * 1.3}
    later = nominal | {"undershoot_s": nominal["undershoot_s"] * 0.9}
    assert model.undershoot_error_pct(deeper, nominal) == pytest.approx(30.0, rel=1e-9)
    assert model.undershoot_error_pct(later, nominal) == pytest.approx(10.0, rel=1e-9)
    both = nominal | {"undershoot": nominal["undershoot"] * 1.3, "undershoot_s": nominal["undershoot_s"] * 0.9}
    assert model.undershoot_error_pct(both, nominal) == pytest.approx(30.0, rel=1e-9)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_undershoot_catches_the_loop_gain_doubled_or_halved(gain):
    nominal, other = undershoot_of(phase_step(1.0)), undershoot_of(phase_step(gain))
    assert model.undershoot_error_pct(other, nominal) > 20
    assert model.undershoot_error_pct(nominal, other) > 20


def test_undershoot_refuses_garbled_input():
    nominal = undershoot_of(phase_step(1.0))
    with pytest.raises(BenchError):
        model.undershoot_error_pct({"undershoot": nominal["undershoot"]}, nominal)
    with pytest.raises(BenchError):
        model.undershoot_error_pct(nominal | {"undershoot_s": float("nan")}, nominal)
    with pytest.raises(BenchError):
        model.undershoot_error_pct(nominal, nominal | {"undershoot": 0.0})


# Parameter file and trace

def params():
    return {
        "vdd": 1.8,
        "oscillator": {"vtune_v": [0.8, 1.0, 1.2], "freq_hz": [[2.44e9 + 40e6 * k - 26e6 * code for k in range(3)]
                                                                for code in range(16)], "vtune_cap_f": 0.27e-12},
        "pump": {"icp_up_a": 97.5e-6, "icp_dn_a": 97.3e-6, "offset_s": -2.5e-12, "reset_pulse_s": 0.51e-9,
                 "flag_lag_s": 1.6e-9, "flag_lead_s": 1.2e-9},
        "filter": {"r1_ohm": 12.97e3, "c1_f": 120e-12, "c2_f": 7e-12, "r3_ohm": 6.28e3, "c3_f": 2.0e-12,
                   "sample_start_s": 4.92e-9, "sample_stop_s": 9.91e-9, "preset_v": 0.85, "preset_tau_s": 0.41e-6,
                   "clamp_v": 0.31, "switch_charge_c": 0.0},
        "bias": {"settle_s": 1.9e-6},
        "divider": {"read_s": 3.0e-9, "fb_delay_s": 0.49e-9},
        "sense": {"tail_on_v": 0.49, "tail_off_v": 0.23, "vtok_low_v": 0.75, "vtok_high_v": 0.95},
    }


def test_params_text_lists_every_value():
    text = model.params_text(params(), "a note")
    assert text.startswith("# a note\n")
    assert "\nfilter.r1_ohm 12970.0\n" in text
    assert "\noscillator.freq_hz.15.2 " in text
    assert text.count("\noscillator.freq_hz.") == 48


@pytest.mark.parametrize("change", [
    lambda p: p["pump"].pop("icp_up_a"),
    lambda p: p["filter"].update(c1_f=float("nan")),
    lambda p: p["filter"].update(c1_f="120p"),
    lambda p: p["oscillator"].update(vtune_v=[1.0, 0.8, 1.2]),
    lambda p: p["oscillator"]["freq_hz"].pop(),
    lambda p: p.pop("divider"),
    lambda p: p["sense"].pop("vtok_low_v"),
    lambda p: p["sense"].update(tail_off_v=0.6),
])
def test_params_refuse_missing_or_garbled_values(change):
    broken = params()
    change(broken)
    with pytest.raises(BenchError):
        model.params_text(broken)


def test_fit_params_takes_the_band_and_the_still_load_out():
    oscillator = {"band": 7, "vtune": 0.95, "table_v": [0.8, 0.95, 1.1], "table_hz": [2.44e9, 2.448e9, 2.456e9],
                  "bands_hz": [2.45e9 + 26e6 * (7 - code) for code in range(16)], "load_f": 0.27e-12,
                  "still_load_f": 0.32e-12}
    pump = {"pump": params()["pump"] | {"offset_vc1_v": [0.4, 0.85, 1.3], "offset_table_s": [1e-12, -3e-12, 9e-12]},
            "filter": params()["filter"] | {"c3_f": 2.33e-12}}
    sense = params()["sense"] | {"cpu_s": 2.0}
    fitted = model.fit_params(1.8, oscillator, pump, {"fb_delay_s": 0.49e-9}, {"settle_s": 1.9e-6}, sense)
    assert fitted["filter"]["c3_f"] == pytest.approx(2.01e-12)
    assert fitted["pump"]["offset_s"] == pytest.approx(-3e-12 + (0.1 / 0.45) * 12e-12)
    assert fitted["oscillator"]["freq_hz"][7] == oscillator["table_hz"]
    assert fitted["oscillator"]["freq_hz"][8][0] == pytest.approx(2.44e9 - 26e6)
    assert fitted["divider"]["read_s"] == model.READ_WINDOW_S
    assert fitted["sense"] == params()["sense"]
    with pytest.raises(BenchError):
        model.fit_params(1.8, oscillator | {"still_load_f": 3e-12}, pump, {"fb_delay_s": 0.49e-9}, {"settle_s": 1e-6},
                         sense)
    with pytest.raises(BenchError):
        model.fit_params(1.8, oscillator, pump, {"fb_delay_s": 0.49e-9}, {"settle_s": 1e-6}, {"tail_on_v": 0.49})


def test_trace_reading(tmp_path):
    good = tmp_path / "good.trace"
    good.write_text("R 1e-9 0.5 0.9\nF 1.3e-9\nR 1.1e-8 25.0 0.9\nW 1.2e-8\nF 1.13e-8\nRESULT violations 0\n")
    found = model.read_trace(good)
    assert list(found["ref_s"]) == [1e-9, 1.1e-8]
    assert list(found["fb_s"]) == [1.3e-9, 1.13e-8]
    assert found["violations"] == 0
    for name, text in [("garbled", "R 1e-9 0.5\n"), ("unended", "R 1e-9 0.5 0.9\nR 2e-9 1 1\nF 1e-9\nF 2e-9\n"),
                       ("word", "R 1e-9 0.5 0.9\nR 2e-9 x 1\nF 1e-9\nF 2e-9\nRESULT violations 0\n")]:
        path = tmp_path / f"{name}.trace"
        path.write_text(text)
        with pytest.raises(BenchError):
            model.read_trace(path)
    with pytest.raises(BenchError):
        model.read_trace(tmp_path / "missing.trace")


# The models in Icarus

LAG = {"lag_s": 120e-9, "step_share": 0.92, "varactor_f": 0.43e-12}


@pytest.mark.parametrize("lagging", [False, True])
def test_models_run_at_the_tables_frequency_and_ratio(tmp_path, lagging):
    """With the pump current a millionth of its value, the loop is open: the oscillator runs at its
    table's frequency at the preset vtune, and fb's mean period is the modulator's ratio over it.
    The varactor's lag starts settled, so it changes nothing here."""
    quiet = params()
    if lagging:
        quiet["oscillator"] |= LAG
    quiet["pump"] |= {"icp_up_a": 1e-10, "icp_dn_a": 1e-10}
    path = tmp_path / "params.txt"
    path.write_text(model.params_text(quiet))
    vvp = model.compile_step(tmp_path)
    fraction = 34002
    found = model.run_step(tmp_path, vvp, "open", path, {
        "band": 3, "frac": fraction, "lpf_start_v": 0.9, "ref_first_s": 0.3e-9, "fb_first_s": 0.6e-9,
        "fb_excess_s": 0.0, "p_delay_s": 2.8e-9, "stop_s": 2.0e-6, "bias_settled": True})
    table = quiet["oscillator"]["freq_hz"][3]
    expected = float(np.interp(0.9, quiet["oscillator"]["vtune_v"], table))
    frequency = np.diff(found["phase"]) / np.diff(found["ref_s"])
    assert frequency == pytest.approx(expected, rel=1e-6)
    fb = found["fb_s"]
    ratio = (24 + fraction / 65536)
    assert (fb[-1] - fb[0]) / (fb.size - 1) == pytest.approx(ratio / expected, rel=2e-4)
    assert found["vtune_v"] == pytest.approx(0.9, abs=1e-4)


def test_models_flag_a_vtune_below_ground(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(model.params_text(params()))
    vvp = model.compile_step(tmp_path)
    with pytest.raises(BenchError, match="assertion"):
        model.run_step(tmp_path, vvp, "high", path, {
            "band": 3, "frac": 0, "lpf_start_v": -0.2, "ref_first_s": 0.3e-9, "fb_first_s": 0.6e-9,
            "p_delay_s": 2.8e-9, "stop_s": 0.2e-6, "bias_settled": True})


def test_a_run_without_its_plusargs_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(model.params_text(params()))
    vvp = model.compile_step(tmp_path)
    with pytest.raises(BenchError):
        model.run_step(tmp_path, vvp, "bare", path, {"band": 3})


@pytest.mark.parametrize("start_v, runs", [(0.47, False), (0.51, True)])
def test_the_tail_starts_only_above_its_threshold(tmp_path, start_v, runs):
    """With the loop open, vtune stays where it starts: just below the tail's turn-on level the
    oscillator never runs and no fb edge comes, just above it the oscillator runs at its table."""
    quiet = params()
    quiet["pump"] |= {"icp_up_a": 1e-10, "icp_dn_a": 1e-10}
    quiet["oscillator"]["vtune_v"] = [0.4, 0.6, 0.8]
    path = tmp_path / "params.txt"
    path.write_text(model.params_text(quiet))
    vvp = model.compile_step(tmp_path)
    start = {"band": 3, "frac": 0, "lpf_start_v": start_v, "ref_first_s": 0.3e-9, "fb_first_s": 0.6e-9,
             "fb_excess_s": 0.0, "p_delay_s": 2.8e-9, "stop_s": 0.3e-6, "bias_settled": True}
    if not runs:
        with pytest.raises(BenchError, match="fb edges"):
            model.run_step(tmp_path, vvp, "below", path, start)
        return
    found = model.run_step(tmp_path, vvp, "above", path, start)
    expected = float(np.interp(start_v, quiet["oscillator"]["vtune_v"], quiet["oscillator"]["freq_hz"][3]))
    assert np.diff(found["phase"]) / np.diff(found["ref_s"]) == pytest.approx(expected, rel=1e-6)


OSCILLATOR_STEP = """
`timescale 1ns / 1fs
module osc_step;
  logic [3:0] band = 4'd3;
  real vtune = 0.9;
  real phase, freq, chirp, stamp;
  logic changed;
  int toggles = 0;
  osc_rnm oscillator (.band, .vtune, .vtune_slope(0.0), .vtrk(0.9), .vtrk_slope(0.0), .drift_hz(0.0), .run(1'b1),
                      .phase, .freq, .chirp, .stamp, .changed);
  always @(changed) toggles++;
  initial begin
    #100 vtune = 0.92;
    #0.001 $display("F %.9e", freq);
    repeat (60) begin
      #10 $display("P %.6e %.12e", $realtime * 1e-9, phase + freq * ($realtime * 1e-9 - stamp)
                   + 0.5 * chirp * ($realtime * 1e-9 - stamp) ** 2);
    end
    #1500 toggles = 0;
    #1000 $display("T %0d", toggles);
    $finish;
  end
endmodule
"""


def test_the_oscillator_follows_vtune_with_its_lag(tmp_path):
    """A 20 mV vtune step moves the frequency by a share at once and the rest with the lag, as the
    phase integral of f(v_eff) gives it, and the oscillator stops re-evaluating once the lag has settled."""
    lagging = params()
    lagging["oscillator"] |= LAG
    path = tmp_path / "params.txt"
    path.write_text(model.params_text(lagging))
    bench = tmp_path / "osc_step.sv"
    bench.write_text(OSCILLATOR_STEP)
    build = tmp_path / "osc_step.vvp"
    sources = [model.ROOT / "rnm/rnm_params.sv", model.ROOT / "rnm/oscillator.sv", bench]
    subprocess.run(["iverilog", "-g2012", "-s", "osc_step", "-o", str(build), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(build), f"+params={path}"], capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines()]
    gain = 200e6
    start = 2.44e9 + 20e6 - 3 * 26e6
    share, lag = LAG["step_share"], LAG["lag_s"]
    first = float(next(words[1] for words in lines if words[0] == "F"))
    assert first == pytest.approx(start + gain * 0.02 * share, abs=1.0)
    samples = np.array([[float(words[1]), float(words[2])] for words in lines if words[0] == "P"])
    elapsed = samples[:, 0] - 100e-9
    expected = (start * samples[:, 0] + gain * 0.02 * (elapsed - (1 - share) * lag * -np.expm1(-elapsed / lag)))
    # the lag's own share of the phase is 0.04 cycles after 600 ns
    error = np.max(np.abs(samples[:, 1] - expected))
    assert error < 2e-4
    assert int(next(words[1] for words in lines if words[0] == "T")) == 0
