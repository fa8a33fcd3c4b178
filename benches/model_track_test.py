"""Tests of the track in the models: vtrk's second control of the oscillator, the track model under its
hold, and the track settings that hutch_rnm takes from a parameter set."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model  # noqa: E402
from benches.common import BenchError  # noqa: E402
from benches.model_test import params  # noqa: E402

ROOT = model.ROOT

# Band 3 at vtune 1.0 V reads 2.44 GHz + 40 MHz - 78 MHz = 2.402 GHz in params()
BAND_HZ = 2.44e9 + 40e6 - 3 * 26e6

# Unequal steps either side of mid-code (0.9 V), so a swapped sign or end shows
TRACK_V = [0.0, 0.45, 0.85, 0.9, 0.95, 1.35, 1.771875]
TRACK_HZ = [2.4139e9, 2.4370e9, 2.4532e9, 2.4547e9, 2.4565e9, 2.4872e9, 2.4969e9]
TRACK = {"high_rise_v": 1.116, "high_fall_v": 1.08, "low_fall_v": 0.522, "low_rise_v": 0.486, "lsb_v": 0.03,
         "tau_s": 150e-6, "hold_tau_s": 1e-6}


def tracked(track=True, table=True):
    result = params()
    if table:
        result["oscillator"] |= {"track_vtrk_v": list(TRACK_V), "track_hz": list(TRACK_HZ)}
    if track:
        result["track"] = dict(TRACK)
    return result


def run_bench(tmp_path, text, top, sources, parameter_text, plusargs=()):
    bench = tmp_path / f"{top}.sv"
    bench.write_text(text)
    path = tmp_path / "params.txt"
    path.write_text(parameter_text)
    build = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(build), *map(str, sources), str(bench)], check=True)
    return subprocess.run(["vvp", "-n", str(build), f"+params={path}", *plusargs], capture_output=True, text=True,
                          timeout=120)


OSCILLATOR_TRACK = """
`timescale 1ns / 1fs
module osc_track;
  logic [3:0] band = 4'd3;
  real vtune = 1.0;
  real vtrk = 0.9;
  real vtrk_slope = 0.0;
  real phase, freq, chirp, stamp;
  logic changed;
  osc_rnm oscillator (.band, .vtune, .vtune_slope(0.0), .vtrk, .vtrk_slope, .drift_hz(0.0), .run(1'b1), .phase,
                      .freq, .chirp, .stamp, .changed);
  real points[6] = '{0.9, 0.0, 1.771875, 1.15, 1.8, 0.2};
  initial begin
    foreach (points[k]) begin
      #10 vtrk = points[k];
      #1 $display("F %.6f %.6f", vtrk, freq);
    end
    #10 vtrk = 1.15;
    vtrk_slope = 100.0;
    #1 $display("C %.6f", chirp);
    $finish;
  end
endmodule
"""


def oscillator_run(tmp_path, parameter_text):
    result = run_bench(tmp_path, OSCILLATOR_TRACK, "osc_track", [ROOT / "rnm/rnm_params.sv", ROOT / "rnm/oscillator.sv"],
                       parameter_text)
    return result, [line.split() for line in result.stdout.splitlines()]


def test_vtrk_moves_the_oscillator_from_mid_code(tmp_path):
    result, lines = oscillator_run(tmp_path, model.params_text(tracked()))
    assert result.returncode == 0, result.stdout + result.stderr
    found = {float(words[1]): float(words[2]) for words in lines if words[0] == "F"}
    middle = TRACK_HZ[3]
    assert found[0.9] == pytest.approx(BAND_HZ, abs=1.0)
    assert found[0.0] == pytest.approx(BAND_HZ + TRACK_HZ[0] - middle, abs=1.0)
    assert found[1.771875] == pytest.approx(BAND_HZ + TRACK_HZ[-1] - middle, abs=1.0)
    # halfway between 0.95 and 1.35 V, and held flat past the table's top
    assert found[1.15] == pytest.approx(BAND_HZ + (TRACK_HZ[4] + TRACK_HZ[5]) / 2 - middle, abs=1.0)
    assert found[1.8] == pytest.approx(found[1.771875], abs=1e-3)
    assert found[0.2] == pytest.approx(BAND_HZ + TRACK_HZ[0] + (TRACK_HZ[1] - TRACK_HZ[0]) * 0.2 / 0.45 - middle, abs=1.0)
    chirp = float(next(words[1] for words in lines if words[0] == "C"))
    assert chirp == pytest.approx(100.0 * (TRACK_HZ[5] - TRACK_HZ[4]) / 0.4, rel=1e-9)


def test_a_set_without_the_tracking_table_ignores_vtrk(tmp_path):
    result, lines = oscillator_run(tmp_path, model.params_text(tracked(table=False)))
    assert result.returncode == 0, result.stdout + result.stderr
    found = [float(words[2]) for words in lines if words[0] == "F"]
    assert len(found) == 6 and all(value == pytest.approx(BAND_HZ, abs=1.0) for value in found)


@pytest.mark.parametrize("table", [
    {"track_vtrk_v": [0.9], "track_hz": [2.45e9]},
    {"track_vtrk_v": [0.0, 0.9, 1.8], "track_hz": [2.41e9, 2.45e9]},
    {"track_vtrk_v": [0.0, 1.8, 0.9], "track_hz": [2.41e9, 2.45e9, 2.49e9]},
])
def test_a_garbled_tracking_table_stops_the_oscillator(tmp_path, table):
    text = model.params_text(tracked(table=False))
    text += "".join(f"oscillator.{key}.{index} {value!r}\n" for key, values in table.items()
                    for index, value in enumerate(values))
    result, _ = oscillator_run(tmp_path, text)
    assert result.returncode != 0 and "osc_rnm" in result.stdout, result.stdout


@pytest.mark.parametrize("change", [
    lambda p: p["track"].pop("hold_tau_s"),
    lambda p: p["track"].update(high_fall_v=1.2),
    lambda p: p["track"].update(low_rise_v=0.6),
    lambda p: p["track"].update(tau_s=0.0),
    lambda p: p["oscillator"]["track_hz"].pop(),
    lambda p: p["oscillator"].update(track_vtrk_v=list(reversed(TRACK_V))),
    lambda p: p["oscillator"].pop("track_vtrk_v"),
])
def test_params_refuse_a_garbled_track(change):
    broken = tracked()
    change(broken)
    with pytest.raises(BenchError):
        model.params_text(broken)


def test_track_model_under_its_hold(tmp_path):
    build = tmp_path / "hold.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "track_rnm_hold_test", "-o", str(build),
                    str(ROOT / "rnm/track.sv"), str(ROOT / "benches/track_rnm_test.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=120)
    summary = [line for line in run.stdout.splitlines() if line.startswith("track_rnm_hold_test: ") and "passed" in line]
    assert summary == ["track_rnm_hold_test: 14 passed, 0 failed"], run.stdout
    shut = subprocess.run(["vvp", "-n", str(build), "+shut"], capture_output=True, text=True, timeout=120)
    assert shut.returncode != 0 and "high must fall below where it rises" in shut.stdout, shut.stdout


WIRED = """
`timescale 1ns / 1fs
module wired;
  logic ref_clk = 1'b0;
  logic [5:0] code = 6'd32;
  logic hold = 1'b1;
  logic fb, wide, vtok, high, low;
  hutch_rnm analog (.ref_clk, .p(4'd8), .band(4'd3), .pump_en(1'b0), .preset(1'b1), .bias_en(1'b1), .track_code(code),
                    .track_hold(hold), .drift_hz(0.0), .fb, .wide, .vtok, .track_high(high), .track_low(low));
  always #5 ref_clk = ~ref_clk;
  initial begin
    #1 $display("V %.6f", analog.vtrk);
    #(20.0e3) $display("V %.6f", analog.vtrk);
    $display("Z %.4f %b %b", analog.zero, high, low);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("track, settled", [(True, 32 * 0.03), (False, None)])
def test_hutch_rnm_takes_the_sets_track(tmp_path, track, settled):
    """From 0 V at power-up, the hold takes vtrk to mid-code at the set's LSB (the model's own without one),
    while the preset holds C1's node, which the comparators watch, inside the window."""
    sources = [ROOT / "rnm/rnm_params.sv", *sorted(path for path in (ROOT / "rnm").glob("*.sv")
                                                   if path.name != "rnm_params.sv")]
    result = run_bench(tmp_path, WIRED, "wired", sources, model.params_text(tracked(track=track)),
                       ["+bias_settled"])
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("V ")]
    assert values[0] < 0.01
    assert values[1] == pytest.approx(settled if settled else 32 * 0.028125, abs=1e-5)
    zero = next(line.split() for line in result.stdout.splitlines() if line.startswith("Z "))
    assert float(zero[1]) == pytest.approx(0.85, abs=0.01) and zero[2:] == ["0", "0"]
