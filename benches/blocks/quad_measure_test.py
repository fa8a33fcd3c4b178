"""Known-answer tests of quad_measure on synthetic phases."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import quad_measure  # noqa: E402

VDD = 1.8
TCK = 400e-12
EDGE = 10e-12
STEP = 1e-12


def clock(time, period, rise, duty, drift=0.0):
    points_t, points_v = [], []
    for index, start in enumerate(np.arange(rise - period, time[-1] + period, period)):
        start += index * drift
        stop = start + duty * period
        points_t += [start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def write(tmp_path, name="quad_2500.txt", duty=(0.5, 0.5, 0.5, 0.5), shift=(0, 0, 0, 0), order=(0, 1, 2, 3), divide=2,
          ck_duty=0.5, skew=0.0, swing=None, drop=None, drift=(0, 0, 0, 0)):
    tck = 1e-6 / quad_measure.frequency_mhz(name)
    time = np.arange(0, 20e-9, STEP)
    period = divide * tck
    waves = {
        "v(vdd_q)": np.full_like(time, VDD),
        "v(ck)": clock(time, tck, 100e-12, ck_duty),
        "v(ckb)": clock(time, tck, 100e-12 + tck / 2 + skew, 0.5),
    }
    for k in range(4):
        rise = 150e-12 + order[k] * period / 4 + shift[k]
        waves[f"v({quad_measure.PHASES[k]})"] = clock(time, period, rise, duty[k], drift[k])
    waves["i(vq)"] = np.full_like(time, -1e-3)
    if swing is not None:
        waves["v(tp)"] = VDD + swing[0] * np.sin(2 * np.pi * time / tck)
        waves["v(tn)"] = VDD - swing[1] * np.sin(2 * np.pi * time / tck)
    waves.pop(drop, None)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([time, *waves.values()]), header=" ".join(["time", *waves]), comments="")
    return path


def figures(path):
    return quad_measure.measure(*quad_measure.load(path))


def test_ideal_phases(tmp_path):
    result = figures(write(tmp_path))
    assert result["quad_err_deg"] == pytest.approx(0, abs=0.01)
    assert result["duty_pct"] == pytest.approx(50, abs=0.01)
    assert result["ratio_min"] == result["ratio_max"] == 2
    assert result["fout_mhz"] == pytest.approx(1250, rel=1e-4)
    assert result["delay_ps"] == pytest.approx(50, abs=0.1)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert result["ck_duty_pct"] == pytest.approx(50, abs=0.02)
    assert result["ck_skew_ps"] == pytest.approx(0, abs=0.05)


def test_known_quadrature_error(tmp_path):
    # ph180 late by 5 degrees of 800 ps
    late = 5 / 360 * 2 * TCK
    result = figures(write(tmp_path, shift=(0, 0, late, 0)))
    assert result["quad_err_deg"] == pytest.approx(5, abs=0.02)


def test_falling_edges_count(tmp_path):
    # equal rising edges, ph90 falls 4 degrees early
    result = figures(write(tmp_path, duty=(0.5, 0.5 - 4 / 360, 0.5, 0.5)))
    assert result["quad_err_deg"] == pytest.approx(4, abs=0.02)


@pytest.mark.parametrize("first, second, worst", [(0.47, 0.525, 47.0), (0.525, 0.47, 47.0), (0.48, 0.53, 53.0), (0.53, 0.48, 53.0)])
def test_duty_farthest_from_half(tmp_path, first, second, worst):
    result = figures(write(tmp_path, duty=(first, second, 0.5, 0.5)))
    assert result["duty_pct"] == pytest.approx(worst, abs=0.02)


def test_drifting_phase_fails(tmp_path):
    # ph90 walks 0.1 degree a period, 1 degree over the window
    with pytest.raises(quad_measure.MeasureError, match="not settled"):
        figures(write(tmp_path, drift=(0, 0.1 / 360 * 2 * TCK, 0, 0)))


def test_reversed_order(tmp_path):
    result = figures(write(tmp_path, order=(0, 3, 2, 1)))
    assert result["quad_err_deg"] == pytest.approx(180, abs=0.1)


def test_divide_by_four_seen(tmp_path):
    result = figures(write(tmp_path, divide=4))
    assert result["ratio_min"] == result["ratio_max"] == 4


def test_stuck_phase_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[5] = "0.0"
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]))
    with pytest.raises(quad_measure.MeasureError):
        figures(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "quad_2450.txt"
    path.write_text("time v(ck)\n0 1 2\nnot a number\n")
    with pytest.raises(quad_measure.MeasureError):
        quad_measure.load(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(quad_measure.MeasureError, match="v\\(ph90\\)"):
        quad_measure.load(write(tmp_path, drop="v(ph90)"))


def test_headerless_file_fails(tmp_path):
    path = write(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]))
    with pytest.raises(quad_measure.MeasureError):
        quad_measure.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(quad_measure.MeasureError):
        quad_measure.main([str(tmp_path / "quad_2450.txt")])


def test_clock_duty(tmp_path):
    result = figures(write(tmp_path, ck_duty=0.45))
    assert result["ck_duty_pct"] == pytest.approx(45, abs=0.02)


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_clock_skew_sign(tmp_path, skew):
    result = figures(write(tmp_path, skew=skew))
    assert result["ck_skew_ps"] == pytest.approx(1e12 * skew, abs=0.05)


@pytest.mark.parametrize("swing, least", [((0.4, 0.5), 0.4), ((0.5, 0.4), 0.4)])
def test_tank_swing_of_the_smaller_side(tmp_path, swing, least):
    result = figures(write(tmp_path, swing=swing))
    assert result["tank_swing_v"] == pytest.approx(least, abs=0.002)


def test_no_tank_swing_without_tank(tmp_path):
    assert "tank_swing_v" not in figures(write(tmp_path))


def summary(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_operating_range_summary(tmp_path, capsys):
    inside = write(tmp_path, "quad_2450.txt", duty=(0.49, 0.5, 0.5, 0.5))
    outside = write(tmp_path, "quad_2800.txt", duty=(0.45, 0.5, 0.5, 0.5))
    quad_measure.main([str(inside), str(outside)])
    lines = summary(capsys)
    assert lines["duty_pct"] == pytest.approx(49, abs=0.02)
    assert lines["duty_pct_2800"] == pytest.approx(45, abs=0.02)


@pytest.mark.parametrize("first, second, worst", [(0.49, 0.515, 51.5), (0.515, 0.49, 51.5), (0.485, 0.51, 48.5), (0.51, 0.485, 48.5)])
def test_duty_worst_over_frequencies(tmp_path, capsys, first, second, worst):
    low = write(tmp_path, "quad_2400.txt", duty=(0.5, 0.5, first, 0.5))
    high = write(tmp_path, "quad_2500.txt", duty=(second, 0.5, 0.5, 0.5))
    quad_measure.main([str(low), str(high)])
    assert summary(capsys)["duty_pct"] == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_quadrature_worst_over_frequencies(tmp_path, capsys, first, second):
    degree = 2e-6 / 360
    low = write(tmp_path, "quad_2400.txt", shift=(0, first * degree / 2400, 0, 0))
    high = write(tmp_path, "quad_2500.txt", shift=(0, 0, 0, second * degree / 2500))
    quad_measure.main([str(low), str(high)])
    assert summary(capsys)["quad_err_deg"] == pytest.approx(2.5, abs=0.02)


def test_divide_by_four_fails_in_operating_range(tmp_path):
    with pytest.raises(quad_measure.MeasureError, match="ratio"):
        quad_measure.main([str(write(tmp_path, "quad_2450.txt", divide=4))])


def test_wrong_frequency_fails_in_operating_range(tmp_path):
    # a 2.5 GHz run filed as 2400 MHz is 4% off
    path = write(tmp_path, "quad_2500.txt")
    with pytest.raises(quad_measure.MeasureError, match="half the clock"):
        quad_measure.main([str(path.rename(tmp_path / "quad_2400.txt"))])


def test_crossings_direction():
    time = np.linspace(0, 1, 1001)
    wave = np.sin(2 * math.pi * time)
    assert quad_measure.crossings(time, wave, 0.5, True) == pytest.approx([1 / 12], abs=1e-4)
    assert quad_measure.crossings(time, wave, 0.5, False) == pytest.approx([5 / 12], abs=1e-4)
