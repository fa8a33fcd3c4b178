import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import pulses  # noqa: E402
from benches.common import BenchError  # noqa: E402

VDD = 1.8


# figure

def test_move_error_of_equal_double_and_swapped_moves():
    measured = np.array([0.64, 0.641, 0.643, 0.646, 0.644])
    assert pulses.move_error_pct(measured + 0.2, measured) == pytest.approx(0.0, abs=1e-9)
    doubled = measured[0] + 2 * (measured - measured[0])
    assert pulses.move_error_pct(doubled, measured) == pytest.approx(100.0)
    swapped = measured[0] - (measured - measured[0])
    assert pulses.move_error_pct(swapped, measured) == pytest.approx(200.0)


def test_move_error_refuses_garbage():
    measured = np.array([0.64, 0.641, 0.643])
    with pytest.raises(BenchError):
        pulses.move_error_pct(measured[:2], measured)
    with pytest.raises(BenchError):
        pulses.move_error_pct(np.array([0.64, math.nan, 0.643]), measured)
    with pytest.raises(BenchError):
        pulses.move_error_pct(measured, np.full(3, 0.64))


# transistor run's records

def square(time, starts, width, level=VDD):
    return np.where(np.any([(time >= start) & (time < start + width) for start in starts], axis=0), level, 0.0)


def pulse_table(current=100e-6, cycles=3):
    time = np.arange(0, 40e-9, 1e-12)
    ref = 3.3e-9 + np.arange(cycles) * pulses.PERIOD
    fb = ref + 0.3e-9
    up = square(time, ref + 0.4e-9, 0.3e-9, current)
    return {"time": time, "v(refd)": square(time, ref, 5e-9), "v(fbd)": square(time, fb, 5e-9),
            "v(vtune)": 0.6 + 1e6 * time * 1e-3, "v(vc1)": np.full(time.size, 0.6),
            "i(vpump)": up, "i(vzero)": np.zeros(time.size)}, ref, fb


def test_cycle_records_read_edges_samples_and_charge():
    table, ref, fb = pulse_table()
    found = pulses.cycle_records(table, VDD, cycles=3)
    assert found["ref_s"] == pytest.approx(ref, abs=2e-12)
    assert found["fb_s"] - found["ref_s"] == pytest.approx([0.3e-9] * 3, abs=2e-12)
    assert found["charge_c"] == pytest.approx([30e-15] * 3, rel=1e-2)
    assert found["vtune_v"] == pytest.approx(0.6 + (ref + pulses.SAMPLE_AFTER) * 1e3, abs=1e-6)


def test_cycle_records_keep_the_current_sign():
    table, _, _ = pulse_table(current=-100e-6)
    assert pulses.cycle_records(table, VDD, cycles=3)["charge_c"] == pytest.approx([-30e-15] * 3, rel=1e-2)


def test_cycle_records_fail_on_a_missing_column_or_edge():
    table, _, _ = pulse_table()
    with pytest.raises(BenchError):
        pulses.cycle_records({key: value for key, value in table.items() if key != "i(vzero)"}, VDD, cycles=3)
    with pytest.raises(BenchError):
        pulses.cycle_records(table, VDD, cycles=4)


def test_closed_resistance_of_a_known_network():
    # vtune relaxes towards a fixed vc1 through 7.5 kohm onto 2.15 pF while smp is high
    resistance, capacitance = 7.5e3, 2.15e-12
    time = np.arange(0, 60e-9, 5e-12)
    smp = square(time, 5e-9 + np.arange(6) * 10e-9, 5e-9)
    vtune = np.empty(time.size)
    vtune[0] = 0.6
    for index in range(1, time.size):
        rate = (0.62 - vtune[index - 1]) / (resistance * capacitance) if smp[index] > 0 else 0.0
        vtune[index] = vtune[index - 1] + rate * (time[index] - time[index - 1])
    table = {"time": time, "v(smp)": smp, "v(vtune)": vtune, "v(vc1)": np.full(time.size, 0.62)}
    assert pulses.closed_resistance(table, VDD, capacitance) == pytest.approx(resistance, rel=0.01)
    assert pulses.closed_resistance(table, VDD, 2 * capacitance) == pytest.approx(resistance / 2, rel=0.01)
    with pytest.raises(BenchError):
        pulses.closed_resistance(table | {"v(smp)": np.zeros(time.size)}, VDD, capacitance)


def test_least_squares_charge_recovers_size_and_sign():
    base = np.array([0.0, 1.0, 2.5, 3.0]) * 1e-3
    response = np.array([0.0, 0.2, 0.35, 0.45]) * 1e-3 / 1e-15
    for charge in (0.4e-15, -0.3e-15):
        measured = base + response * charge
        unit = base + response * 1e-15
        assert pulses.least_squares_charge(base, unit, measured, 1e-15) == pytest.approx(charge, rel=1e-9)
    with pytest.raises(BenchError):
        pulses.least_squares_charge(base, base, base, 1e-15)


# parameters

def fitted():
    pump = {"icp_up_a": 97.5e-6, "icp_dn_a": 97.3e-6, "reset_pulse_s": 0.51e-9, "flag_lag_s": 1.6e-9,
            "flag_lead_s": 1.2e-9, "offset_vc1_v": [0.4, 0.85, 1.3], "offset_table_s": [1e-12, -3e-12, 9e-12]}
    filtered = {"r1_ohm": 13e3, "c1_f": 120e-12, "c2_f": 7e-12, "r3_ohm": 8e3, "c3_f": 2.07e-12,
                "sample_start_s": 4.92e-9, "sample_stop_s": 9.91e-9, "preset_v": 0.85, "preset_tau_s": 0.41e-6,
                "clamp_v": 0.31}
    return {"pump": pump, "filter": filtered, "load_f": 0.4e-12, "still_load_f": 0.32e-12}


def test_bench_params_read_the_offset_at_vtune_and_take_the_still_load_out():
    params = pulses.bench_params(VDD, 0.625, fitted())
    assert params["pump"]["offset_s"] == pytest.approx(-1e-12)
    assert params["filter"]["c3_f"] == pytest.approx(1.75e-12)
    assert params["oscillator"]["vtune_cap_f"] == 0.4e-12
    assert params["filter"]["switch_charge_c"] == 0.0


@pytest.mark.parametrize("change", [
    lambda found: found["pump"].pop("icp_dn_a"),
    lambda found: found["filter"].pop("sample_stop_s"),
    lambda found: found.pop("still_load_f"),
    lambda found: found["filter"].update(c3_f="2 pF"),
    lambda found: found.update(still_load_f=3e-12),
])
def test_bench_params_refuse_missing_or_garbled_input(change):
    found = fitted()
    change(found)
    with pytest.raises(BenchError):
        pulses.bench_params(VDD, 0.625, found)


# models' trace

def test_read_trace_pairs_marks_into_cycles(tmp_path):
    path = tmp_path / "good.trace"
    path.write_text("V 1e-9 0.6 0.6 0\nV 4.5e-9 0.601 0.603 3e-14\nV 11e-9 0.601 0.603 3e-14\n"
                    "V 14.5e-9 0.602 0.605 6e-14\nRESULT violations 0\n")
    found = pulses.read_trace(path, 2)
    assert found["vtune_v"] == pytest.approx([0.601, 0.602])
    assert found["charge_c"] == pytest.approx([3e-14, 3e-14])


@pytest.mark.parametrize("text", [
    "V 1e-9 0.6 0.6 0\nV 4.5e-9 0.601 0.603 3e-14\n",
    "V 1e-9 0.6 0.6 0\nV 4.5e-9 0.601 nope 3e-14\nRESULT violations 0\n",
    "V 1e-9 0.6 0.6 0\nRESULT violations 0\n",
    "V 1e-9 0.6 0.6 0\nV 4.5e-9 0.601 0.603 3e-14\nRESULT violations 2\n",
])
def test_read_trace_refuses_short_garbled_or_failed_runs(tmp_path, text):
    path = tmp_path / "bad.trace"
    path.write_text(text)
    with pytest.raises(BenchError):
        pulses.read_trace(path, 1)
    with pytest.raises(BenchError):
        pulses.read_trace(tmp_path / "missing.trace", 1)


# the models' bench in Icarus

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="no Icarus")


def run_bench(folder, vvp, params, lines, name):
    (folder / f"{name}_params.txt").write_text(pulses.params_text(params))
    (folder / f"{name}_edges.txt").write_text("".join(f"{kind} {at:.15e}\n" for kind, at in lines))
    subprocess.run(["vvp", "-n", str(vvp), f"+params={folder / f'{name}_params.txt'}",
                    f"+edges={folder / f'{name}_edges.txt'}", f"+trace={folder / f'{name}.trace'}", "+lpf_start_v=0.6"],
                   check=True, capture_output=True, cwd=folder)
    return [[float(word) for word in line.split()[1:]] for line in (folder / f"{name}.trace").read_text().splitlines()
            if line.startswith("V")]


@needs_icarus
def test_bench_charge_and_switch_step(tmp_path):
    vvp = pulses.compile_bench(tmp_path)
    params = pulses.bench_params(VDD, 0.6, fitted())
    params["pump"] |= {"icp_up_a": 100e-6, "icp_dn_a": 100e-6, "offset_s": 0.0}
    ref = [5e-9, 15e-9]

    # fb 300 ps late, then 300 ps early: 30 fC in, then out
    lines = [("ref", at) for at in ref] + [("fb", ref[0] + 0.3e-9), ("fb", ref[1] - 0.3e-9)]
    lines += [("mark", at) for at in (3e-9, 12e-9, 22e-9)]
    rows = run_bench(tmp_path, vvp, params, lines, "charge")
    assert rows[1][3] - rows[0][3] == pytest.approx(30e-15, rel=1e-6)
    assert rows[2][3] - rows[1][3] == pytest.approx(-30e-15, rel=1e-6)

    # with fb on ref no charge moves, and vtune steps by the switch charge over C3 and the load as it closes
    closing = ref[0] + params["filter"]["sample_start_s"]
    lines = [("ref", at) for at in ref] + [("fb", at) for at in ref]
    lines += [("mark", closing - 1e-12), ("mark", closing + 1e-12)]
    for charge in (0.5e-15, -0.5e-15):
        params["filter"]["switch_charge_c"] = charge
        before, after = run_bench(tmp_path, vvp, params, lines, "switch")
        step = charge / (params["filter"]["c3_f"] + params["oscillator"]["vtune_cap_f"])
        assert after[1] - before[1] == pytest.approx(step, rel=0.01)
