"""Shared set-up of the command benches: corner, run folder, models, cells and ngspice runs."""

import contextlib
import dataclasses
import hashlib
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["coil", "xcp", "tankcap", "vcobuf", "div2q", "qbuf", "div23", "pfd", "cp", "lpf", "bias", "vsense", "track"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


def log(text):
    print(f"# {text}", flush=True)


@dataclasses.dataclass
class Setting:
    corner: str
    work: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float

    def folder(self, name):
        path = self.work / name
        path.mkdir(parents=True, exist_ok=True)
        return path


# The start-up lines that signoff gives ngspice for this kit. Without ngbehavior=hsa the kit's models
# read differently: at ff an oscillator run by hand read 10.6 MHz below the same run under signoff.
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def spice_init(folder):
    """Point ngspice at a start-up file with SPICE_INIT, unless signoff has given it one already."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return Path(os.environ["SPICE_USERINIT_DIR"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder


def setting(default_folder):
    """The corner's setting from signoff's environment, or a tt run in build/ when run by hand."""
    spice_init(ROOT / "build" / "spiceinit")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / default_folder / corner))
    work.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = work / "header.spice"
        text = subprocess.run([sys.executable, str(ROOT / "benches/corner_header.py"), corner],
                              cwd=ROOT, check=True, capture_output=True, text=True).stdout
        header.write_text(text)
    header = Path(header)
    text = header.read_text()
    vdd = os.environ.get("SIGNOFF_VDD") or re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.]+)", text)[1]
    temp = os.environ.get("SIGNOFF_TEMP") or re.search(r"(?im)^\.temp\s+(-?[\d.]+)", text)[1]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = work / "cells.spice"
        found = [ROOT / "build/xschem" / f"{cell}.spice" for cell in CELLS]
        netlist.write_text("".join(f".include {path}\n" for path in found if path.exists()))
    return Setting(corner, work, header, Path(netlist), float(vdd), float(temp))


# Netlist text

def included_text(path, seen=None):
    """A file's text with its .include files read in."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen or not path.exists():
        return ""
    seen.add(path)
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            parts.append(included_text(words[1].strip("'\""), seen))
        else:
            parts.append(line)
    return "\n".join(parts)


def defined_subcircuits(path):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", included_text(path))}


def kit_cells(texts, defined, folder):
    """The kit standard cells that the texts use and the cells' netlist lacks, copied to one file."""
    wanted = set()
    for text in texts:
        wanted |= {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)}
    wanted -= defined
    blocks = {}
    for part in re.split(r"(?im)^(?=\.subckt\s)", STDCELLS.read_text()):
        match = re.match(r"(?i)\.subckt\s+(\S+)", part)
        if match and match[1].lower() in wanted:
            blocks[match[1].lower()] = part.split(".ends")[0] + ".ends\n"
    missing = wanted - set(blocks)
    if missing:
        raise BenchError(f"kit cells not in {STDCELLS}: {sorted(missing)}")
    # Decks written into one folder need different cells and may run side by side, so each set of
    # cells gets a file of its own, written whole before it is renamed into place.
    digest = hashlib.sha1(" ".join(sorted(wanted)).encode()).hexdigest()[:10]
    path = Path(folder) / f"kit_cells_{digest}.spice"
    if not path.exists():
        write_whole(path, "".join(blocks[name] for name in sorted(wanted)))
    return path


def partial_path(path):
    """A name beside path for this process and thread to write before the file is renamed into place."""
    return path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.part")


def write_whole(path, text):
    """Write a file that a deck running beside may be reading: the new text replaces it whole."""
    partial = partial_path(Path(path))
    partial.write_text(text)
    os.replace(partial, path)


def cell_ports(setting, cell):
    """Ports of a leaf cell, from the cells' netlist."""
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", included_text(setting.netlist))
    if not match:
        raise BenchError(f"no cell {cell} in {setting.netlist}")
    return match[1].split()


def instance(setting, name, cell, nets):
    """An instance line of a leaf cell with its ports mapped by name, from the cells' netlist."""
    ports = cell_ports(setting, cell)
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise BenchError(f"{cell}: no net for ports {missing}")
    return f"{name} " + " ".join(nets[port.lower()] for port in ports) + f" {cell}"


def includes(setting, folder, *texts):
    """.include lines for the corner's models, the cells and the kit cells that the texts need."""
    kit = kit_cells([*texts, included_text(setting.netlist)], defined_subcircuits(setting.netlist), folder)
    return [f".include {setting.header}", f".include {setting.netlist}", f".include {kit}"]


# Co-simulation modules

def cosim_module(vvp, folder):
    """Copy a compiled Icarus module into a deck's folder; returns the name to give in sim_args.

    ngspice lowercases sim_args, so a module is named by a lowercase file name relative to the
    folder that ngspice runs in. An absolute path would break wherever a folder holds a capital.
    """
    name = Path(vvp).name.lower()
    path = Path(folder) / name
    partial = partial_path(path)
    partial.write_bytes(Path(vvp).read_bytes())
    os.replace(partial, path)
    return name


def logical_lines(text):
    """A deck's lines after the title, with comments dropped and continuation lines joined."""
    lines = []
    for line in text.splitlines()[1:]:
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def cosim_problems(path):
    """What would keep each Icarus d_cosim model of a deck from finding its module."""
    path = Path(path)
    problems = []
    for line in logical_lines(path.read_text(errors="replace")):
        model = re.match(r"(?i)\.model\s+(\S+)\s+d_cosim\b(.*)", line)
        if not model:
            continue
        name, parameters = model[1], model[2]
        simulation = re.search(r'(?i)\bsimulation\s*=\s*"?([^"\s)]+)', parameters)
        if not simulation or simulation[1].lower() != "ivlng":
            continue
        arguments = re.search(r"(?i)\bsim_args\s*=\s*\[([^\]]*)\]", parameters)
        words = re.findall(r'"([^"]*)"|(\S+)', arguments[1]) if arguments else []
        modules = [quoted or bare for quoted, bare in words if not (quoted or bare).startswith("+")]
        if not modules:
            problems.append(f"d_cosim model {name} names no module")
        for module in modules:
            if module != module.lower():
                problems.append(f"d_cosim model {name}: module {module} holds capitals, which ngspice "
                                f"lowercases (copy it in with cosim_module)")
            elif not (path.parent / module).exists():
                problems.append(f"d_cosim model {name}: module {module} not found from {path.parent}")
    return problems


def check_cosim(path):
    problems = cosim_problems(path)
    if problems:
        raise BenchError(f"{path}: " + "\n".join(problems))


def transient_control(name, saves, tran, settings=()):
    """The .control block of a transient deck that writes the saved vectors to name.dat."""
    vectors = " ".join(saves)
    return [".control", "set num_threads=1", *settings, "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"save {vectors}", tran, f"wrdata {name}.dat {vectors}", ".endc", ".end"]


# Running ngspice

FAILED = re.compile(r"(?im)^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)")
# Icarus's own report of a module it cannot read, then the failure line of the bench's wrappers
COSIM_FAILED = re.compile(r"(?i)unable to open input file|mismatched xspice/co-simulator|\.vvp:\d+: syntax error"
                          r"|\b\w+_cosim error:")


def log_failures(text):
    """The lines of an ngspice log that fail the run."""
    return [line for line in text.splitlines() if FAILED.search(line) or COSIM_FAILED.search(line)]


def wait_watching(process, reader):
    """Wait for ngspice; returns its status, usage and whether it was stopped on a co-simulation failure.

    A d_cosim module that does not load leaves ngspice running with its outputs held low, and
    sometimes deadlocked for good. So the log is read while the run goes on, and the run is
    killed as soon as Icarus or XSPICE reports the failure, or a wrapper reports its own.
    """
    line = ""
    pause = 0.01
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage, False
        text = line + reader.read()
        if COSIM_FAILED.search(text):
            # Popen.kill would reap the process first and lose its usage, so signal it directly.
            os.kill(process.pid, signal.SIGKILL)
            _, status, usage = os.wait4(process.pid, 0)
            return status, usage, True
        line = text[text.rfind("\n") + 1:]
        time.sleep(pause)
        pause = min(2 * pause, 0.2)


# A bench's runs started below its own priority (a thread at a higher nice value than the bench had
# when it started) take turns in SIDE_RUNS slots, and the runs at its own priority, its longest path, do
# not wait. On this machine class ngspice's CPU seconds grow when the runs outnumber the cores: on eight
# cores, 16 copies of one 60 ns oscillator run side by side took 78 to 81 s of CPU each, against 43 s
# for one alone and 46 to 56 s for six beside two other runs.
SIDE_RUNS = 2
BASE_NICENESS = os.getpriority(os.PRIO_PROCESS, 0)
_SIDE_SLOTS = threading.BoundedSemaphore(SIDE_RUNS)


def run_slot():
    """The slot that a run started from this thread must hold: a side slot below the bench's own
    priority, none at it."""
    return _SIDE_SLOTS if os.getpriority(os.PRIO_PROCESS, 0) > BASE_NICENESS else contextlib.nullcontext()


def ngspice(path, outputs=()):
    """Run one deck in its own folder; returns its CPU seconds. Fails on any error or missing output."""
    path = Path(path)
    check_cosim(path)
    log_path = path.with_suffix(".log")
    with run_slot(), open(log_path, "w") as stream, open(log_path, errors="replace") as reader:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        status, usage, killed = wait_watching(process, reader)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    failures = log_failures(text)
    missing = [name for name in outputs if not (path.parent / name).exists()]
    if code != 0 or failures or missing:
        tail = "\n".join(text.splitlines()[-15:])
        head = f"ngspice stopped on {path} on a co-simulation failure" if killed else f"ngspice failed on {path}"
        raise BenchError(head + (f", no {missing}" if missing else "")
                         + "".join(f"\n{line}" for line in failures[:5]) + f"\n{tail}")
    return usage.ru_utime + usage.ru_stime


def ngspice_all(paths, outputs=(), jobs=2):
    """Several decks side by side, one thread each; returns their CPU seconds in order.

    outputs holds one list of expected files for each deck.
    """
    from concurrent.futures import ThreadPoolExecutor

    outputs = list(outputs) or [()] * len(paths)
    if len(outputs) != len(paths) or not all(isinstance(files, (list, tuple)) for files in outputs):
        raise BenchError("ngspice_all takes one list of expected files for each deck")
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(ngspice, path, files) for path, files in zip(paths, outputs)]
    return [future.result() for future in futures]
