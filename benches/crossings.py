#!/usr/bin/env python3
"""Each block's shortest deck at the crossing corners, beside tt, ss and ff: python3 benches/crossings.py"""
import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import common  # noqa: E402
import corner_header  # noqa: E402
from quad_measure import crossings  # noqa: E402

OUT = ROOT / "build" / "crossings"
LOCKED = ["tt", "ss", "ff"]
SHARED = LOCKED + [corner["name"] for corner in corner_header.CROSSINGS]
# the static phase deck's own corners
STATIC = [corner["name"] for corner in corner_header.STATIC_CROSSINGS]
CORNERS = SHARED + STATIC
JOBS = 4

# These decks reload the circuit and the models at every point of their sweeps, which makes them
# many times slower than the rest (7 to 39 minutes each on a machine loaded twice over).
SLOW = ["mmd_ratio", "pfdcp_flag"]

# More than twice the slowest run seen (mmd_ratio, 39 minutes), so a run still going is stuck.
LIMIT_S = 90 * 60

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix|no such vector"
                     r"|measure .*failed|traceback|^error", re.I)


class MeasureError(Exception):
    pass


@dataclass
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    source: str = "deck"


@dataclass
class Result:
    deck: object
    corner: str
    figures: dict
    causes: list
    seconds: float
    state: str


@dataclass
class Deck:
    block: str
    name: str
    shown: list
    checks: list = field(default_factory=list)
    post: object = None
    # a sign-off deck, which names its cells and leaves signoff to include them, or a block run of
    # benches/blocks, which includes its own
    source: str = ""
    cells: list = field(default_factory=list)
    # a command bench of benches/, run as signoff runs it at the corner, in place of a deck
    command: str = ""
    # corners run for this deck alone, beside the shared ones
    extra: list = field(default_factory=list)

    def corners(self):
        return SHARED + self.extra


# Measurements

def startup_figures(time, outp, outn, ck, core, buffer, vdd, ramp_end=20e-9, tail=20e-9):
    """Tank frequency, amplitude, start-up time, clock swing and power of the start-up deck."""
    if len(time) < 100 or time[-1] < ramp_end + 3 * tail:
        raise MeasureError("start-up record too short")
    diff = outp - outn
    supply = float(np.median(vdd[time > ramp_end]))
    final = time > time[-1] - tail
    rising = crossings(time[final], diff[final], 0.0, True)
    if len(rising) < 10:
        raise MeasureError(f"{len(rising)} tank cycles in the last {tail * 1e9:.0f} ns, not oscillating")
    amplitude = 0.5 * np.ptp(diff[final])
    if amplitude < 0.05:
        raise MeasureError(f"tank amplitude {amplitude:.3g} V, not oscillating")

    # amplitude still growing at the end means the start-up figure is not final
    late = time > time[-1] - tail / 2
    early = final & ~late
    growth = np.ptp(diff[late]) / np.ptp(diff[early]) - 1
    if abs(growth) > 0.05:
        raise MeasureError(f"tank amplitude moves {100 * growth:.1f}% over the last {tail * 1e9:.0f} ns")

    clock = crossings(time[final], ck[final], supply / 2, True)
    if abs(len(clock) - len(rising)) > 1:
        raise MeasureError(f"ck has {len(clock)} rising edges against {len(rising)} tank cycles")
    grown = np.nonzero((time > ramp_end) & (np.abs(diff) > 0.9 * amplitude))[0]
    return {
        "f_ghz": 1e-9 * (len(rising) - 1) / (rising[-1] - rising[0]),
        "amplitude_v": amplitude,
        "startup_ns": 1e9 * (time[grown[0]] - ramp_end),
        "ck_low_v": float(ck[final].min()),
        "ck_high_v": float(ck[final].max()),
        "core_power_mw": 1e3 * float(np.mean(-core[final] * vdd[final])),
        "buffer_power_mw": 1e3 * float(np.mean(-buffer[final] * vdd[final])),
    }


def startup_post(folder):
    path = folder / "wave.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name}: unreadable ({error})") from error
    if data.shape[1] != 16 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: expected 8 finite vectors, got shape {data.shape}")

    # wrdata pairs: time, outp, time, outn, time, ck, ..., i(vcore), i(vbuf), v(vddc)
    time = data[:, 0]
    waves = [data[:, 2 * k + 1] for k in (0, 1, 2, 5, 6, 7)]
    figures = startup_figures(time, *waves)
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def post_script(argv, cwd, env, name):
    """Runs a post script; its standard output is the figures, and a failure is a miss."""
    result = subprocess.run([sys.executable, *argv], cwd=cwd, capture_output=True, text=True, env=env)
    if result.returncode:
        last = result.stderr.strip().splitlines()[-1:] or [f"exit {result.returncode}"]
        raise MeasureError(f"{name}: {last[0]}")
    return result.stdout


def script_post(script, pattern=None):
    """A measure script of benches/blocks run on the run folder, or on its files that match pattern."""
    def post(folder):
        files = [str(path) for path in sorted(folder.glob(pattern))] if pattern else [str(folder)]
        return post_script([str(ROOT / "benches" / "blocks" / script), *files], folder, None, script)
    return post


def signoff_post(script):
    """A sign-off post script run on the run folder, as signoff runs it after its deck."""
    def post(folder):
        return post_script([str(ROOT / "benches" / script)], ROOT, os.environ | {"SIGNOFF_DIR": str(folder)}, script)
    return post


DECKS = [
    Deck("oscillator", "vco_startup", ["f_ghz", "amplitude_v", "startup_ns"],
         [Check("f_ghz", source="cover_low")], startup_post),
    Deck("divider", "mmd_ratio", ["ratio_failures", "power_2500_mw"],
         [Check("ratio_failures", high=0)], script_post("mmd_check.py")),
    Deck("quadrature", "quad", ["quad_err_deg", "duty_pct", "delay_ps_2400", "tank_swing_v_2400"],
         [Check("quad_err_deg", source="quad_error"), Check("duty_pct", source="duty")],
         signoff_post("quad_post.py"), source="benches/quad.spice",
         cells=["coil", "vcobuf", "div2q", "qbuf", "div23"]),
    Deck("detector and pump", "pump_static", ["static_pe_0p4_ps", "static_pe_0p85_ps", "static_pe_1p3_ps"],
         [Check("static_pe_ps", source="static_phase")], command="benches/pump.py --static",
         extra=STATIC),
    Deck("detector and pump", "pfdcp_flag", ["flag_lag_threshold_ns", "flag_lead_threshold_ns"],
         [Check("flag_lag_threshold_ns", source="flag_lag"), Check("flag_lead_threshold_ns", source="flag_lead"),
          Check("flag_out_of_order", high=0)]),
    Deck("filter", "lpf_ac", ["lpf_zero_khz", "lpf_pole2_mhz", "lpf_pole3_mhz", "switch_ron_0p85"],
         [Check(name) for name in ("lpf_zero_khz", "lpf_pole2_mhz", "lpf_pole3_mhz", "switch_ron_0p4",
                                   "switch_ron_0p85", "switch_ron_1p3")]),
    Deck("loop", "loopgain", ["bw_mhz", "pm_deg", "r3_kohm"],
         [Check("bw_mhz", source="loopgain_bandwidth"), Check("pm_deg", source="loopgain_margin")],
         command="benches/loopgain.py"),
    Deck("bias", "bias_start", ["itail_edge_end_ua", "itail_ramp_settle_us", "itail_edge_settle_us"],
         [Check(f"start_{tag}_ok", low=1) for tag in ("ramp", "edge", "tail")]),
    Deck("vsense", "vsense_ramp", ["tail_on_v", "tail_off_v", "vtok_low_v", "vtok_high_v"],
         [Check(name) for name in ("tail_on_v", "tail_off_v", "vtok_low_v", "vtok_high_v")]),
]


# Verdicts

def rows():
    """Bounds of every row of the locked limits and of the sign-off configuration, by row name."""
    specs = []
    for name in ("hutch.limits.toml", "hutch.toml"):
        specs += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return {spec["name"]: (spec.get("min", -math.inf), spec.get("max", math.inf)) for spec in specs}


def bounded(check, bounds):
    if check.source == "deck":
        return check
    if check.source not in bounds:
        raise MeasureError(f"no row {check.source}")
    low, high = bounds[check.source]
    return Check(check.figure, low, high, f"row {check.source}")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def verdict(deck, figures, bounds):
    """Causes of a miss; none means a pass. A figure not printed, or not a number, is a miss."""
    if not figures:
        return ["no figure printed"]
    causes = []
    for check in (bounded(check, bounds) for check in deck.checks):
        value = figures.get(check.figure)
        if value is None or not math.isfinite(value):
            causes.append(f"{check.figure} not printed")
        elif not check.low <= value <= check.high:
            bound = f"at least {check.low:g}" if value < check.low else f"at most {check.high:g}"
            causes.append(f"{check.figure} = {value:.4g}, {bound} ({check.source})")
    for name in deck.shown:
        if name not in figures:
            causes.append(f"{name} not printed")
    return causes


# Runs

def write_deck(deck, corner, folder):
    source = ROOT / (deck.source or f"benches/blocks/{deck.name}.spice")
    text = source.read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    header = folder / "header.spice"
    header.write_text(corner_header.header(corner_header.corners()[corner]))
    cells = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in deck.cells]
    missing = [str(path) for path in cells if not path.exists()]
    if missing:
        raise MeasureError(f"no netlist {missing[0]}: make netlists first")
    body = "".join(f".include {path}\n" for path in cells) + body
    included = [Path(path) for path in re.findall(r"(?im)^\.include\s+(\S+)", body)]
    texts = [body] + [path.read_text() for path in included if path.exists()]
    lines = [title, f".include {header}"]
    if any("sky130_fd_sc_hd__" in text.lower() for text in texts):
        lines.append(f".include {common.STDCELLS}")
    (folder / "deck.spice").write_text("\n".join(lines + [body]))


def ngspice_env():
    """One thread, and the start-up file that signoff gives ngspice, as for every run by hand."""
    common.spice_init(OUT / "spiceinit")
    return os.environ | {"OMP_NUM_THREADS": "1"}


def run(deck, corner, bounds, deadline):
    folder = OUT / f"{deck.name}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    left = deadline - time.monotonic()
    if left <= 0:
        return Result(deck, corner, {}, ["not started within the run's budget"], 0.0, "not run")
    if deck.command:
        # a command bench writes its own decks into SIGNOFF_DIR, as under signoff
        script, *arguments = deck.command.split()
        argv, cwd = [sys.executable, str(ROOT / script), *arguments], ROOT
        env = ngspice_env() | {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(folder)}
    else:
        try:
            write_deck(deck, corner, folder)
        except (MeasureError, OSError) as error:
            return Result(deck, corner, {}, [f"deck not written: {error}"], 0.0, "miss")
        argv, cwd, env = ["ngspice", "-b", "deck.spice"], folder, ngspice_env()
    start = time.monotonic()
    causes = []
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(argv, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True, env=env)
        try:
            code = process.wait(timeout=min(LIMIT_S, left))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            code = None
    seconds = time.monotonic() - start
    if code is None and seconds < LIMIT_S:
        return Result(deck, corner, {}, [f"stopped at the run's budget after {seconds:.0f} s"], seconds, "not run")

    text = (folder / "run.log").read_text(errors="replace")
    if code is None:
        causes.append(f"timed out after {LIMIT_S} s")
    elif code:
        causes.append(f"{'command' if deck.command else 'ngspice'} exit {code}")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        causes.append(f"log: {trouble[0][:100]}")
    if deck.post and code == 0:
        try:
            post = deck.post(folder)
            (folder / "post.log").write_text(post)
            text += "\n" + post
        except MeasureError as error:
            causes.append(str(error))
    figures = parse_figures(text)
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    causes += [cause for cause in verdict(deck, figures, bounds) if cause not in causes]
    return Result(deck, corner, figures, causes, seconds, "miss" if causes else "pass")


def row(result):
    shown = ", ".join(f"{name} {result.figures[name]:.4g}" for name in result.deck.shown
                      if name in result.figures) or "none"
    state = result.state + (": " + "; ".join(result.causes) if result.causes else "")
    return f"{result.deck.block} | {result.deck.name} | {result.corner} | {shown} | {state} | {result.seconds:.0f} s\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decks", nargs="*", default=[deck.name for deck in DECKS])
    parser.add_argument("--corners", nargs="*", default=CORNERS)
    parser.add_argument("--minutes", type=float, default=math.inf, help="wall budget of the whole run")
    args = parser.parse_args()
    unknown = set(args.decks) - {deck.name for deck in DECKS} | set(args.corners) - set(corner_header.corners())
    if unknown:
        raise SystemExit(f"crossings: unknown deck or corner {sorted(unknown)}")
    bounds = rows()
    deadline = time.monotonic() + 60 * args.minutes

    # Quick decks go first at every corner, then the slow ones, crossing corners ahead of the
    # locked ones, so a run cut short by its budget still covers every block it can.
    chosen = [deck for deck in DECKS if deck.name in args.decks]
    quick = [deck for deck in chosen if deck.name not in SLOW]
    slow = [deck for deck in chosen if deck.name in SLOW]
    crossing = [corner for corner in args.corners if corner not in LOCKED]
    locked = [corner for corner in args.corners if corner in LOCKED]
    jobs = [(deck, corner) for group in (quick, slow) for corners in (crossing, locked)
            for corner in corners for deck in group if corner in deck.corners()]

    OUT.mkdir(parents=True, exist_ok=True)
    table = OUT / "results.txt"
    table.write_text("block | deck | corner | figures | verdict | ngspice wall time\n")
    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(run, deck, corner, bounds, deadline) for deck, corner in jobs]
        results = []
        for future in futures:
            results.append(future.result())
            with open(table, "a") as handle:
                handle.write(row(results[-1]))
            print(f"# {results[-1].deck.name} {results[-1].corner}: {results[-1].state} "
                  f"in {results[-1].seconds:.0f} s", flush=True)

    results.sort(key=lambda result: (DECKS.index(result.deck), CORNERS.index(result.corner)))
    table.write_text(table.read_text().splitlines(keepends=True)[0] + "".join(row(result) for result in results))
    sys.stdout.write(table.read_text())
    count = {state: sum(result.state == state for result in results) for state in ("pass", "miss", "not run")}
    print(f"crossings: {count['pass']} pass, {count['miss']} miss, {count['not run']} not run, table in {table}")
    return 0 if count["pass"] == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
