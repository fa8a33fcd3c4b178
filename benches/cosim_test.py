"""Tests of the d_cosim module naming and the co-simulation checks around ngspice runs."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402
from budget.measure import read_wrdata  # noqa: E402

ROOT = common.ROOT
VDD = 1.8

# n_int 24 with frac_en low gives p = 24 - 16 = 8 from the first clock edge on
INPUTS = ["dclock", "one", "zero", "one", "one", "zero", "zero", "zero", *["zero"] * 16]


def mash_deck(module):
    control = " ".join(INPUTS[:8])
    fraction = " ".join(INPUTS[8:])
    return f"""MASH 1-1 modulator through d_cosim, n_int 24 with frac_en low

* Clock edges at 2, 7, 12 and 17 ns
vclock clock 0 pulse(0 {VDD} 2n 100p 100p 2.4n 5n)
aclock [clock] [dclock] bridge_in
.model bridge_in adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p)

* Constant levels
aone one logic_one
.model logic_one d_pullup
azero zero logic_zero
.model logic_zero d_pulldown

* Modulator
amash [{control}
+ {fraction}]
+ [dp3 dp2 dp1 dp0] mash
.model mash d_cosim simulation="ivlng" sim_args=["{module}"] delay=20p

aout [dp3 dp2 dp1 dp0] [p3 p2 p1 p0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={VDD} t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 10p 20n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata p.txt v(p3) v(p2) v(p1) v(p0)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # A capital in the name checks that cosim_module lowercases it.
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    path = tmp_path_factory.mktemp("Build") / "Mash11_Cosim.vvp"
    sources = [ROOT / "benches/cosim/mash11_cosim.sv", ROOT / "rtl/mash11.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, sources)],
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
    assert name == "mash11_cosim.vvp"
    assert (folder / name).read_bytes() == compiled.read_bytes()
    assert not list(folder.glob("*.part"))


# Real co-simulation

def test_mash_runs_from_a_folder_with_capitals(compiled, folder):
    module = common.cosim_module(compiled, folder)
    deck = write_deck(folder, mash_deck(module))
    common.ngspice(deck, ["p.txt"])

    time, vectors = read_wrdata(folder / "p.txt")
    assert time[-1] == pytest.approx(20e-9)
    assert vectors["v(p3)"][0] < 0.1 * VDD
    assert vectors["v(p3)"][-1] > 0.9 * VDD
    for bit in "210":
        assert max(vectors[f"v(p{bit})"]) < 0.1 * VDD


# Pre-run check

@pytest.mark.parametrize("naming", ["absolute", "capitals", "missing"])
def test_module_that_ngspice_cannot_find_fails_before_the_run(compiled, folder, naming):
    name = common.cosim_module(compiled, folder)
    module = {"absolute": str(folder / name), "capitals": "Mash11_Cosim.vvp", "missing": "mash11.vvp"}[naming]
    if naming == "capitals":
        shutil.copy(compiled, folder / module)
    deck = write_deck(folder, mash_deck(module))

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
    deck = write_deck(folder, mash_deck("broken.vvp"))
    with pytest.raises(BenchError, match="(?i)mismatched xspice/co-simulator"):
        common.ngspice(deck, ["p.txt"])
