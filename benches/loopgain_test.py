import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common, loopgain, pump  # noqa: E402
from budget import loop as linear  # noqa: E402

FILTER = {"r1_ohm": 13e3, "c1_f": 120e-12, "c2_f": 7e-12, "r3_ohm": 6.3e3, "c3_f": 2.33e-12}
SAMPLE = {"sample_start_s": 4.9e-9, "sample_stop_s": 9.9e-9}


def found(**changes):
    return {"icp_up_a": 100e-6, "icp_dn_a": 100e-6, **FILTER, **SAMPLE} | changes


# A loop with a closed form: C2, R3 and C3 negligible leave K (1 + s / wz) / s^2

def second_order(icp, r1, c1=120e-12, kvco=50e6, ratio=24.5):
    gain = icp * kvco / (ratio * c1)
    zero = 1 / (r1 * c1)
    squared = gain**2 / zero**2
    unity = math.sqrt((squared + math.sqrt(squared**2 + 4 * gain**2)) / 2)
    return unity / (2 * math.pi) / 1e6, math.degrees(math.atan(unity / zero))


def bare(icp, r1, up_share=0.5):
    # switch closed for all but 1 ps of the period
    return found(icp_up_a=2 * icp * up_share, icp_dn_a=2 * icp * (1 - up_share), r1_ohm=r1, c2_f=1e-16,
                 r3_ohm=1.0, c3_f=1e-16, sample_start_s=0.0, sample_stop_s=10e-9 - 1e-12)


@pytest.mark.parametrize("icp, r1", [(100e-6, 13e3), (200e-6, 13e3), (100e-6, 26e3), (100e-6, 1.8e3)])
def test_held_loop_matches_closed_form(icp, r1):
    figures = loopgain.gain_figures(loopgain.loop_of(bare(icp, r1)))
    bandwidth, margin = second_order(icp, r1)
    assert figures["held_bw_mhz"] == pytest.approx(bandwidth, rel=1e-4)
    assert figures["held_pm_deg"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("icp, r1", [(100e-6, 13e3), (200e-6, 13e3), (100e-6, 26e3)])
def test_sampled_loop_matches_closed_form_less_half_a_period(icp, r1):
    # 100 uA, 13 k: 0.434 MHz and 76.8 deg by hand; the charge lands once a period, which costs
    # half a period of delay at the crossover
    figures = loopgain.gain_figures(loopgain.loop_of(bare(icp, r1)))
    bandwidth, margin = second_order(icp, r1)
    assert figures["bw_mhz"] == pytest.approx(bandwidth, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin - 360 * bandwidth * 1e6 * 10e-9 / 2, abs=0.2)


def test_hand_figures_of_the_bare_loop():
    bandwidth, margin = second_order(100e-6, 13e3)
    assert bandwidth == pytest.approx(0.4338, abs=1e-3)
    assert margin == pytest.approx(76.76, abs=0.01)
    assert second_order(200e-6, 13e3)[0] / bandwidth > 1.5
    assert second_order(100e-6, 26e3)[0] / bandwidth > 1.5


@pytest.mark.parametrize("up_share", [0.4, 0.6])
def test_pump_current_is_the_mean_of_up_and_down(up_share):
    model = loopgain.loop_of(bare(100e-6, 13e3, up_share))
    assert model.icp == pytest.approx(100e-6)
    assert model.kvco == 50e6 and model.ratio == pytest.approx(24.5) and model.period == pytest.approx(10e-9)


@pytest.mark.parametrize("key, value", [("r1_ohm", -13e3), ("c1_f", 0.0), ("icp_up_a", math.nan),
                                        ("sample_stop_s", math.inf), ("c3_f", "garbled")])
def test_loop_refuses_bad_figures(key, value):
    with pytest.raises(common.BenchError):
        loopgain.loop_of(found(**{key: value}))


def test_loop_refuses_a_missing_figure():
    figures = found()
    del figures["r3_ohm"]
    with pytest.raises(common.BenchError, match="incomplete"):
        loopgain.loop_of(figures)


def test_gain_figures_refuse_a_loop_without_a_crossing():
    with pytest.raises(common.BenchError, match="loop gain"):
        loopgain.gain_figures(loopgain.loop_of(found(icp_up_a=1e-12, icp_dn_a=1e-12)))


# Pump currents from the charge a cycle

def charges(up, down, common_charge=3e-15):
    return {offset: common_charge + (up if offset > 0 else down) * offset
            for offset in (-pump.FAR, -pump.NEAR, pump.NEAR, pump.FAR)}


# The tables of the three decks, made by hand

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.15e")


def square(time, rises, width, vdd=1.8, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)]
    points.append((time[-1] + 1e-9, 0.0))
    stamps, values = zip(*points)
    return np.interp(time, stamps, values)


def write_decks(folder, up=120e-6, down=80e-6, filter_=FILTER, start=4.9e-9, stop=9.9e-9, vtune=0.835):
    # one run: a lead cycle, then each lag in turn, its charge spread over its cycle
    by_offset = charges(up, down)
    offsets = loopgain.static_offsets()
    time = np.linspace(0, pump.case_window(len(offsets) - 1)[1] + 0.5e-9, 60001)
    ref = 10.3e-9 + 10e-9 * np.arange(len(offsets) + 1)
    current = np.zeros_like(time)
    for position, offset in enumerate(offsets):
        opens, closes = pump.case_window(position)
        opens, closes = opens + 1e-10, closes - 1e-10
        current[(time >= opens) & (time <= closes)] = by_offset[offset] / (closes - opens)
    write_table(folder / "static_0.txt", {"time": time, "i(vvc1)": current, "v(refd)": square(time, ref, 5e-9),
                                          "v(fbd)": square(time, ref + np.array([offsets[0], *offsets]), 5e-9)})
    freq = np.geomspace(1e3, 1e9, 121)
    impedance, transfer = pump.filter_response(freq, **filter_)
    (folder / "filter.log").write_text(f"Note: op\nvtune_dc {vtune}\n No. of Data Rows : 121\n")
    write_table(folder / "filter_ac.txt", {"frequency": freq, "zre": impedance.real, "zim": impedance.imag,
                                           "hre": transfer.real, "him": transfer.imag})
    time = np.linspace(0, pump.SPUR_STOP, 16001)
    refd = np.arange(8) * 10e-9 + 10.3e-9 - 10e-9
    write_table(folder / "spur_1.txt", {
        "time": time, "v(ref_1)": square(time, refd - 0.3e-9, 5e-9), "v(refd_1)": square(time, refd, 5e-9),
        "v(smp_1)": square(time, refd + start, stop - start), "v(vtune_1)": 0.85 + 1e-4 * np.sin(2e8 * np.pi * time),
        "v(vc1_1)": np.full_like(time, 0.85)})


@pytest.fixture
def setting(tmp_path):
    return common.Setting("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0)


def test_analysis_of_known_tables(setting, tmp_path):
    write_decks(tmp_path)
    result = loopgain.analyse(setting, tmp_path)
    assert result["icp_up_ua"] == pytest.approx(120, rel=1e-6)
    assert result["icp_dn_ua"] == pytest.approx(80, rel=1e-6)
    assert result["r1_kohm"] == pytest.approx(13, rel=1e-4)
    assert result["c3_pf"] == pytest.approx(2.33, rel=1e-4)
    assert result["sample_start_ns"] == pytest.approx(4.9, abs=0.01)
    assert result["sample_stop_ns"] == pytest.approx(9.9, abs=0.01)
    model = linear.Loop(icp=100e-6, kvco=50e6, ratio=24.5, **dict(zip(("r1", "c1", "c2", "r3", "c3"), FILTER.values())),
                        sample_start=4.9e-9, sample_stop=9.9e-9)
    unity, margin = linear.crossover(lambda freq: linear.sampled_gain(model, freq))
    assert result["bw_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_analysis_sees_the_slipped_decimal_in_r1(setting, tmp_path):
    write_decks(tmp_path)
    clean = loopgain.analyse(setting, tmp_path)
    write_decks(tmp_path, filter_=FILTER | {"r1_ohm": 1.77e3})
    slipped = loopgain.analyse(setting, tmp_path)
    assert slipped["r1_kohm"] == pytest.approx(1.77, rel=1e-3)
    assert slipped["pm_deg"] < clean["pm_deg"] - 30
    assert slipped["bw_mhz"] < clean["bw_mhz"]


@pytest.mark.parametrize("name", ["static_0.txt", "filter_ac.txt", "filter.log", "spur_1.txt"])
def test_analysis_fails_on_a_missing_table(setting, tmp_path, name):
    write_decks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(common.BenchError):
        loopgain.analyse(setting, tmp_path)


@pytest.mark.parametrize("name", ["static_0.txt", "filter_ac.txt", "spur_1.txt"])
def test_analysis_fails_on_a_garbled_table(setting, tmp_path, name):
    write_decks(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "0.0 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(common.BenchError):
        loopgain.analyse(setting, tmp_path)


def test_analysis_fails_on_a_table_without_its_column(setting, tmp_path):
    write_decks(tmp_path)
    path = tmp_path / "static_0.txt"
    path.write_text(path.read_text().replace("i(vvc1)", "v(up)", 1))
    with pytest.raises(common.BenchError, match="i\\(vvc1\\)"):
        loopgain.analyse(setting, tmp_path)


@pytest.mark.parametrize("text", ["", "vtune_dc \n", "vtune_dc nan\n", "vtune_dc 0.84\nvtune_dc 0.84\n",
                                  "vtune_dc = 0.84\n"])
def test_analysis_fails_without_one_operating_point(setting, tmp_path, text):
    write_decks(tmp_path)
    (tmp_path / "filter.log").write_text(text)
    with pytest.raises(common.BenchError, match="vtune_dc"):
        loopgain.analyse(setting, tmp_path)


@pytest.mark.parametrize("vtune, passes", [(0.124, False), (0.81, True), (0.89, True), (0.95, False)])
def test_analysis_fails_on_an_operating_point_far_from_the_hold(setting, tmp_path, vtune, passes):
    write_decks(tmp_path, vtune=vtune)
    if passes:
        loopgain.analyse(setting, tmp_path)
    else:
        with pytest.raises(common.BenchError, match="operating point"):
            loopgain.analyse(setting, tmp_path)


def test_analysis_fails_on_a_filter_that_does_not_fit(setting, tmp_path):
    write_decks(tmp_path)
    path = tmp_path / "filter_ac.txt"
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    data[:, names.index("hre")] *= np.linspace(1, 3, len(data))
    write_table(path, dict(zip(names, data.T)))
    with pytest.raises(common.BenchError, match="fit"):
        loopgain.analyse(setting, tmp_path)


def test_main_fails_without_a_run(monkeypatch, tmp_path, capsys):
    def broken(setting):
        raise common.BenchError("ngspice failed")
    monkeypatch.setattr(loopgain, "measure", broken)
    monkeypatch.setattr(common, "setting", lambda folder: common.Setting("tt", tmp_path, tmp_path, tmp_path, 1.8, 27.0))
    assert loopgain.main() == 1
    assert "=" not in capsys.readouterr().out
