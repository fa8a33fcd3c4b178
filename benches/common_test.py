"""Tests of the by-hand start-up file, which makes ngspice read the kit's models as under signoff."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402


def test_start_up_file_is_written_and_read_by_ngspice(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    folder = common.spice_init(tmp_path / "init")
    assert os.environ["SPICE_USERINIT_DIR"] == str(folder)
    assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text().splitlines()
    deck = tmp_path / "deck.spice"
    deck.write_text("* start-up file\nr1 a 0 1k\nv1 a 0 1\n.op\n.control\necho behaviour $ngbehavior\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert "behaviour hsa" in done.stdout


def test_start_up_file_of_signoff_is_kept(tmp_path, monkeypatch):
    given = tmp_path / "given"
    given.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    assert common.spice_init(tmp_path / "init") == given
    assert not (tmp_path / "init").exists()
    assert not (given / ".spiceinit").exists()


def test_instance_maps_ports_by_name_and_refuses_unknown_ones(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp up dn vc1 zero vdd vss\n.ends\n")
    setting = common.Setting("tt", tmp_path, tmp_path / "header.spice", netlist, 1.8, 27)
    nets = {"up": "a", "dn": "b", "vc1": "c", "zero": "c", "vdd": "d", "vss": "0"}
    assert common.instance(setting, "xcp", "cp", nets) == "xcp a b c c d 0 cp"
    with pytest.raises(common.BenchError, match="zero"):
        common.instance(setting, "xcp", "cp", {key: value for key, value in nets.items() if key != "zero"})
    with pytest.raises(common.BenchError, match="no cell"):
        common.instance(setting, "xlpf", "lpf", nets)


def test_runs_below_the_bench_priority_take_turns_in_the_side_slots():
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    active, peak, lock = [0], [0], threading.Lock()

    def held():
        slot = common.run_slot()
        with slot:
            with lock:
                active[0] += 1
                peak[0] = max(peak[0], active[0])
            time.sleep(0.2)
            with lock:
                active[0] -= 1
        return slot

    def six():
        with ThreadPoolExecutor(6) as pool:
            return [future.result() for future in [pool.submit(held) for _ in range(6)]]

    def lowered():
        # a thread's nice value is its own, and the threads that it starts inherit it
        os.setpriority(os.PRIO_PROCESS, 0, os.getpriority(os.PRIO_PROCESS, 0) + 5)
        return six()

    with ThreadPoolExecutor(1) as pool:
        slots = pool.submit(lowered).result()
    assert peak[0] == common.SIDE_RUNS < 6
    assert all(slot is common._SIDE_SLOTS for slot in slots)
    peak[0] = 0
    slots = six()
    assert peak[0] == 6
    assert not any(slot is common._SIDE_SLOTS for slot in slots)
