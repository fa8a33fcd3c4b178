"""Tests of what tests/cases/make_sets.py adds to the logic bench's sets: the tracking section's moves,
the drifts against the set's temperature and the track's settings."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT))

import make_sets  # noqa: E402
from benches.common import BenchError  # noqa: E402

TABLE = [[0.0, 2.4140e9], [0.45, 2.4370e9], [0.85, 2.4533e9], [0.9, 2.4547e9], [0.95, 2.4566e9],
         [1.35, 2.4872e9], [1.771875, 2.4969e9]]


def test_track_moves_from_mid_code():
    down, up = make_sets.track_moves(TABLE, 1.8)
    assert down == pytest.approx(-40.7e6)
    assert up == pytest.approx(42.2e6)
    # mid-code between two points is read on the line between them
    shifted = [[vtrk, hz] for vtrk, hz in TABLE if vtrk != 0.9]
    assert make_sets.track_moves(shifted, 1.8)[1] == pytest.approx(2.4969e9 - (2.4533e9 + 2.4566e9) / 2)


@pytest.mark.parametrize("table", [
    list(reversed(TABLE)),
    TABLE[:1],
    [[0.0, 2.41e9], [0.45, 2.43e9]],
    [*TABLE[:3], [0.9, float("nan")], *TABLE[4:]],
    [],
    [[0.0, 2.41e9, 1.0], [0.9, 2.45e9, 1.0]],
])
def test_track_moves_refuse_a_garbled_table(table):
    with pytest.raises(BenchError):
        make_sets.track_moves(table, 1.8)


def test_drifts_against_the_sets_temperature():
    summary = {"temp": 27.0, "drift_runs_hz": {"-40": 2.4623e9, "27": 2.4519e9, "125": 2.4323e9}}
    cold, hot, whole = make_sets.drifts(summary)
    assert cold == pytest.approx(10.4e6)
    assert hot == pytest.approx(-19.6e6)
    assert whole == pytest.approx(-30.0e6)
    # a set that runs at 125 C has no hot drift, and its cold one is the whole drift reversed
    cold, hot, whole = make_sets.drifts({"temp": 125.0, "drift_runs_hz": {"-40": 2.4623e9, "125": 2.4323e9}})
    assert (cold, hot) == (pytest.approx(30.0e6), 0.0) and whole == pytest.approx(-cold)


def test_drifts_need_every_run():
    with pytest.raises(BenchError):
        make_sets.drifts({"temp": 27.0, "drift_runs_hz": {"-40": 2.4623e9, "125": 2.4323e9}})


def test_track_params_at_tt():
    track = make_sets.track_params("tt", 1.8)
    assert track["high_rise_v"] == pytest.approx(1.116)
    assert track["low_rise_v"] == pytest.approx(0.486)
    assert track["low_rise_v"] < track["low_fall_v"] < track["high_fall_v"] < track["high_rise_v"]
    assert track["lsb_v"] == pytest.approx(0.028125)
    assert track["tau_s"] == pytest.approx(219.6e-6)
    assert track["hold_tau_s"] == pytest.approx(3.33e-6 / math.log(124))
    assert make_sets.track_params("ss", 1.71)["lsb_v"] == pytest.approx(1.71 / 64)
    with pytest.raises(KeyError):
        make_sets.track_params("sf", 1.8)
