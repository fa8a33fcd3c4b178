#!/usr/bin/env python3
"""Logic bench: hutch_ctrl closed around the real-number models in Icarus, case by case, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = [ROOT / "rnm" / "rnm_params.sv", *sorted(path for path in (ROOT / "rnm").glob("*.sv")
                                                  if path.name != "rnm_params.sv")]
CASE_TIMEOUT_S = 600
LONG_TIMEOUT_S = 3600

# signoff counts a command bench as one core, so no more than two runs go side by side
JOBS = 2

# The temperature cases run the tracker's interval, the track filter's time constant and the drift's
# ramp this many times faster than real, so that a case takes microseconds (tb/logic_tb.sv)
TRACK_SCALE = 200
TRACK_CYCLES = re.compile(r"\bparameter\s+int\s+TRACK_CYCLES\s*=\s*(\d+)")


class RunError(Exception):
    pass


def corner_cases(corner):
    return [
        (f"cold_2p40_{corner}", corner, "cold_start", {"nf": 24.0}),
        (f"cold_2p50_{corner}", corner, "cold_start", {"nf": 25.0}),
        (f"commit_inside_{corner}", corner, "commit_inside", {"nf": 24.5}),
        (f"restart_ends_{corner}", corner, "restart_ends", {"nf": 24.5}),
        (f"cold_then_hot_{corner}", corner, "cold_hot", {"nf": 24.5}),
    ]


# (name, parameter set, case, plusargs); the cold start at 24.5 is the first part of the last three
CASES = [
    *corner_cases("tt"), *corner_cases("ss"), *corner_cases("ff"),
    ("hot_then_cold_tt", "tt", "hot_cold", {"nf": 24.5}),
    ("hot_then_cold_24p86_ss", "ss", "hot_cold", {"nf": 24.86}),
    ("hot_then_cold_ff", "ff", "hot_cold", {"nf": 24.5}),
    ("nf_24p03_tt", "tt", "cold_start", {"nf": 24.03}),
    ("band_boundary_tt", "tt", "band_boundary", {"upper": 7}),
    ("commit_during_search_tt", "tt", "commit_search", {"nf": 24.0}),
    ("refused_writes_tt", "tt", "refused", {"nf": 24.5}),
    ("slip_fb_fast_tt", "tt", "slip_fast", {"nf": 24.5}),
    ("slip_fb_slow_tt", "tt", "slip_slow", {"nf": 24.5}),
    ("override_steps_ff", "ff", "override_steps", {"nf": 24.5}),
    ("no_band_tt_low", "tt_low", "no_band", {"nf": 25.0}),
    ("no_band_tt_high", "tt_high", "no_band", {"nf": 24.0}),
]

# Cases whose tracker runs at the scaled rate; every other case runs the real TRACK_CYCLES
SCALED = {"cold_hot", "hot_cold"}

# make track-long: the same kind of case with the tracker, the track filter and the ramp at the real rate
LONG_CASE = ("cold_then_hot_real_ff", "ff", "cold_hot", {"nf": 24.5})

# Cases that fail today, kept in and listed. Their failed checks are logged but not counted in
# failures, and a listed case that passes is logged so that it can come off the list.
MISSES = {}

RESULT = re.compile(r"^RESULT (\S+) (PASS|FAIL(?: (\d+) (.*))?)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
TALLY = re.compile(r"^reset_tb: (\d+) passed, (\d+) failed$")


def log(text):
    print(f"# {text}", flush=True)


def parse_result(kind, text, returncode):
    """(failed checks, reasons) from a case's output; RunError unless it ends with exactly one result line."""
    found = [match for match in map(RESULT.match, text.splitlines()) if match]
    if returncode != 0 or len(found) != 1 or found[0].group(1) != kind:
        raise RunError(f"the run ended without its result line (exit {returncode})")
    match = found[0]
    if match.group(2) == "PASS":
        return 0, ""
    if match.group(3) is None or int(match.group(3)) < 1:
        raise RunError(f"unreadable result line: {match.group(0)}")
    return int(match.group(3)), match.group(4)


def parse_reset(text, returncode):
    """(unknown outputs, other failed checks) from the reset test's output.

    The reset test counts its unknown output bits and also fails a check on them, so that check is
    taken out of its tally; any other failed check adds to the bench's failures.
    """
    unknown = [match for match in map(UNKNOWN.match, text.splitlines()) if match]
    tally = [match for match in map(TALLY.match, text.splitlines()) if match]
    if len(unknown) != 1 or len(tally) != 1:
        raise RunError(f"the reset test ended without its unknown_outputs and tally lines (exit {returncode})")
    count = int(unknown[0].group(1))
    failed = int(tally[0].group(2)) - (1 if count else 0)
    if failed < 0 or (returncode != 0) != (failed + count > 0):
        raise RunError(f"the reset test's tally and exit {returncode} disagree: {tally[0].group(0)}")
    return count, failed


def track_cycles(path=ROOT / "rtl" / "hutch_ctrl.sv"):
    """The logic's own TRACK_CYCLES, which the bench passes on unchanged or divided by TRACK_SCALE."""
    try:
        found = TRACK_CYCLES.findall(Path(path).read_text())
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} TRACK_CYCLES parameters, one expected")
    cycles = int(found[0])
    if cycles < TRACK_SCALE or cycles % TRACK_SCALE:
        raise RunError(f"TRACK_CYCLES {cycles} is not a whole multiple of the bench's scale {TRACK_SCALE}")
    return cycles


def logic_parameters(scaled):
    return [f"TRACK_CYCLES={track_cycles()}", *([f"TRACK_SCALE={TRACK_SCALE}"] if scaled else [])]


def compile_bench(work, output, sources, top=None, parameters=()):
    top = top or output.stem
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-s", top, *(f"-P{top}.{item}" for item in parameters),
               "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{output.stem}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise RunError(f"{output.name} did not compile:\n{result.stderr[-3000:]}")


def run_case(work, benches, sets, case, timeout=CASE_TIMEOUT_S):
    name, params, kind, args = case
    vvp = benches[kind in SCALED]
    plusargs = [f"+case={kind}", f"+params={sets / f'{params}.txt'}",
                *(f"+{key}={value}" for key, value in args.items())]
    started = time.time()
    try:
        result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: no result within {timeout} s") from None
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    try:
        failed, reasons = parse_result(kind, result.stdout, result.returncode)
    except RunError as error:
        tail = "\n".join(output.splitlines()[-10:])
        raise RunError(f"{name}: {error}\n{tail}") from None
    info = [line[5:] for line in result.stdout.splitlines() if line.startswith("INFO ")]
    return name, failed, reasons, info, time.time() - started


def reset_test(work):
    vvp = work / "reset_tb.vvp"
    compile_bench(work, vvp, [ROOT / "tb" / "reset_tb.sv", *RTL])
    result = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, capture_output=True, text=True, timeout=CASE_TIMEOUT_S)
    (work / "reset_tb.log").write_text(result.stdout + result.stderr)
    return parse_reset(result.stdout, result.returncode)


def self_test():
    """Known answers of the two parsers, and garbled output, which must fail."""
    assert parse_result("refused", "INFO x\nRESULT refused PASS\n", 0) == (0, "")
    assert parse_result("slip_fast", "RESULT slip_fast FAIL 2 lol low; lock high\n", 0) == (2, "lol low; lock high")
    assert parse_reset("unknown_outputs = 0\nreset_tb: 9 passed, 0 failed\n", 0) == (0, 0)
    assert parse_reset("unknown_outputs = 3\nreset_tb: 8 passed, 1 failed\n", 1) == (3, 0)
    assert parse_reset("unknown_outputs = 0\nreset_tb: 8 passed, 2 failed\n", 1) == (0, 2)
    garbled = [
        ("cold_start", "INFO locked\n", 0),
        ("cold_start", "RESULT cold_start PASS\n", 1),
        ("cold_start", "RESULT cold_start PASS\nRESULT cold_start PASS\n", 0),
        ("cold_start", "RESULT no_band PASS\n", 0),
        ("cold_start", "RESULT cold_start FAIL\n", 0),
        ("cold_start", "RESULT cold_start FAIL 0 nothing\n", 0),
        ("cold_start", "RESULT cold_start PAS\n", 0),
    ]
    for kind, text, code in garbled:
        try:
            parse_result(kind, text, code)
        except RunError:
            continue
        raise AssertionError(f"parse_result took {text!r} (exit {code})")
    for text, code in [("unknown_outputs = 0\nreset_tb: 9 passed, 0 failed\n", 1),
                       ("unknown_outputs = 2\nreset_tb: 9 passed, 0 failed\n", 1),
                       ("unknown_outputs = x\nreset_tb: 9 passed, 0 failed\n", 0),
                       ("reset_tb: 9 passed, 0 failed\n", 0), ("", 0),
                       ("unknown_outputs = 0\nunknown_outputs = 0\nreset_tb: 9 passed, 0 failed\n", 0)]:
        try:
            parse_reset(text, code)
        except RunError:
            continue
        raise AssertionError(f"parse_reset took {text!r} (exit {code})")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "top.sv"
        path.write_text("module top #(\n  parameter int BIAS_CYCLES = 200,\n  parameter int TRACK_CYCLES = 90000\n);")
        assert track_cycles(path) == 90000
        for text in ["parameter int TRACK_CYCLES = 90001", "parameter int TRACK_CYCLES = 100",
                     "parameter int TRACK_CYCLE = 90000",
                     "parameter int TRACK_CYCLES = 90000;\nparameter int TRACK_CYCLES = 400;"]:
            path.write_text(text)
            try:
                track_cycles(path)
            except RunError:
                continue
            raise AssertionError(f"track_cycles took {text!r}")
        try:
            track_cycles(Path(folder) / "missing.sv")
        except RunError:
            pass
        else:
            raise AssertionError("track_cycles took a missing file")
    print("logic.py self-test passed")


def long_case(sets):
    """The unscaled temperature case alone, in build/track_long; exit status 1 unless it passes."""
    work = ROOT / "build" / "track_long"
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        vvp = work / "logic_tb.vvp"
        compile_bench(work, vvp, [*MODELS, *RTL, ROOT / "tb" / "logic_tb.sv"], "logic_tb", logic_parameters(False))
        name, failed, reasons, info, seconds = run_case(work, {False: vvp, True: vvp}, sets.resolve(), LONG_CASE,
                                                        LONG_TIMEOUT_S)
    except (RunError, OSError) as failure:
        print(f"track-long could not run: {failure}", file=sys.stderr)
        return 1
    log(f"{name}: {'PASS' if not failed else 'FAIL'} ({seconds:.1f} s)" + (f": {reasons}" if failed else ""))
    for line in info:
        log(f"    {line}")
    usage = os.times()
    log(f"simulation CPU {usage.children_user + usage.children_system:.1f} s, wall {time.time() - started:.1f} s, "
        f"the tracker at its real rate")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="case names to run (all by default)")
    parser.add_argument("--self-test", action="store_true", help="test the result parsers and exit")
    parser.add_argument("--sets", type=Path, default=CASES_DIR, help="folder of the parameter sets (tests/cases)")
    parser.add_argument("--long", action="store_true", help="run make track-long's unscaled case alone")
    args = parser.parse_args()
    self_test()
    if args.self_test:
        return 0
    if args.long:
        return long_case(args.sets)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not args.only or case[0] in args.only]
    if not cases:
        print(f"logic bench: no case named {args.only}", file=sys.stderr)
        return 1
    sets = args.sets.resolve()
    missing = sorted({str(sets / f"{case[1]}.txt") for case in cases} - {str(path) for path in sets.glob("*.txt")})
    if missing:
        print(f"logic bench could not run: no parameter set {', '.join(missing)}", file=sys.stderr)
        return 1

    started = time.time()
    try:
        sources = [*MODELS, *RTL, ROOT / "tb" / "logic_tb.sv"]
        benches = {False: work / "logic_tb.vvp", True: work / "logic_tb_scaled.vvp"}
        compile_bench(work, benches[False], sources, "logic_tb", logic_parameters(False))
        compile_bench(work, benches[True], sources, "logic_tb", logic_parameters(True))
        unknown, reset_failures = reset_test(work)
        with ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(lambda case: run_case(work, benches, sets, case), cases))
    except (RunError, OSError) as failure:
        print(f"logic bench could not run: {failure}", file=sys.stderr)
        return 1

    failed_cases, missed_cases = [], []
    counted = 0
    for name, failed, reasons, info, seconds in results:
        verdict = "PASS" if not failed else ("FAIL (listed miss)" if name in MISSES else "FAIL")
        log(f"{name}: {verdict} ({seconds:.1f} s)" + (f": {reasons}" if failed else ""))
        for line in info:
            log(f"    {line}")
        if failed and name in MISSES:
            missed_cases.append(name)
            log(f"    listed miss: {MISSES[name]}")
        elif failed:
            failed_cases.append(name)
            counted += failed
        elif name in MISSES:
            log("    listed as a miss but passed: take it off the list")
    if reset_failures:
        log(f"reset test: {reset_failures} failed checks besides unknown outputs (reset_tb.log)")
    usage = os.times()
    log(f"{len(results) - len(failed_cases) - len(missed_cases)} of {len(results)} cases passed"
        + (f"; failed: {' '.join(failed_cases)}" if failed_cases else "")
        + (f"; listed misses: {' '.join(missed_cases)}" if missed_cases else ""))
    log(f"simulation CPU {usage.children_user + usage.children_system:.1f} s, wall {time.time() - started:.1f} s, "
        f"{JOBS} runs at once, temperature cases at {TRACK_SCALE} times the real rate")
    print(f"failures = {counted + reset_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
