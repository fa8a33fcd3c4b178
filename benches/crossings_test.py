import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import crossings  # noqa: E402

VDD = 1.8
FREQUENCY = 2.3e9
RAMP_END = 20e-9


def startup_record(frequency=FREQUENCY, amplitude=0.6, grown=40e-9, stop=140e-9, clock_divide=1):
    """Tank that grows linearly from the end of the supply ramp to its full amplitude at grown."""
    time = np.arange(0, stop, 2e-12)
    envelope = amplitude * np.clip((time - RAMP_END) / (grown - RAMP_END), 0, 1)
    phase = 2 * math.pi * frequency * time
    diff = envelope * np.sin(phase)
    ck = np.where(np.sin(phase / clock_divide) > 0, VDD, 0.0)
    core = np.full_like(time, -2.5e-3)
    buffer = np.full_like(time, -1e-3)
    vdd = np.full_like(time, VDD)
    return time, VDD + diff / 2, VDD - diff / 2, ck, core, buffer, vdd


def write_wave(folder, record):
    columns = []
    time = record[0]
    for wave in record[1:4] + (np.zeros_like(time), np.zeros_like(time)) + record[4:]:
        columns += [time, wave]
    np.savetxt(folder / "wave.txt", np.column_stack(columns))


def test_startup_known_tank():
    figures = crossings.startup_figures(*startup_record())
    assert figures["f_ghz"] == pytest.approx(2.3, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.6, rel=0.01)
    assert figures["startup_ns"] == pytest.approx(0.9 * 20, abs=0.3)
    assert figures["core_power_mw"] == pytest.approx(4.5, rel=1e-6)
    assert figures["buffer_power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["ck_low_v"] == 0 and figures["ck_high_v"] == VDD


def test_startup_other_frequency_and_time():
    figures = crossings.startup_figures(*startup_record(frequency=1.15e9, grown=60e-9))
    assert figures["f_ghz"] == pytest.approx(1.15, rel=1e-4)
    assert figures["startup_ns"] == pytest.approx(0.9 * 40, abs=0.3)


def test_startup_dead_tank_fails():
    with pytest.raises(crossings.MeasureError, match="not oscillating"):
        crossings.startup_figures(*startup_record(amplitude=0.01))


def test_startup_still_growing_fails():
    with pytest.raises(crossings.MeasureError, match="moves"):
        crossings.startup_figures(*startup_record(grown=200e-9))


def test_startup_clock_not_following_fails():
    with pytest.raises(crossings.MeasureError, match="ck has"):
        crossings.startup_figures(*startup_record(clock_divide=2))


def test_startup_post_reads_wrdata_pairs(tmp_path):
    write_wave(tmp_path, startup_record())
    figures = crossings.parse_figures(crossings.startup_post(tmp_path))
    assert figures["f_ghz"] == pytest.approx(2.3, rel=1e-4)
    assert figures["core_power_mw"] == pytest.approx(4.5, rel=1e-4)


def test_startup_post_missing_or_garbled(tmp_path):
    with pytest.raises(crossings.MeasureError):
        crossings.startup_post(tmp_path)
    (tmp_path / "wave.txt").write_text("0 1 2\n1 2 x\n")
    with pytest.raises(crossings.MeasureError):
        crossings.startup_post(tmp_path)
    record = startup_record()
    np.savetxt(tmp_path / "wave.txt", np.column_stack(record[:3]))
    with pytest.raises(crossings.MeasureError, match="shape"):
        crossings.startup_post(tmp_path)


def test_parse_figures_takes_numbers_only():
    text = "noise\nf_ghz = 2.25\n  duty_pct = 5.0e+01\nbad = 1.2.3\nlabel = ok\nx = 1 2\n"
    assert crossings.parse_figures(text) == {"f_ghz": 2.25, "duty_pct": 50.0}


def test_verdict_bounds_and_missing():
    deck = crossings.Deck("quadrature", "quad_qgen", ["delay_ps"],
                          [crossings.Check("quad_err_deg", source="quad_error"),
                           crossings.Check("duty_pct", source="duty")])
    bounds = {"quad_error": (-math.inf, 3.0), "duty": (48.0, 52.0)}
    assert crossings.verdict(deck, {"quad_err_deg": 2.9, "duty_pct": 50.5, "delay_ps": 200}, bounds) == []
    causes = crossings.verdict(deck, {"quad_err_deg": 3.1, "duty_pct": 47.9, "delay_ps": 200}, bounds)
    assert causes == ["quad_err_deg = 3.1, at most 3 (row quad_error)", "duty_pct = 47.9, at least 48 (row duty)"]
    causes = crossings.verdict(deck, {"quad_err_deg": float("nan"), "delay_ps": 200}, bounds)
    assert causes == ["quad_err_deg not printed", "duty_pct not printed"]
    assert crossings.verdict(deck, {}, bounds) == ["no figure printed"]


def test_verdict_unknown_row_fails():
    deck = crossings.Deck("oscillator", "vco_startup", [], [crossings.Check("f_ghz", source="no_such_row")])
    with pytest.raises(crossings.MeasureError):
        crossings.verdict(deck, {"f_ghz": 2.3}, {})


def test_rows_of_the_locked_files():
    bounds = crossings.rows()
    assert bounds["cover_low"] == (-math.inf, 2.40)
    assert bounds["duty"] == (48, 52)
    assert bounds["flag_lag"] == (-math.inf, 2.5)


def quad_deck():
    return next(deck for deck in crossings.DECKS if deck.name == "quad")


def test_signoff_deck_gets_its_cells_and_the_corner(tmp_path):
    crossings.write_deck(quad_deck(), "ss_cold", tmp_path)
    text = (tmp_path / "deck.spice").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* HUTCH quad bench")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    for cell in ("coil", "vcobuf", "div2q", "qbuf", "div23"):
        assert f".include {crossings.ROOT}/build/xschem/{cell}.spice" in text
    assert "$ROOT" not in text
    header = (tmp_path / "header.spice").read_text()
    assert "ss_cold" in header and "-40" in header


def test_signoff_deck_without_a_netlist_is_a_miss(tmp_path):
    deck = crossings.Deck("quadrature", "quad", [], source="benches/quad.spice", cells=["nocell"])
    with pytest.raises(crossings.MeasureError, match="nocell"):
        crossings.write_deck(deck, "tt", tmp_path)


def test_signoff_post_reads_the_folder_and_fails_on_a_missing_wave(tmp_path):
    (tmp_path / "run.log").write_text("tank_mhz_2400 = 2400.1\ntank_mhz_2500 = 2499.9\n")
    with pytest.raises(crossings.MeasureError, match="quad_post.py"):
        crossings.signoff_post("quad_post.py")(tmp_path)


def test_ngspice_gets_signoffs_start_up_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    env = crossings.ngspice_env()
    lines = (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines and "set num_threads=1" in lines
    assert env["OMP_NUM_THREADS"] == "1"


def command_deck(tmp_path, body):
    script = tmp_path / "bench.py"
    script.write_text("import os, sys\n" + body)
    return crossings.Deck("loop", "fake", ["bw_mhz"], [crossings.Check("bw_mhz", low=0.25, high=0.7)],
                          command=str(script))


def test_command_deck_runs_at_the_corner_in_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
    deck = command_deck(tmp_path, "ok = os.environ['SIGNOFF_CORNER'] == 'ss_cold' and "
                                  "os.environ['SIGNOFF_DIR'].endswith('fake_ss_cold')\n"
                                  "print('bw_mhz = 0.4' if ok else 'bw_mhz = 9')\n")
    result = crossings.run(deck, "ss_cold", {}, math.inf)
    assert result.state == "pass" and result.figures["bw_mhz"] == 0.4


def test_command_deck_out_of_bounds_or_failing_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path / "out")
    low = crossings.run(command_deck(tmp_path, "print('bw_mhz = 0.2')\n"), "tt", {}, math.inf)
    assert low.state == "miss" and "at least 0.25" in low.causes[0]
    failed = crossings.run(command_deck(tmp_path, "print('bw_mhz = 0.4')\nsys.exit(3)\n"), "tt", {}, math.inf)
    assert failed.state == "miss" and "command exit 3" in failed.causes


def test_static_deck_alone_takes_the_static_crossings():
    static = [deck for deck in crossings.DECKS if deck.name == "pump_static"]
    assert len(static) == 1
    extra = [corner["name"] for corner in crossings.corner_header.STATIC_CROSSINGS]
    assert extra and static[0].corners() == crossings.SHARED + extra
    assert set(crossings.CORNERS) == set(crossings.SHARED + extra)
    for deck in crossings.DECKS:
        if deck is not static[0]:
            assert deck.corners() == crossings.SHARED


def test_static_crossings_have_a_header_each():
    known = crossings.corner_header.corners()
    for corner in crossings.corner_header.STATIC_CROSSINGS:
        text = crossings.corner_header.header(known[corner["name"]])
        assert f".temp {corner['temp']}" in text and f".param vdd={corner['vdd']}" in text
        assert f"corners/{corner['process']}.spice" in text
