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
    assert not any("xtank" in line for line in lines if line.startswith(".ic"))
    assert "vbank0 bank0 0 0.91760" in lines
    assert "sbank0 xhutch.xvco.xtank.gp0 bank0 bank_release 0 bank_hold" in lines
    # closed (1 mohm) while the control is low, through the whole operating point, and open from 0.1 ps
    assert "vbank_release bank_release 0 pwl(0 0 1.0e-13 1.800)" in lines
    assert ".model bank_hold sw vt=0.900 vh=0 ron=1e15 roff=1e-3" in lines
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


def test_whole_table_sorts_by_vtune_and_refuses_a_table_that_does_not_rise():
    table = loop.whole_table(6, [0.6, 0.3, 1.0, 0.45], [2.46e9, 2.43e9, 2.47e9, 2.44e9])
    assert table == {"table_v": [0.3, 0.45, 0.6, 1.0], "table_hz": [2.43e9, 2.44e9, 2.46e9, 2.47e9]}
    with pytest.raises(BenchError, match="does not rise"):
        loop.whole_table(6, [0.3, 0.6, 1.0], [2.43e9, 2.47e9, 2.46e9])
