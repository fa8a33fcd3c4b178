"""Tests of the loop bench's netlist handling: the track's view for the settling run and the deck's start."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from benches.common import BenchError  # noqa: E402

TRACK = """.subckt track zero code[1] code[0] hold high low vtrk vdd vss
XRL1 ref vdd vss sky130_fd_pr__res_high_po_0p35 L=100
XRL2 vss ref vss sky130_fd_pr__res_high_po_0p35 L=100
XMA high zero ref vss sky130_fd_pr__nfet_01v8 L=1 W=4
+ ad='W * 0.29' as='W * 0.29'
XMB low ref zero vdd sky130_fd_pr__pfet_01v8 L=1 W=4
XMC codeb code[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XRD tap codeb vss sky130_fd_pr__res_high_po_0p35 L=2
XRF tap vtrk vss sky130_fd_pr__res_high_po_0p35 L=500
XMS tap hold vtrk vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XCF vtrk vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Cdecouple vdd vss 1p
.ends
"""


def test_track_view_keeps_the_comparators_and_drops_the_dac():
    view = loop.comparator_view(TRACK)
    names = [line.split()[0] for line in view.splitlines() if line[:1] in "XRCxrc"]
    assert names == ["XRL1", "XRL2", "XMA", "XMB", "rtie_vtrk"]
    assert ".subckt track_settle zero code[1] code[0] hold high low vtrk vdd vss" in view
    assert "ad='W * 0.29'" in view


def test_track_view_fails_where_the_dac_shares_a_net_with_the_comparators():
    with pytest.raises(BenchError, match="share nets"):
        loop.comparator_view(TRACK.replace("XRF tap vtrk", "XRF ref vtrk"))
    with pytest.raises(BenchError, match="no comparators"):
        loop.comparator_view(TRACK.replace(" high ", " up ", 1).replace("XMA high", "XMA up"))


HUTCH = """.subckt hutch vdd vss
xsense vtune bias_en tail_en vtok vdd vss vsense
xlpf vc1 vtune zero smp smpb vss lpf
.ends
.subckt lpf vc1 vtune zero smp smpb vss
XR3 vtune sample vss sky130_fd_pr__res_high_po_0p69 L=13.3
XC3 vtune vss sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4 MF=1
.ends
.subckt vsense vtune en tail_en vtok vdd vss
.ends
"""


def test_deck_start_puts_vtune_below_the_preset_by_its_move():
    preset = loop.Preset(6, 0.64, [], [], bias_ic={"gp0": 0.9176}, vtune_move=0.0024)
    lines = loop.preset_ic(HUTCH, "xhutch.xlpf", None, "xhutch.xvco.xtank", preset, 1.8)
    assert "v(xhutch.vtune)=0.63760" in lines[0] and "v(xhutch.vc1)=0.64000" in lines[0]
    assert "v(xhutch.xlpf.sample)=0.64000" in lines[0]
    assert lines[1] == ".ic v(xhutch.xvco.xtank.gp0)=0.91760"
    held = loop.preset_ic(HUTCH, "xhutch.xlpf", None, "xhutch.xvco.xtank", preset, 1.8, vtune_held=True)
    assert "v(xhutch.vtune)=0.64000" in held[0]


def child_nice():
    import subprocess
    command = [sys.executable, "-c", "import os; print(os.getpriority(os.PRIO_PROCESS, 0))"]
    return int(subprocess.run(command, capture_output=True, text=True, check=True).stdout)


def test_lowered_runs_start_below_the_caller_and_leave_it_as_it_was():
    import os
    own = os.getpriority(os.PRIO_PROCESS, 0)
    assert loop.lowered(child_nice) == min(own + loop.SIDE_NICENESS, 19)
    assert child_nice() == own
    assert os.getpriority(os.PRIO_PROCESS, 0) == own


def test_lowered_passes_a_failure_on():
    def fails():
        raise BenchError("no run")
    with pytest.raises(BenchError, match="no run"):
        loop.lowered(fails)


PRESET = {"band": 6, "vtune": 0.62, "table_v": [0.3, 1.0], "table_hz": [2.40e9, 2.47e9], "load_f": 3e-13}


def test_committed_preset_reads_a_generated_file(tmp_path, monkeypatch):
    import json
    monkeypatch.setattr(loop, "PRESETS", tmp_path)
    (tmp_path / "tt.json").write_text(json.dumps({"generated_by": loop.PRESET_NOTE, **PRESET}))
    preset = loop.committed_preset("tt")
    assert (preset.band, preset.vtune, preset.load_f) == (6, 0.62, 3e-13)


@pytest.mark.parametrize("text", [None, "{", '{"band": 6}', '{"generated_by": "x", "band": 6, "vtune": 0.62}',
                                  '{"generated_by": "x", "band": 6, "vtune": 0.62, "table_v": [], "table_hz": [], "volts": 1}'])
def test_committed_preset_missing_or_garbled_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(loop, "PRESETS", tmp_path)
    if text is not None:
        (tmp_path / "ss.json").write_text(text)
    with pytest.raises(BenchError):
        loop.committed_preset("ss")


def test_same_deck_ignores_the_name_alone(tmp_path):
    ran = tmp_path / "deck.spice"
    ran.write_text("* whole deck (deck)\n.ic v(vtune)=0.73490\nwrdata deck.dat v(ph0)\n")
    same = tmp_path / "deck_check.spice"
    same.write_text("* whole deck (deck_check)\n.ic v(vtune)=0.73490\nwrdata deck_check.dat v(ph0)\n")
    moved = tmp_path / "deck_moved.spice"
    moved.write_text("* whole deck (deck_moved)\n.ic v(vtune)=0.73491\nwrdata deck_moved.dat v(ph0)\n")
    assert loop.same_deck(ran, same)
    assert not loop.same_deck(ran, moved)
    assert not loop.same_deck(same, moved)


def test_commit_presets_needs_every_corner(tmp_path, monkeypatch):
    import json
    monkeypatch.setattr(loop, "PRESETS", tmp_path / "presets")
    for corner in ("tt", "ss"):
        (tmp_path / corner / "loop").mkdir(parents=True)
        (tmp_path / corner / "loop" / "preset.json").write_text(json.dumps(PRESET))
    with pytest.raises(BenchError, match="ff"):
        loop.commit_presets(tmp_path)
    (tmp_path / "ff" / "loop").mkdir(parents=True)
    (tmp_path / "ff" / "loop" / "preset.json").write_text(json.dumps(PRESET | {"band": 12}))
    loop.commit_presets(tmp_path)
    assert loop.committed_preset("ff").band == 12
    assert loop.committed_preset("tt").band == 6
