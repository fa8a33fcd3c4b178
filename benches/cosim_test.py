"""Tests of the d_cosim module naming and the co-simulation checks around ngspice runs."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common, loop  # noqa: E402
from benches.common import BenchError  # noqa: E402
from budget.measure import read_wrdata  # noqa: E402

ROOT = common.ROOT
VDD = 1.8
NETS = ["p3", "p2", "p1", "p0", "b3", "b2", "b1", "b0", "en", "preset", "bias_en"]
FLAGS = ["lock", "lol", "cal_fail", "cfg_err"]
TRACK = ["t5", "t4", "t3", "t2", "t1", "t0", "hold"]
RUNNING = '"+start_band=5" "+n_int=24" "+frac=0" "+pump_en=1"'
STEP = '"+step_ns=40" "+step_frac=32768"'
# The modules are built with a track interval of 4 ref cycles, so a 140 ns run sees three steps.
TRACK_CYCLES = 4
LEVELS = {"up": "one zero", "down": "zero one"}

CONSTANTS = """* Constant levels
aone one logic_one
.model logic_one d_pullup
azero zero logic_zero
.model logic_zero d_pulldown
"""

SAVE = """.control
set num_threads=1
tran 10p 140n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata p.txt {vectors}
quit
.endc
.end
"""


def digital(nets):
    return " ".join(f"d{net}" for net in nets)


def logic_deck(module, arguments=f"{RUNNING} {STEP}", track="up"):
    analog = NETS + TRACK
    return f"""hutch_ctrl through d_cosim, running at band 5 and ratio 24.0, then a fraction of 0.5 committed

* ref rises at 2, 12, 22 ns, fb at 4, 14, 24 ns
vref ref 0 pulse(0 {VDD} 2n 100p 100p 4.9n 10n)
vfb fb 0 pulse(0 {VDD} 4n 100p 100p 4.9n 10n)
ainputs [ref fb] [dref dfb] bridge_in
.model bridge_in adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=20p fall_delay=20p)

{CONSTANTS}
* Logic, with the track's comparators held {track}
alogic [dref one dfb zero zero {LEVELS[track]}]
+ [{digital(NETS + FLAGS + TRACK)}] logic
.model logic d_cosim simulation="ivlng"
+ sim_args=["{module}" {arguments}] delay=20p

aout [{digital(analog)}] [{" ".join(analog)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={VDD} t_rise=50p t_fall=50p)

{SAVE.format(vectors=" ".join(f"v({net})" for net in analog))}"""


def settle_deck(module, track="up"):
    outputs = ["fb", "ph0", "b3", "b2", "b1", "b0", "en", "preset", "bias_en"]
    analog = outputs + TRACK
    return f"""settle_cosim through d_cosim, running at band 5 and ratio 24.0 from a 2.4 GHz clock

* ck at 2.4 GHz from 0.1 ns, ref rises at 2, 12, 22 ns
vck ck 0 pulse(0 {VDD} 0.1n 20p 20p 188.333p 416.667p)
vref ref 0 pulse(0 {VDD} 2n 100p 100p 4.9n 10n)
ainputs [ck ref] [dck dref] bridge_in
.model bridge_in adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=20p fall_delay=20p)

{CONSTANTS}
* Logic and divider, with the track's comparators held {track}
alogic [dck dref one zero zero {LEVELS[track]}] [{digital(outputs + FLAGS + TRACK)}] logic
.model logic d_cosim simulation="ivlng"
+ sim_args=["{module}" {RUNNING}] delay=20p

aout [{digital(analog)}] [{" ".join(analog)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={VDD} t_rise=50p t_fall=50p)

{SAVE.format(vectors=" ".join(f"v({net})" for net in analog))}"""


def compile_module(folder, top, sources):
    # A capital in the name checks that cosim_module lowercases it.
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    path = folder / f"{top.title()}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.TRACK_CYCLES={TRACK_CYCLES}", "-o", str(path),
                             *map(str, sources)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


LOGIC = [ROOT / "benches/cosim/hutch_ctrl_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_module(tmp_path_factory.mktemp("Build"), "hutch_ctrl_cosim", LOGIC)


@pytest.fixture(scope="module")
def compiled_settle(tmp_path_factory):
    return compile_module(tmp_path_factory.mktemp("Build"), "settle_cosim",
                          [ROOT / "benches/cosim/settle_cosim.sv", *LOGIC])


@pytest.fixture
def folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = tmp_path / "RunFolder_CAPS"
    path.mkdir()
    return path


def write_deck(folder, text, name="deck.spice"):
    path = folder / name
    path.write_text(text)
    return path


# Module copy

def test_module_copy_is_lowercase_and_whole(compiled, folder):
    name = common.cosim_module(compiled, folder)
    assert name == "hutch_ctrl_cosim.vvp"
    assert (folder / name).read_bytes() == compiled.read_bytes()
    assert not list(folder.glob("*.part"))


# Real co-simulation

def track_codes(time, vectors, start, end):
    """The distinct track codes on the bridged nets between two times, each bit judged at vdd/2."""
    inside = (time > start) & (time < end)
    assert inside.sum() > 10, "no samples in the window"
    bits = np.array([vectors[f"v({net})"][inside] > VDD / 2 for net in TRACK[:6]], dtype=int)
    weights = 1 << np.arange(5, -1, -1)
    return set((weights @ bits).tolist())


# The asserted comparator reaches the tracker through its synchroniser on the ref edge at 22 ns, and
# the code steps on every fourth edge from there (52, 92 and 132 ns). The windows leave out 1 to 2 ns
# around each step.
STEPS = {"up": [32, 33, 34, 35], "down": [32, 31, 30, 29]}
WINDOWS = [(1e-9, 51e-9), (54e-9, 91e-9), (94e-9, 131e-9), (134e-9, 140e-9)]


def check_track(time, vectors, track):
    assert [track_codes(time, vectors, *window) for window in WINDOWS] == [{code} for code in STEPS[track]]
    assert max(vectors["v(hold)"][time > 1e-9]) < 0.1 * VDD


@pytest.mark.parametrize("track", ["up", "down"])
def test_logic_runs_from_a_folder_with_capitals(compiled, folder, track):
    module = common.cosim_module(compiled, folder)
    deck = write_deck(folder, logic_deck(module, track=track))
    common.ngspice(deck, ["p.txt"])

    time, vectors = read_wrdata(folder / "p.txt")
    assert time[-1] == pytest.approx(140e-9)
    assert vectors["v(p3)"][0] < 0.1 * VDD
    before = (time > 1e-9) & (time < 40e-9)
    for net in ["p3", "b2", "b0", "en", "bias_en"]:
        assert min(vectors[f"v({net})"][before]) > 0.9 * VDD, net
    for net in ["p2", "p1", "p0", "b3", "b1", "preset"]:
        assert max(vectors[f"v({net})"][before]) < 0.1 * VDD, net

    # The fraction is written on the ref edge at 52 ns and committed on that at 72 ns. The new ratio
    # is held at 82 ns, crosses to fb on the edges at 84 and 94 ns and is loaded at 104 ns, and the
    # modulator counts with it from 114 ns. Each edge is seen 20 ps after it crosses vdd/2, give or
    # take the bridge's time step.
    taken = loop.fraction_taken(deck.with_suffix(".log"), 32768)
    assert taken == pytest.approx(114.07e-9, abs=10e-12)
    late = time > taken + 1e-9
    assert max(vectors["v(p0)"][late]) > 0.9 * VDD
    assert min(vectors["v(b0)"][late]) > 0.9 * VDD

    # The tracker starts released at mid-code, and the kept-band commit at 72 ns leaves it running.
    check_track(time, vectors, track)


@pytest.mark.parametrize("track", ["up", "down"])
def test_settle_wrapper_divides_and_tracks(compiled_settle, folder, track):
    module = common.cosim_module(compiled_settle, folder)
    deck = write_deck(folder, settle_deck(module, track))
    common.ngspice(deck, ["p.txt"])

    time, vectors = read_wrdata(folder / "p.txt")
    assert time[-1] == pytest.approx(140e-9)

    # fb divides the 2.4 GHz clock by 24 at N.F = 24.0, and ph0 by 2. An edge is read to the nearest
    # sample, 10 ps or less apart.
    def rising(net):
        level = vectors[f"v({net})"] > VDD / 2
        return time[1:][level[1:] & ~level[:-1]]

    fb = rising("fb")
    assert len(fb) >= 12
    assert np.diff(fb) == pytest.approx(24 / 2.4e9, abs=20e-12)
    assert np.diff(rising("ph0")) == pytest.approx(2 / 2.4e9, abs=20e-12)

    steady = time > 1e-9
    for net in ["b2", "b0", "en", "bias_en"]:
        assert min(vectors[f"v({net})"][steady]) > 0.9 * VDD, net
    for net in ["b3", "b1", "preset"]:
        assert max(vectors[f"v({net})"][steady]) < 0.1 * VDD, net
    check_track(time, vectors, track)


def test_old_widths_stop_the_run(compiled, folder):
    # The five inputs and fifteen outputs of the wrapper before the track joined it
    module = common.cosim_module(compiled, folder)
    text = logic_deck(module).replace("zero zero one zero]", "zero zero]").replace(f" {digital(TRACK)}]", "]")
    assert "[dref one dfb zero zero]" in text
    deck = write_deck(folder, text)
    with pytest.raises(BenchError, match="(?i)mismatched xspice/co-simulator"):
        common.ngspice(deck, ["p.txt"])


def test_wrapper_failure_stops_the_run(compiled, folder):
    module = common.cosim_module(compiled, folder)
    deck = write_deck(folder, logic_deck(module, '"+n_int=24"'))
    with pytest.raises(BenchError, match="hutch_ctrl_cosim error: no [+]start_band"):
        common.ngspice(deck, ["p.txt"])


# The modulator's line in a log

def test_fraction_taken_reads_its_line(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("hutch_ctrl_cosim: fraction 27448 committed at 512000 ps\n"
                   "hutch_ctrl_cosim: modulator took fraction 27448 on the fb edge at 541337 ps\n")
    assert loop.fraction_taken(log, 27448) == pytest.approx(541.337e-9)


@pytest.mark.parametrize("text", [
    "",
    "hutch_ctrl_cosim: modulator took fraction 27448 on the fb edge at 5413x7 ps\n",
    "hutch_ctrl_cosim: modulator took fraction 40556 on the fb edge at 541337 ps\n",
    "hutch_ctrl_cosim: modulator took fraction 27448 on the fb edge at 541337 ps\n" * 2,
])
def test_fraction_taken_fails_without_one_good_line(tmp_path, text):
    log = tmp_path / "deck.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        loop.fraction_taken(log, 27448)


def test_fraction_taken_fails_without_a_log(tmp_path):
    with pytest.raises(BenchError):
        loop.fraction_taken(tmp_path / "deck.log", 27448)


# Pre-run check

@pytest.mark.parametrize("naming", ["absolute", "capitals", "missing"])
def test_module_that_ngspice_cannot_find_fails_before_the_run(compiled, folder, naming):
    name = common.cosim_module(compiled, folder)
    module = {"absolute": str(folder / name), "capitals": "Hutch_Ctrl_Cosim.vvp", "missing": "hutch_ctrl.vvp"}[naming]
    if naming == "capitals":
        shutil.copy(compiled, folder / module)
    deck = write_deck(folder, logic_deck(module))

    with pytest.raises(BenchError, match=f"module {module}"):
        common.ngspice(deck, ["p.txt"])
    assert not deck.with_suffix(".log").exists()


def test_check_reads_continuation_lines_and_plusargs(folder):
    (folder / "logic.vvp").write_bytes(b"")
    deck = write_deck(folder, "continued model line\n"
                              ".model logic d_cosim\n"
                              "* comment between\n"
                              "+ simulation=\"ivlng\"\n"
                              "+ sim_args=[\"logic.vvp\" \"+Start_Band=5\"\n"
                              "+ \"Other.vvp\"] delay=20p\n")
    assert common.cosim_problems(deck) == [
        "d_cosim model logic: module Other.vvp holds capitals, which ngspice lowercases "
        "(copy it in with cosim_module)"]


def test_deck_without_cosim_passes(folder):
    deck = write_deck(folder, "divider without logic\n"
                              "v1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n"
                              ".control\nset num_threads=1\nop\nprint v(out)\nquit\n.endc\n.end\n")
    assert common.cosim_problems(deck) == []
    common.ngspice(deck)


# Log scan

@pytest.mark.parametrize("message", [
    "/tmp/run/mash11_cosim.vvp: Unable to open input file.",
    "Instance: amash   Message: Warning: mismatched XSPICE/co-simulator input counts: 24/0.",
    "broken.vvp:1: syntax error",
    "hutch_ctrl_cosim error: the sequencer left its running state at 52000 ps",
])
def test_log_scan_finds_cosim_failures(message):
    text = f"Circuit: mash\n\n{message}\nNo. of Data Rows : 2058\nngspice-45 done\n"
    assert common.log_failures(text) == [message]
    assert common.log_failures(text.upper()) == [message.upper()]


def test_echoed_cosim_failure_fails_the_run(folder):
    deck = write_deck(folder, "echo of a co-simulation failure\n"
                              "v1 in 0 1\nr1 in 0 1k\n"
                              ".control\nset num_threads=1\necho \"Unable to open input file\"\nquit\n.endc\n.end\n")
    with pytest.raises(BenchError, match="Unable to open input file"):
        common.ngspice(deck)


def test_module_that_does_not_load_stops_the_run(folder):
    # A module that exists but does not parse passes the pre-run check, and ngspice then often
    # deadlocks. The run must be stopped on the log's warnings instead.
    (folder / "broken.vvp").write_text("not a module\n")
    deck = write_deck(folder, logic_deck("broken.vvp"))
    with pytest.raises(BenchError, match="(?i)mismatched xspice/co-simulator|broken.vvp:1: syntax error"):
        common.ngspice(deck, ["p.txt"])
