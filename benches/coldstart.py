#!/usr/bin/env python3
"""Cold start and fractional spurs of the real-number models closed around the real logic."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import logic  # noqa: E402

ROOT = logic.ROOT
BENCH = ROOT / "tb" / "logic_tb.sv"
REF_HZ = 100e6
MODULUS = 65536
RUN_TIMEOUT_S = 600

# Cold start. The phase error at a ref edge is the oscillator's phase against an ideal clock at
# N.F x 100 MHz, in seconds, less its mean over the run's last 20 ref edges. The cold start time is
# that of the first ref edge after the last one at which the error is beyond 50 ps, from rst_n
# release. A run must stay inside for 10 us after that time, or it has not shown that it settled.
RATIOS = (24.0, 24.5, 25.0)
TOLERANCE_S = 50e-12
TAIL_EDGES = 20
COLD_RUN_US = 70.0
SHOWN_US = 10.0

# Fractional spurs. Each fraction starts cold and is recorded from SPUR_START_US on, over whole
# periods of its MASH pattern, so every line falls on a bin. A record whose last two periods differ
# by more than a -60 dBc line has not settled.
FRACTIONS = (24.00390625, 24.015625, 24.2578125, 24.49609375, 24.515625, 24.99609375)
SPUR_START_US = 55.0
SPUR_EDGES = 1024
PERIOD_LIMIT = 4096
SETTLED_RAD = 2e-3

LINE = re.compile(r"^(PHASE|RELEASE|RATIO|FINAL|RESULT) (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHASE = re.compile(rf"^({NUMBER}) ({NUMBER})$")
RATIO = re.compile(r"^(\d+) (\d+)$")
FINAL = re.compile(r"^band (\d+) cal_fail ([01]) lock ([01]) lol ([01])$")
OTHER = re.compile(r"^(EVENT |INFO |CHECK FAILED |ASSERTION |\S+:\d+: \$finish called at \d+ \(1fs\)$)")


class ColdStartError(logic.RunError):
    """A run that gave no figure, with the rows that it did give."""

    def __init__(self, message, rows=()):
        super().__init__(message)
        self.rows = list(rows)


def log(text):
    print(f"# {text}", flush=True)


# Parsing

def parse_trace(text, returncode):
    """Release time, ratio word, final flags and the phase at every ref edge of a cold_trace run."""
    if returncode != 0:
        raise ColdStartError(f"the run exited with {returncode}")
    fields = {"PHASE": [], "RELEASE": [], "RATIO": [], "FINAL": [], "RESULT": []}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if match:
            fields[match.group(1)].append(match.group(2))
        elif not OTHER.match(line):
            raise ColdStartError(f"unparsed line: {line[:200]}")
    for key in ("RELEASE", "RATIO", "FINAL", "RESULT"):
        if len(fields[key]) != 1:
            raise ColdStartError(f"{len(fields[key])} {key} lines, one expected")
    if fields["RESULT"][0] != "cold_trace PASS":
        raise ColdStartError(f"the run failed: RESULT {fields['RESULT'][0]}")

    try:
        release = float(fields["RELEASE"][0])
    except ValueError:
        raise ColdStartError(f"unparsed release time: {fields['RELEASE'][0]}") from None
    ratio = RATIO.match(fields["RATIO"][0])
    final = FINAL.match(fields["FINAL"][0])
    if not ratio or not final:
        raise ColdStartError(f"unparsed line: RATIO {fields['RATIO'][0]} or FINAL {fields['FINAL'][0]}")

    samples = []
    for value in fields["PHASE"]:
        match = PHASE.match(value)
        if not match:
            raise ColdStartError(f"unparsed line: PHASE {value[:200]}")
        samples.append((float(match.group(1)), float(match.group(2))))
    if len(samples) < 2 * TAIL_EDGES:
        raise ColdStartError(f"{len(samples)} phase samples, too few for a run")
    times, phases = np.array(samples).T
    steps = np.diff(times)
    if np.any(np.abs(steps - 1 / REF_HZ) > 1e-15):
        raise ColdStartError("the phase samples are not one a ref period")
    return {
        "release_s": release,
        "n_int": int(ratio.group(1)),
        "frac": int(ratio.group(2)),
        "band": int(final.group(1)),
        "cal_fail": int(final.group(2)),
        "lock": int(final.group(3)),
        "lol": int(final.group(4)),
        "times": times,
        "phases": phases,
    }


# Measurements

def phase_error_s(times, phases, target_hz):
    """Oscillator phase against the ideal clock, in seconds, less its mean over the last edges."""
    error = np.asarray(phases, float) / target_hz - np.asarray(times, float)
    return error - error[-TAIL_EDGES:].mean()


def settle_time(times, error, release_s, tolerance=TOLERANCE_S):
    """Time from release after which |error| stays within tolerance; None if the last edge is out."""
    times = np.asarray(times, float)
    error = np.asarray(error, float)
    after = times >= release_s
    if not np.any(after):
        raise ColdStartError("no phase sample after rst_n release")
    times = times[after]
    outside = np.nonzero(~(np.abs(error[after]) <= tolerance))[0]
    if len(outside) == 0:
        return times[0] - release_s
    if outside[-1] == len(times) - 1:
        return None
    return times[outside[-1] + 1] - release_s


def line_amplitudes(record):
    """Amplitude in radians of each spectral line of a phase record, DC (the carrier) dropped."""
    record = np.asarray(record, float)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) / len(record)
    amplitude = 2 * spectrum
    if len(record) % 2 == 0:
        amplitude[-1] = spectrum[-1]
    amplitude[0] = 0.0
    return amplitude


def worst_spur(record, period):
    """(dBc, offset in Hz, drift in radians) of a phase record in radians sampled at each ref edge.

    A phase line of theta radians is a pair of sidebands at 20 log10(theta / 2) dBc. The record
    must hold whole periods, at least two, and its drift is the largest change from the second last
    period to the last.
    """
    record = np.asarray(record, float)
    if period < 1 or len(record) % period or len(record) < 2 * period:
        raise ColdStartError(f"a record of {len(record)} edges does not hold two or more periods of {period}")
    drift = float(np.max(np.abs(record[-period:] - record[-2 * period:-period])))
    amplitude = line_amplitudes(record)
    index = int(np.argmax(amplitude))
    theta = amplitude[index]
    dbc = 20 * math.log10(theta / 2) if theta > 0 else -math.inf
    return dbc, index * REF_HZ / len(record), drift


def mash_period(word):
    """Period in fb edges of the MASH 1-1 pattern of a fraction word, both accumulators from 0."""
    if not 0 <= word < MODULUS:
        raise ValueError(f"fraction word {word} outside 0 to {MODULUS - 1}")
    first = second = 0
    for count in range(1, 2 * MODULUS + 1):
        first = (first + word) % MODULUS
        second = (second + first) % MODULUS
        if first == 0 and second == 0:
            return count
    raise AssertionError("the MASH state did not return")


def ratio_word(ratio):
    """Integer and fraction words that the bench commits for N.F, as tb/logic_tb.sv rounds them."""
    if not 24.0 <= ratio <= 25.0:
        raise ValueError(f"N.F {ratio} outside 24 to 25")
    whole = math.floor(ratio)
    return whole, int((ratio - whole) * MODULUS + 0.5)


# Runs

def compile_bench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "logic_tb.vvp"
    logic.compile_bench(folder, vvp, [*logic.MODELS, *logic.RTL, BENCH], "logic_tb", logic.logic_parameters(False))
    return vvp


def trace(folder, vvp, params_path, ratio, run_us, name):
    """One cold_trace run, parsed, with its committed ratio checked."""
    command = ["vvp", "-n", str(vvp), "+case=cold_trace", f"+params={Path(params_path).resolve()}",
               f"+nf={ratio!r}", f"+run_us={run_us!r}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ColdStartError(f"{name}: no result within {RUN_TIMEOUT_S} s") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    try:
        parsed = parse_trace(result.stdout, result.returncode)
    except ColdStartError as error:
        raise ColdStartError(f"{name}: {error}") from None
    if (parsed["n_int"], parsed["frac"]) != ratio_word(ratio):
        raise ColdStartError(f"{name}: the bench committed {parsed['n_int']} + {parsed['frac']}/{MODULUS} for {ratio}")
    if parsed["times"][-1] - parsed["release_s"] < run_us * 1e-6 - 2 / REF_HZ:
        raise ColdStartError(f"{name}: the trace ends at {parsed['times'][-1] * 1e6:.3f} us, short of {run_us} us")
    parsed["target_hz"] = (parsed["n_int"] + parsed["frac"] / MODULUS) * REF_HZ
    return parsed


def run_all(folder, params_path, jobs, runs):
    if not Path(params_path).is_file():
        raise ColdStartError(f"no parameter file {params_path}")
    if jobs < 1:
        raise ValueError("jobs must be 1 or more")
    vvp = compile_bench(folder)
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda item: trace(folder, vvp, params_path, *item), runs))


def cold_row(ratio, parsed):
    error = phase_error_s(parsed["times"], parsed["phases"], parsed["target_hz"])
    settle = settle_time(parsed["times"], error, parsed["release_s"])
    end = parsed["times"][-1] - parsed["release_s"]
    return {
        "nf": ratio,
        "cold_start_us": None if settle is None else settle * 1e6,
        "band": parsed["band"],
        "cal_fail": parsed["cal_fail"],
        "lock": parsed["lock"],
        "end_us": end * 1e6,
    }


def run(folder, params_path, ratios=RATIOS, jobs=2):
    """Cold start at each N.F from rst_n release: ({"cold_start_us": worst}, rows)."""
    names = [f"cold_{ratio:.5f}".replace(".", "p") for ratio in ratios]
    traces = run_all(folder, params_path, jobs, [(ratio, COLD_RUN_US, name) for ratio, name in zip(ratios, names)])
    rows = [cold_row(ratio, parsed) for ratio, parsed in zip(ratios, traces)]
    for row in rows:
        if row["cal_fail"]:
            raise ColdStartError(f"cal_fail rose at N.F {row['nf']} (band {row['band']})", rows)
        if row["cold_start_us"] is None:
            raise ColdStartError(f"N.F {row['nf']}: the phase error is beyond {TOLERANCE_S * 1e12:.0f} ps at the "
                                 f"end of the run ({row['end_us']:.1f} us)", rows)
        if row["end_us"] - row["cold_start_us"] < SHOWN_US:
            raise ColdStartError(f"N.F {row['nf']}: within {TOLERANCE_S * 1e12:.0f} ps only from "
                                 f"{row['cold_start_us']:.2f} us, less than {SHOWN_US:.0f} us before the end", rows)
    return {"cold_start_us": max(row["cold_start_us"] for row in rows)}, rows


def spur_plan(ratio):
    """(period, record edges, run length in us) for a fraction."""
    period = mash_period(ratio_word(ratio)[1])
    if period > PERIOD_LIMIT:
        raise ValueError(f"N.F {ratio}: MASH period {period} above {PERIOD_LIMIT} edges")
    edges = period * max(2, math.ceil(SPUR_EDGES / period))
    return period, edges, SPUR_START_US + (edges + 2) / REF_HZ * 1e6


def spur_row(ratio, parsed):
    period, edges, _ = spur_plan(ratio)
    times = parsed["times"]
    if times[-edges] - parsed["release_s"] < SPUR_START_US * 1e-6 - 1 / REF_HZ:
        raise ColdStartError(f"N.F {ratio}: the record starts before {SPUR_START_US} us")
    cycles = parsed["phases"][-edges:] - parsed["target_hz"] * times[-edges:]
    dbc, offset, drift = worst_spur(2 * math.pi * cycles, period)
    return {
        "nf": ratio,
        "frac": parsed["frac"],
        "period": period,
        "band": parsed["band"],
        "cal_fail": parsed["cal_fail"],
        "lock": parsed["lock"],
        "frac_spur_dbc": dbc,
        "offset_hz": offset,
        "drift_rad": drift,
    }


def frac_spur(folder, params_path, fractions=FRACTIONS, jobs=2):
    """Largest phase line other than the carrier at each N.F: ({"frac_spur_dbc": worst}, rows)."""
    plans = [spur_plan(ratio) for ratio in fractions]
    names = [f"spur_{ratio:.8f}".replace(".", "p") for ratio in fractions]
    traces = run_all(folder, params_path, jobs,
                     [(ratio, plan[2], name) for ratio, plan, name in zip(fractions, plans, names)])
    rows = [spur_row(ratio, parsed) for ratio, parsed in zip(fractions, traces)]
    for row in rows:
        if row["cal_fail"] or not row["lock"]:
            raise ColdStartError(f"N.F {row['nf']}: not locked at the end (cal_fail {row['cal_fail']})", rows)
        if row["drift_rad"] > SETTLED_RAD:
            raise ColdStartError(f"N.F {row['nf']}: the record's last two periods differ by "
                                 f"{row['drift_rad'] * 1e3:.2f} mrad, so it has not settled", rows)
    return {"frac_spur_dbc": max(row["frac_spur_dbc"] for row in rows)}, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file (tests/cases/tt.txt format)")
    parser.add_argument("--folder", help="run folder (SIGNOFF_DIR or build/coldstart by default)")
    parser.add_argument("--spur", action="store_true", help="measure the fractional spurs too")
    args = parser.parse_args()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", ROOT / "build" / "coldstart"))

    started = time.time()
    try:
        figures, rows = run(folder, args.params)
        for row in rows:
            log(f"N.F {row['nf']:.5f}: within 50 ps from {row['cold_start_us']:.2f} us, band {row['band']}, "
                f"cal_fail {row['cal_fail']}")
        if args.spur:
            spur_figures, spur_rows = frac_spur(folder, args.params)
            figures.update(spur_figures)
            for row in spur_rows:
                log(f"N.F {row['nf']:.8f} (period {row['period']}): {row['frac_spur_dbc']:.1f} dBc at "
                    f"{row['offset_hz'] * 1e-3:.1f} kHz, band {row['band']}, drift {row['drift_rad'] * 1e3:.3f} mrad")
    except (logic.RunError, OSError, ValueError) as failure:
        for row in getattr(failure, "rows", []):
            log(f"row: {row}")
        print(f"coldstart could not give its figures: {failure}", file=sys.stderr)
        return 1
    usage = os.times()
    log(f"simulation CPU {usage.children_user + usage.children_system:.1f} s, wall {time.time() - started:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
