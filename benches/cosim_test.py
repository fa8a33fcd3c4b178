"""Tests of the d_cosim module naming and the co-simulation checks around ngspice runs."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common, loop  # noqa: E402
from benches.common import BenchError  # noqa: E402
from budget.measure import read_wrdata  # noqa: E402

ROOT = common.ROOT
VDD = 1.8
NETS = ["p3", "p2", "p1", "p0", "b3", "b2", "b1", "b0", "en", "preset", "bias_en"]
RUNNING = '"+start_band=5" "+n_int=24" "+frac=0" "+pump_en=1"'
STEP = '"+step_ns=40" "+step_frac=32768"'


def logic_deck(module, arguments=f"{RUNNING} {STEP}"):
    outputs = " ".join(f"d{net}" for net in NETS)
    return f"""hutch_ctrl through d_cosim, running at band 5 and ratio 24.0, then a fraction of 0.5 committed

* ref rises at 2, 12, 22 ns, fb at 4, 14, 24 ns
vref ref 0 pulse(0 {VDD} 2n 100p 100p 4.9n 10n)
vfb fb 0 pulse(0 {VDD} 4n 100p 100p 4.9n 10n)
ainputs [ref fb] [dref dfb] bridge_in
.model bridge_in adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=20p fall_delay=20p)

* Constant levels
aone one logic_one
.model logic_one d_pullup
azero zero logic_zero
.model logic_zero d_pulldown

* Logic
alogic [dref one dfb zero zero]
+ [{outputs} dlock dlol dcal_fail dcfg_err] logic
.model logic d_cosim simulation="ivlng"
+ sim_args=["{module}" {arguments}] delay=20p

aout [{outputs}] [{" ".join(NETS)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={VDD} t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 10p 140n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata p.txt {" ".join(f"v({net})" for net in NETS)}
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # A capital in the name checks that cosim_module lowercases it.
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    path = tmp_path_factory.mktemp("Build") / "Hutch_Ctrl_Cosim.vvp"
    sources = [ROOT / "benches/cosim/hutch_ctrl_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(["iverilog", "-g2012", "-s", "hutch_ctrl_cosim", "-o", str(path), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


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

def test_logic_runs_from_a_folder_with_capitals(compiled, folder):
    module = common.cosim_module(compiled, folder)
    deck = write_deck(folder, logic_deck(module))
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
