"""Tests of the vtune sense's threshold finding."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sense  # noqa: E402
from benches.common import BenchError  # noqa: E402

VDD = 1.8
ON, OFF, LOW, HIGH = 0.49, 0.23, 0.75, 0.95


def sweep(rising, on=ON, off=OFF):
    """A cell with hysteresis on the tail and a plain window on vtok, swept one way at 1 mV."""
    vtune = np.round(np.arange(0, 1801) * 1e-3, 6)
    if not rising:
        vtune = vtune[::-1]
    tail = np.where(vtune > on, VDD, 0.0) if rising else np.where(vtune > off, VDD, 0.0)
    vtok = np.where((vtune > LOW) & (vtune < HIGH), VDD, 0.0)
    return {"v(vtune)": vtune, "v(tail_en)": tail, "v(vtok)": vtok}


def write(path, columns, header="v-sweep v(vtune) v(tail_en) v(vtok)"):
    rows = [f"{value:.6e} {value:.6e} {tail:.6e} {ok:.6e}"
            for value, tail, ok in zip(columns["v(vtune)"], columns["v(tail_en)"], columns["v(vtok)"])]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_known_thresholds_both_ways():
    found = sense.thresholds(sweep(True), sweep(False), VDD)
    assert found["tail_on_v"] == pytest.approx(ON, abs=1e-3)
    assert found["tail_off_v"] == pytest.approx(OFF, abs=1e-3)
    assert found["vtok_low_v"] == pytest.approx(LOW, abs=1e-3)
    assert found["vtok_high_v"] == pytest.approx(HIGH, abs=1e-3)


def test_hops_inside_the_band_take_the_last_crossing():
    up, down = sweep(True), sweep(False)
    for start, stop in ((0.36, 0.362), (0.40, 0.41), (0.46, 0.47)):
        up["v(tail_en)"][(up["v(vtune)"] > start) & (up["v(vtune)"] < stop)] = VDD
    for start, stop in ((0.40, 0.42), (0.30, 0.31)):
        down["v(tail_en)"][(down["v(vtune)"] > start) & (down["v(vtune)"] < stop)] = 0.0
    found = sense.thresholds(up, down, VDD)
    assert found["tail_on_v"] == pytest.approx(ON, abs=1e-3)
    assert found["tail_off_v"] == pytest.approx(OFF, abs=1e-3)


def test_a_sweep_that_ends_in_the_old_state_fails():
    up = sweep(True)
    up["v(tail_en)"][up["v(vtune)"] > 1.5] = 0.0
    with pytest.raises(BenchError):
        sense.thresholds(up, sweep(False), VDD)


def ramp(hold=5):
    """One table of a ramp up then down, with holds at its low ends and a repeated point at its peak."""
    up, down = sweep(True), sweep(False)
    table = {name: np.concatenate([np.full(hold, up[name][0]), up[name], up[name][-1:], down[name][1:],
                                   np.full(hold, down[name][-1])]) for name in up}
    return table


def test_a_ramp_splits_into_its_halves():
    rising, falling = sense.ramp_halves(ramp())
    assert rising["v(vtune)"][0] == 0 and rising["v(vtune)"][-1] == pytest.approx(1.8)
    assert falling["v(vtune)"][0] == pytest.approx(1.8) and falling["v(vtune)"][-1] == 0
    found = sense.thresholds(rising, falling, VDD)
    assert found["tail_on_v"] == pytest.approx(ON, abs=1e-3)
    assert found["tail_off_v"] == pytest.approx(OFF, abs=1e-3)


def test_a_ramp_that_does_not_come_back_fails():
    table = {name: column[:2500] for name, column in ramp().items()}
    with pytest.raises(BenchError):
        sense.ramp_halves(table)


def test_swapped_sweeps_fail():
    with pytest.raises(BenchError):
        sense.thresholds(sweep(False), sweep(True), VDD)


def test_no_hysteresis_fails():
    with pytest.raises(BenchError):
        sense.thresholds(sweep(True, on=0.3), sweep(False, off=0.4), VDD)


def test_an_inverted_tail_fails():
    up, down = sweep(True), sweep(False)
    up["v(tail_en)"] = VDD - up["v(tail_en)"]
    with pytest.raises(BenchError):
        sense.thresholds(up, down, VDD)


def test_a_tail_that_never_turns_off_fails():
    down = sweep(False)
    down["v(tail_en)"][:] = VDD
    with pytest.raises(BenchError):
        sense.thresholds(sweep(True), down, VDD)


def test_a_vtok_window_that_never_opens_fails():
    up = sweep(True)
    up["v(vtok)"][:] = 0.0
    with pytest.raises(BenchError):
        sense.thresholds(up, sweep(False), VDD)


def test_reading_a_sweep_file(tmp_path):
    found = sense.read_sweep(write(tmp_path / "up.txt", sweep(True)))
    assert found["v(vtune)"][-1] == pytest.approx(1.8)
    assert sense.thresholds(found, sense.read_sweep(write(tmp_path / "down.txt", sweep(False))),
                            VDD)["tail_on_v"] == pytest.approx(ON, abs=1e-3)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(BenchError):
        sense.read_sweep(tmp_path / "missing.txt")
    with pytest.raises(BenchError):
        sense.read_sweep(write(tmp_path / "renamed.txt", sweep(True), "v-sweep v(vtune) v(tail) v(vtok)"))
    garbled = write(tmp_path / "garbled.txt", sweep(True))
    garbled.write_text(garbled.read_text().replace("1.000000e-03", "1.0e-03x", 1))
    with pytest.raises(BenchError):
        sense.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text("v-sweep v(vtune) v(tail_en) v(vtok)\n0 0 0 0\n")
    with pytest.raises(BenchError):
        sense.read_sweep(short)
