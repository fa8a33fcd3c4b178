#!/usr/bin/env python3
"""Detector, pump and filter on transistors: static phase error, reference spur and their model parameters."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402

ROOT = common.ROOT

REFERENCE = 100e6
PERIOD = 1 / REFERENCE
WINDOW = (0.4, 0.85, 1.3)
CENTRE = 0.85
NEAR = 20e-12
FAR = 300e-12
FLAG_RANGE = (0.5e-9, 3.0e-9)
FLAG_STEPS = 5
ALIGN_STOP = 12e-9
PIN_EDGE = 100e-12
LAST_CLOCK_EDGE = 50e-12
# the logic's fb clock root sits near the IP's fb pin
FB_WIRE = 20e-15
ALIGN_TOLERANCE = 10e-12
TOP_INPUTS = {"xrefbuf1", "xrefbuf2", "xsmp", "xsmpb", "xfbbuf1", "xfbbuf2"}
CYCLE = (19.5e-9, 29.5e-9)
SPUR_STOP = 80e-9
SPUR_FROM = 30e-9
PRESET_STOP = 5e-6
CLAMP_STOP = 150e-9
FILTER_GUESS = {"r1_ohm": 13e3, "c1_f": 120e-12, "c2_f": 7e-12, "r3_ohm": 8e3, "c3_f": 2e-12}
FILTER_KEYS = tuple(FILTER_GUESS)
FILTER_BAND = (1e3, 300e6)
VTUNE_TOLERANCE = 0.05


# Measurements

def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise common.BenchError(f"no table {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise common.BenchError(f"{path}: empty, garbled or not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def cycle_charge(time, current, start, stop):
    """Charge of the current over [start, stop]."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time[0] > start or time[-1] < stop or not np.all(np.isfinite(current)):
        raise ValueError("record does not cover the cycle")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def zero_offset(offsets, charges):
    """Offset of zero net charge, by a straight line through two (offset, charge) points."""
    (first, second), (charge_first, charge_second) = offsets, charges
    if not all(map(math.isfinite, (first, second, charge_first, charge_second))):
        raise ValueError("charge not finite")
    slope = (charge_second - charge_first) / (second - first)
    if slope <= 0:
        raise ValueError("charge does not rise with fb lag")
    return first - charge_first / slope


def edges(time, wave, level, rising=True):
    """Interpolated times at which the wave crosses the level."""
    wave = np.asarray(wave, float)
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def pulse_width(time, wave, level, start, stop):
    """Mean width of the high pulses that start and end inside [start, stop]."""
    rises = edges(time, wave, level, True)
    falls = edges(time, wave, level, False)
    widths = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if len(after) and after[0] <= stop:
            widths.append(after[0] - rise)
    if not widths:
        raise ValueError("no whole pulse in the window")
    return float(np.mean(widths))


def tone_amplitude(time, wave, frequency, start, cycles, points=256, harmonics=20):
    """Peak amplitude of one tone over whole cycles from start, fitted together with a line and the harmonics."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    span = cycles / frequency
    if not np.all(np.isfinite(wave)) or time[0] > start or time[-1] < start + span * (1 - 1e-9):
        raise ValueError("record does not cover the cycles asked for")
    grid = start + np.arange(points * cycles) * span / (points * cycles)
    samples = np.interp(grid, time, wave)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - start) / span]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    weights = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return float(math.hypot(weights[2], weights[3]))


def kvco_at(oscillator, vtune):
    """Largest oscillator gain (Hz/V) over the bands at one control voltage."""
    grid = np.asarray(oscillator["vtune_v"], float)
    table = np.atleast_2d(np.asarray(oscillator["freq_hz"], float))
    if table.shape[1] != len(grid) or not np.all(np.isfinite(table)) or not grid[0] <= vtune <= grid[-1]:
        raise ValueError("oscillator table garbled or short of the control voltage")
    return max(abs(float(np.interp(vtune, grid, np.gradient(band, grid)))) for band in table)


def spur_dbc(kvco, amplitude, reference=REFERENCE):
    """Narrow-band FM sideband of a tone of the given amplitude on vtune."""
    if not (kvco > 0 and amplitude > 0 and math.isfinite(kvco * amplitude)):
        raise ValueError("spur needs a positive gain and amplitude")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def reference_spur(oscillator, ripple):
    """Worst spur over the vc1 runs: each run's ripple times the largest gain of any band there."""
    pairs = list(zip(ripple["vc1_v"], ripple["amplitude_v"]))
    if not pairs:
        raise ValueError("no ripple runs for the reference spur")
    return max(spur_dbc(kvco_at(oscillator, vc1), amplitude) for vc1, amplitude in pairs)


def pump_currents(charges):
    """Up and down currents from the charge a cycle at two fb lags and two fb leads, {offset: charge}."""
    try:
        values = {float(offset): float(charge) for offset, charge in charges.items()}
    except (AttributeError, TypeError, ValueError) as error:
        raise common.BenchError(f"pump: charges garbled: {error!r}") from None
    if not all(map(math.isfinite, [*values, *values.values()])):
        raise common.BenchError("pump: charge or offset not finite")
    lags = sorted(offset for offset in values if offset > 0)
    leads = sorted(offset for offset in values if offset < 0)
    if len(lags) != 2 or len(leads) != 2:
        raise common.BenchError(f"pump: {len(lags)} lags and {len(leads)} leads, two of each needed")
    up = (values[lags[1]] - values[lags[0]]) / (lags[1] - lags[0])
    down = (values[leads[1]] - values[leads[0]]) / (leads[1] - leads[0])
    if not (up > 0 and down > 0):
        raise common.BenchError(f"pump: up {up * 1e6:.3g} uA and down {down * 1e6:.3g} uA must both be positive")
    return up, down


def least_flagged(trials):
    """Least offset that the flag marks, from (offset, flagged) trials that must be in order."""
    flagged = [offset for offset, mark in trials if mark]
    clear = [offset for offset, mark in trials if not mark]
    if not flagged or not clear:
        raise ValueError("the trials do not bracket the flag threshold")
    if max(clear) > min(flagged):
        raise ValueError("the flag is out of order with the offset")
    return min(flagged)


def filter_response(freq, r1_ohm, c1_f, c2_f, r3_ohm, c3_f):
    """Impedance at vc1 and the vc1-to-vtune transfer of the third-order filter."""
    s = 2j * np.pi * np.asarray(freq, float)
    first = 1 / (r1_ohm + 1 / (s * c1_f))
    third = 1 / (r3_ohm + 1 / (s * c3_f))
    return 1 / (first + s * c2_f + third), 1 / (1 + s * r3_ohm * c3_f)


def fit_filter(freq, impedance, transfer, guess=FILTER_GUESS, tolerance=0.03):
    """R1, C1, C2, R3 and C3 from the measured impedance and transfer, by Levenberg-Marquardt in log space."""
    impedance = np.asarray(impedance, complex)
    transfer = np.asarray(transfer, complex)
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(transfer))) or len(freq) < 10:
        raise ValueError("response garbled or too short")

    def residual(point):
        model_impedance, model_transfer = filter_response(freq, *np.exp(point))
        error = np.concatenate([np.log(model_impedance / impedance), np.log(model_transfer / transfer)])
        return np.concatenate([error.real, error.imag])

    point = np.log([guess[key] for key in FILTER_KEYS])
    damping = 1e-3
    error = residual(point)
    for _ in range(200):
        jacobian = np.column_stack([(residual(point + step) - residual(point - step)) / 2e-6
                                    for step in np.eye(len(point)) * 1e-6])
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = residual(point + move)
        if trial @ trial < error @ error:
            point, error, damping = point + move, trial, damping / 3
            if np.max(np.abs(move)) < 1e-9:
                break
        else:
            damping *= 5
            if damping > 1e12:
                break
    rms = float(np.sqrt(np.mean(error**2)))
    if not rms < tolerance:
        raise ValueError(f"filter fit misses the response by {rms:.3f} rms")
    return dict(zip(FILTER_KEYS, map(float, np.exp(point)))), rms


def time_constant(time, wave, final):
    """Time constant of an exponential approach to final, from the 50% and 25% remaining points."""
    time = np.asarray(time, float)
    remaining = (final - np.asarray(wave, float)) / (final - wave[0])
    times = []
    for share in (0.5, 0.25):
        below = np.nonzero(remaining <= share)[0]
        if not len(below) or below[0] == 0:
            raise ValueError("the wave does not pass the share")
        index = below[0]
        times.append(np.interp(share, [remaining[index], remaining[index - 1]], [time[index], time[index - 1]]))
    return float((times[1] - times[0]) / math.log(2))


# Decks

def clock(name, node, delay, suffix=""):
    # 50 ohm source with 150 ps edges into a kit buffer, as at the chip's pins
    return [f"v{name}{suffix} {name}src{suffix} 0 pulse(0 {{vdd}} {delay} 150p 150p 4.85n 10n)",
            f"r{name}{suffix} {name}src{suffix} {name}in{suffix} 50",
            f"xb{name}{suffix} {name}in{suffix} vss vss vdd vdd {node} sky130_fd_sc_hd__clkbuf_2"]


def core(setting, suffix, vc1, zero, en, preset="vss", ref="ref", fb="fb", clock=None):
    """Detector, pump and bias cell; the flag output loaded by the logic's register, clocked by clock
    (ref when None)."""
    name = lambda net: f"{net}{suffix}"  # noqa: E731
    nets = {"ref": ref, "fb": fb, "up": name("up"), "upb": name("upb"), "dn": name("dn"), "dnb": name("dnb"),
            "wide": name("wide"), "vdd": "vdd", "vss": "vss"}
    pump = {"up": name("up"), "upb": name("upb"), "dn": name("dn"), "dnb": name("dnb"), "en": en,
            "preset": preset, "vc1": vc1, "zero": zero, "ibuf": name("ibuf"), "vdd": "vdd", "vss": "vss"}
    bias = {"en": "vdd", "tail_en": "vdd", "itail": name("itail"), "ibuf": name("ibuf"), "vdd": "vdd", "vss": "vss"}
    return [common.instance(setting, f"xpfd{suffix}", "pfd", nets),
            f"xwide{suffix} {clock or ref} {name('wide')} vss vss vdd vdd {name('wideq')} sky130_fd_sc_hd__dfxtp_1",
            common.instance(setting, f"xcp{suffix}", "cp", pump),
            common.instance(setting, f"xbias{suffix}", "bias", bias)]


def load(setting, suffix, vtune):
    """The varactor side of the tank on vtune: tankcap at band 8 with the tank nodes at the supply."""
    nets = {"outp": "vdd", "outn": "vdd", "b3": "vdd", "b2": "vss", "b1": "vss", "b0": "vss", "vtune": vtune,
            "vtrk": f"vtrk{suffix}", "vdd": "vdd", "vss": "vss"}
    return [common.instance(setting, f"xtank{suffix}", "tankcap", nets),
            "* stands in for the track's DAC, held at mid-code",
            f"vtrack_dac{suffix} vtrk{suffix} vss {setting.vdd / 2:.4f}"]


def write_deck(setting, folder, name, title, body, control):
    text = "\n".join(body)
    lines = [title, *common.includes(setting, folder, text), "", text, "", ".options method=trap", ".control",
             "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames", *control,
             ".endc", ".end", ""]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines))
    return path


def static_cases():
    cases = [(vc, offset) for vc in WINDOW for offset in (-NEAR, NEAR)]
    return cases + [(CENTRE, -FAR), (CENTRE, FAR)]


def static_body(setting, cycles=None):
    """The detector's inputs as the top level drives them. fb comes from a copy of the divider's last
    cell, which divides its 300 MHz clock by 3 at N = 24, and the logic's clock roots load ref and fb.

    fb lags ref by off in every cycle, or with cycles given, by lag0, lag1 and so on, one a cycle."""
    # fb rises on the divider clock's first edge, so ref gets an extra edge at the start as well, and
    # neither pump side stays on until 10 ns.
    if cycles is None:
        reference = [f"vrefpin refpin refearly pulse(0 {{vdd}} {{10n + align - off}} {PIN_EDGE:.4e} {PIN_EDGE:.4e} "
                     "4.9n 10n)",
                     f"vrefearly refearly 0 pulse(0 {{vdd}} 0 {PIN_EDGE:.4e} {PIN_EDGE:.4e} 1n 1)"]
        names = "off=0"
    else:
        reference = [reference_pwl(cycles)]
        names = " ".join(f"lag{cycle}=0" for cycle in range(cycles))
    return [f".param {names} vc=0.85 align=0", "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en 0 {vdd}",
            "* reference pin, with a first edge at once",
            *reference,
            "xrefpin refpin vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
            "* feedback divider's last cell, fb rising on the clock's first edge and every third",
            f"vlastck lastck 0 pulse(0 {{vdd}} 0 {LAST_CLOCK_EDGE:.4e} {LAST_CLOCK_EDGE:.4e} "
            f"{PERIOD / 6 - LAST_CLOCK_EDGE:.6e} {PERIOD / 3:.6e})",
            common.instance(setting, "xlast", "div23", {"ck": "lastck", "p": "vdd", "modin": "vdd", "o": "fb",
                                                        "modout": "lastmod", "vdd": "vdd", "vss": "vss"}),
            "* the logic's clock roots and fb's wire",
            "xrefroot ref vss vss vdd vdd logic_ref sky130_fd_sc_hd__clkbuf_1",
            "xfbroot fb vss vss vdd vdd logic_fb sky130_fd_sc_hd__clkbuf_1",
            f"cfbwire fb vss {FB_WIRE:.3e}",
            *top_inputs(),
            *core(setting, "", "vc1", "vc1", "en", ref="refd", fb="fbd", clock="logic_ref"), "vvc1 vc1 0 {vc}",
            cleared_detector(setting, "xpfd")]


def cleared_detector(setting, instance):
    """.ic that starts both of the detector's flip-flops cleared, their slave latches with them. A forced
    output alone flips back within 0.1 ns, and a flip-flop left set holds its pump side on until the
    first edge, which upsets the pump for several cycles."""
    match = re.search(r"(?ims)^\.subckt\s+pfd\s.*?^\.ends", common.included_text(setting.netlist))
    outputs = {}
    for line in (match[0] if match else "").splitlines():
        words = line.split()
        if len(words) > 2 and words[-1].lower() == "sky130_fd_sc_hd__dfrtp_1":
            outputs[words[-2].lower()] = words[0].lower()
    if set(outputs) != {"upq", "dnq"}:
        raise common.BenchError(f"pfd: flip-flops on {sorted(outputs)}, expected upq and dnq")
    return ".ic " + " ".join(f"v({instance}.{net})=0 v({instance}.{flop}.a_1108_47#)=0"
                             for net, flop in sorted(outputs.items()))


def top_inputs():
    """ref's and fb's buffers and the sample inverters, as in spice/hutch.spice."""
    lines = []
    for line in (ROOT / "spice/hutch.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in TOP_INPUTS:
            lines.append(line)
    if len(lines) != len(TOP_INPUTS):
        raise common.BenchError(f"spice/hutch.spice holds {len(lines)} of the instances {sorted(TOP_INPUTS)}")
    return lines


def reference_pwl(cycles):
    """ref at the pin: an edge at once, then one a period from 10 ns, each lag{n} early."""
    points = [("0", 0), (f"{PIN_EDGE:.4e}", 1), ("1e-9", 1), (f"{1e-9 + PIN_EDGE:.4e}", 0)]
    for cycle in range(cycles):
        start = f"align - lag{cycle} + {(cycle + 1) * PERIOD:.4e}"
        points += [(f"{start}", 0), (f"{start} + {PIN_EDGE:.4e}", 1), (f"{start} + 4.9e-9", 1),
                   (f"{start} + {4.9e-9 + PIN_EDGE:.4e}", 0)]
    pairs = [f"{{{at}}} {{vdd * {level}}}" for at, level in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "vrefpin refpin 0 pwl(" + "\n+ ".join(rows) + ")"


def static_runs(cases):
    """The cases by vc1, one run each in order: [(vc1, [fb lag, ...])]."""
    runs = {}
    for vc, offset in cases:
        runs.setdefault(vc, []).append(offset)
    return list(runs.items())


def case_window(position):
    """The reference cycle in which a run reads its case at position; a lead cycle comes first."""
    return CYCLE[0] + position * PERIOD, CYCLE[1] + position * PERIOD


def static_deck(setting, folder, cases=None):
    """Detector and pump with vc1 held: charge a cycle. Each vc1 is one run, whose cycles take its fb lags
    in turn after a lead cycle at the first. A first run lines ref up with fb at the detector, so that
    each case's lag lands near its aim."""
    runs = static_runs(static_cases() if cases is None else cases)
    cycles = 1 + max(len(offsets) for _, offsets in runs)
    control = [*align_control(setting.vdd / 2)]
    for index, (vc, offsets) in enumerate(runs):
        lags = [offsets[0], *offsets] + [offsets[-1]] * (cycles - 1 - len(offsets))
        stop = case_window(len(offsets) - 1)[1] + 0.5e-9
        control += [f"alterparam vc = {vc}", *[f"alterparam lag{cycle} = {lag:.6e}" for cycle, lag in enumerate(lags)],
                    "reset", f"tran 2p {stop:.4e} 0 10p",
                    f"wrdata static_{index}.txt i(vvc1) v(up) v(dn) v(refd) v(fbd)"]
    return write_deck(setting, folder, "static", "detector and pump with vc1 held: charge a cycle",
                      static_body(setting, cycles), control)


def static_outputs(cases=None):
    """The static deck's tables, one a run."""
    return [f"static_{index}.txt" for index in range(len(static_runs(static_cases() if cases is None else cases)))]


def static_records(folder, cases, level):
    """{(vc1, aim): (fb's lag at the detector, charge of the cycle)} from the static deck's tables."""
    records = {}
    for index, (vc, offsets) in enumerate(static_runs(cases)):
        table = read_table(folder / f"static_{index}.txt")
        for position, offset in enumerate(offsets):
            records[vc, offset] = case_record(table, level, offset, case_window(position))
    return records


def align_control(half):
    """ref's source moved so that its edge at 10 ns reaches the detector with fb's."""
    return ["alterparam vc = 0.85", "alterparam align = 0", "reset",
            f"tran 2p {ALIGN_STOP:.4e} 0 10p", "let refat = -1", "let fbat = -1",
            f"meas tran refat when v(refd)={half:.4f} rise=2", f"meas tran fbat when v(fbd)={half:.4f} rise=2",
            "let shift = fbat - refat", 'echo "align $&refat $&fbat $&shift"', "alterparam align = $&shift"]


def flag_deck(setting, folder, direction):
    """The wide-pulse flag's threshold by halving, fb lagging or leading; a deck of its own for each
    direction, so that the two searches and the static cases run side by side."""
    # Every analysis opens a new plot, so the search keeps its vectors in the const plot.
    sign = {"lag": 1, "lead": -1}[direction]
    half = setting.vdd / 2
    control = [*align_control(half), "setplot const", f"let low = {FLAG_RANGE[0]:.4e}",
               f"let high = {FLAG_RANGE[1]:.4e}"]
    for _ in range(FLAG_STEPS):
        control += ["setplot const", "let middle = (low + high) / 2", f"let shift = {sign} * middle",
                    "alterparam off = $&shift", "alterparam vc = 0.85", "reset", "tran 5p 35n 0 20p",
                    "let level = -1", "meas tran level find v(wide) at=34n",
                    f'echo "flag {direction} $&middle $&level"',
                    f"if level > {half:.4f}", "setplot const", "let high = middle",
                    "else", "setplot const", "let low = middle", "end"]
    return write_deck(setting, folder, f"flag_{direction}", f"detector with vc1 held: wide-pulse flag, fb {direction}",
                      static_body(setting), control)


def filter_deck(setting, folder):
    """The filter's AC run: switch held closed, vc1 held at the window's centre.

    The tankcap sits on vtune as in the chip, so the fitted C3 holds the varactor's load with the tank at
    rest. vc1 is held through 1 MH, a short at DC and 6 Gohm at 1 kHz. Through 1 Gohm the hold lost vc1
    to the junctions' leakage at 125 C, and to the transient ramp that finds the operating point of a
    deck with pumps in it, so the AC run is a deck of its own."""
    body = ["vdd vdd 0 {vdd}", "vss vss 0 0", "von on 0 {vdd}", lpf_instance(setting, ""), *load(setting, "", "vtune"),
            "iac 0 vc1 dc 0 ac 1", "lhold vc1 hold 1e6", f"vhold hold 0 {CENTRE}"]
    control = ["op", "let vtune_dc = v(vtune)", 'echo "vtune_dc $&vtune_dc"', "ac dec 20 1k 1g",
               "let zre = real(v(vc1))", "let zim = imag(v(vc1))",
               "let hre = real(v(vtune) / v(vc1))", "let him = imag(v(vtune) / v(vc1))",
               "wrdata filter_ac.txt zre zim hre him"]
    return write_deck(setting, folder, "filter", "loop filter: impedance at vc1 and transfer to vtune", body, control)


def start_deck(setting, folder):
    # Two detectors and pumps side by side miss the operating point with the default stepping and
    # iteration limits (ff by hand, tt in signoff's HSPICE-compatible mode).
    body = [".param clampfb=1", ".options gminsteps=50 srcsteps=50 itl1=1000 itl6=1000", "vdd vdd 0 {vdd}", "vss vss 0 0",
            "von on 0 {vdd}",
            # An AC run of the filter alone comes first and is not read. Without it, the operating point
            # that the transients start from differs, and at tt the clamp run starts with vc1 at the rail and
            # has not come down to the clamp in 150 ns.
            lpf_instance(setting, "a"), *load(setting, "a", "vtunea"),
            "iac 0 vc1a dc 0 ac 1", "rhold vc1a holda 1G", "vhold holda 0 0.85",
            # preset from 0 V: pump off, sampling switch closed
            "vpreset preset 0 pulse(0 {vdd} 10n 100p 100p 1 2)",
            *clock("ref", "refp", "1", "p"), *clock("fb", "fbp", "1", "p"),
            *core(setting, "p", "vc1p", "zerop", "vss", preset="preset", ref="refp", fb="fbp"),
            lpf_instance(setting, "p"), *load(setting, "p", "vtunep"),
            # clamp: ref stopped, so dn stays on after the first fb edge
            *clock("ref", "refc", "1", "c"), *clock("fb", "fbc", "{clampfb}", "c"),
            *core(setting, "c", "vc1c", "zeroc", "vdd", ref="refc", fb="fbc"),
            lpf_instance(setting, "c"), *load(setting, "c", "vtunec"),
            ".ic v(vc1p)=0 v(zerop)=0 v(vtunep)=0 v(xlpfp.sample)=0",
            ".ic v(vc1c)=0.35 v(zeroc)=0.35 v(vtunec)=0.35 v(xlpfc.sample)=0.35",
            # Both detectors start cleared, as in the static deck: with their flip-flops left free the
            # operating point failed at ff.
            cleared_detector(setting, "xpfdp"), cleared_detector(setting, "xpfdc")]
    control = ["ac dec 20 1k 1g", f"tran 10n {PRESET_STOP:.4e} 0 10n", "wrdata filter_preset.txt v(zerop) v(vc1p) v(vtunep)",
               "alterparam clampfb = 10n", "reset", f"tran 20p {CLAMP_STOP:.4e} 0 50p", "wrdata filter_clamp.txt v(vc1c) v(dnc) v(upc)"]
    return write_deck(setting, folder, "filter_start", "loop filter: preset from 0 V and the vc1 clamp", body, control)


def lpf_instance(setting, suffix):
    return common.instance(setting, f"xlpf{suffix}", "lpf", {"vc1": f"vc1{suffix}", "vtune": f"vtune{suffix}",
                                                      "zero": f"zero{suffix}", "smp": "on", "smpb": "vss", "vss": "vss"})


def spur_deck(setting, folder, index, vc, offset):
    """Detector, pump and filter in lock at one vc1 of the window: ripple on vtune. Each vc1 is a deck
    of its own, so that the three run side by side."""
    body = ["vdd vdd 0 {vdd}", "vss vss 0 0", "ven en 0 {vdd}"]
    suffix = f"_{index}"
    # ref goes through the top level's two buffers and its sample inverters; fb gets the same buffers
    body += [*clock("ref", f"ref{suffix}", "10n", suffix), *clock("fb", f"fb{suffix}", f"{10e-9 + offset:.6e}", suffix),
             f"xrb1{suffix} ref{suffix} vss vss vdd vdd refa{suffix} sky130_fd_sc_hd__clkbuf_2",
             f"xrb2{suffix} refa{suffix} vss vss vdd vdd refd{suffix} sky130_fd_sc_hd__clkbuf_2",
             f"xfb1{suffix} fb{suffix} vss vss vdd vdd fba{suffix} sky130_fd_sc_hd__clkbuf_2",
             f"xfb2{suffix} fba{suffix} vss vss vdd vdd fbd{suffix} sky130_fd_sc_hd__clkbuf_2",
             f"xfbl{suffix} fb{suffix} vss vss vdd vdd fbl{suffix} sky130_fd_sc_hd__clkinv_2",
             f"xsmp{suffix} ref{suffix} vss vss vdd vdd smp{suffix} sky130_fd_sc_hd__clkinv_2",
             f"xsmpb{suffix} smp{suffix} vss vss vdd vdd smpb{suffix} sky130_fd_sc_hd__clkinv_2",
             *core(setting, suffix, f"vc1{suffix}", f"zero{suffix}", "en", ref=f"refd{suffix}", fb=f"fbd{suffix}",
                   clock=f"ref{suffix}"),
             common.instance(setting, f"xlpf{suffix}", "lpf", {
                 "vc1": f"vc1{suffix}", "vtune": f"vtune{suffix}", "zero": f"zero{suffix}", "smp": f"smp{suffix}",
                 "smpb": f"smpb{suffix}", "vss": "vss"}),
             *load(setting, suffix, f"vtune{suffix}"),
             f".ic v(vc1{suffix})={vc} v(zero{suffix})={vc} v(vtune{suffix})={vc} v(xlpf{suffix}.sample)={vc}"]
    vectors = f"v(ref{suffix}) v(refd{suffix}) v(smp{suffix}) v(vtune{suffix}) v(vc1{suffix})"
    control = [f"tran 10p {SPUR_STOP:.4e} 0 20p", f"wrdata spur{suffix}.txt {vectors}"]
    return write_deck(setting, folder, f"spur{suffix}", f"detector, pump and filter in lock at vc1 {vc} V: ripple on vtune",
                      body, control)


# Figures

def detector_offset(time, ref, fb, level, start, stop):
    """fb's lag behind ref at the detector (negative when fb leads), from ref's one rising edge in
    [start, stop] and fb's nearest."""
    ref_edges = edges(time, ref, level)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    fb_edges = edges(time, fb, level)
    if len(ref_edges) != 1 or not len(fb_edges):
        raise ValueError(f"{len(ref_edges)} ref edges in the cycle and {len(fb_edges)} fb edges in the run")
    return float(fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))] - ref_edges[0])


def case_record(table, level, aim, window=CYCLE, tolerance=ALIGN_TOLERANCE):
    """A static case's (offset at the detector, charge of the cycle) over window; the offset must land
    near its aim."""
    missing = [name for name in ("time", "i(vvc1)", "v(refd)", "v(fbd)") if name not in table]
    if missing:
        raise ValueError(f"the static table holds no {missing}")
    offset = detector_offset(table["time"], table["v(refd)"], table["v(fbd)"], level, *window)
    if abs(offset - aim) > tolerance:
        raise ValueError(f"fb lags {offset * 1e12:.1f} ps at the detector against an aim of {aim * 1e12:.1f} ps")
    return offset, cycle_charge(table["time"], table["i(vvc1)"], *window)


def static_results(setting, folder, flags=True):
    cases = static_cases()
    records = static_records(folder, cases, setting.vdd / 2)
    offsets = [zero_offset(*zip(records[vc, -NEAR], records[vc, NEAR])) for vc in WINDOW]
    runs = static_runs(cases)
    run = [vc for vc, _ in runs].index(CENTRE)
    table = read_table(folder / f"static_{run}.txt")
    reset = pulse_width(table["time"], table["v(dn)"], setting.vdd / 2, *case_window(runs[run][1].index(NEAR)))
    up, down = pump_currents(dict(records[CENTRE, offset] for offset in (-FAR, -NEAR, NEAR, FAR)))
    pump = {"icp_up_a": up, "icp_dn_a": down,
            "offset_s": offsets[WINDOW.index(CENTRE)], "reset_pulse_s": reset,
            "offset_vc1_v": list(WINDOW), "offset_table_s": offsets}
    for direction in ("lag", "lead") if flags else ():
        log = (folder / f"flag_{direction}.log").read_text()
        trials = [(float(middle), float(level)) for middle, level in
                  re.findall(rf"(?m)^flag {direction} (\S+) (\S+)\s*$", log)]
        if len(trials) != FLAG_STEPS or any(not 0 - 0.1 <= level <= setting.vdd + 0.1 for _, level in trials):
            raise common.BenchError(f"flag {direction}: {len(trials)} trials, or a failed measure, in flag_{direction}.log")
        pump[f"flag_{direction}_s"] = least_flagged([(middle, level > setting.vdd / 2) for middle, level in trials])
    for vc, offset in zip(WINDOW, offsets):
        common.log(f"pump: zero-charge offset {offset * 1e12:.1f} ps at vc1 {vc} V")
    return offsets, pump


def operating_vtune(log):
    """vtune at the filter's operating point, from the deck's log."""
    try:
        found = re.findall(r"(?m)^vtune_dc (\S+)\s*$", Path(log).read_text(errors="replace"))
        value = float(found[0]) if len(found) == 1 else math.nan
    except (OSError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise common.BenchError(f"{log}: no single vtune_dc line with a number")
    return value


def filter_fit(folder, log="filter.log"):
    """R1, C1, C2, R3 and C3 from the AC run's table, once its operating point is shown at the centre."""
    vtune = operating_vtune(folder / log)
    if abs(vtune - CENTRE) > VTUNE_TOLERANCE:
        raise common.BenchError(f"filter: vtune sits at {vtune:.3f} V at the AC run's operating point, "
                                f"not near {CENTRE} V")
    table = read_table(folder / "filter_ac.txt")
    missing = [name for name in ("frequency", "zre", "zim", "hre", "him") if name not in table]
    if missing:
        raise common.BenchError(f"filter_ac.txt holds no {missing}")
    band = (table["frequency"] >= FILTER_BAND[0]) & (table["frequency"] <= FILTER_BAND[1])
    fitted, rms = fit_filter(table["frequency"][band], (table["zre"] + 1j * table["zim"])[band],
                             (table["hre"] + 1j * table["him"])[band])
    common.log(f"filter fit: {fitted}, {rms:.4f} rms")
    return fitted


def filter_results(setting, folder):
    fitted = filter_fit(folder)
    preset = read_table(folder / "filter_preset.txt")
    level = float(preset["v(zerop)"][-1])
    tail = preset["time"] > 0.8 * PRESET_STOP
    if np.ptp(preset["v(zerop)"][tail]) > 2e-3:
        raise common.BenchError("preset has not settled by the end of its run")
    start = preset["time"] > 10e-9
    tau = time_constant(preset["time"][start], preset["v(zerop)"][start], level)
    clamp = read_table(folder / "filter_clamp.txt")
    held = clamp["time"] > CLAMP_STOP - 50e-9
    if np.min(clamp["v(dnc)"][held]) < setting.vdd / 2 or np.max(clamp["v(upc)"][held]) > setting.vdd / 2:
        raise common.BenchError("clamp run: dn is not held on alone")
    fitted.update(preset_v=level, preset_tau_s=tau, clamp_v=float(np.mean(clamp["v(vc1c)"][held])))
    return fitted


def spur_results(setting, folder, params, indices):
    """Ripple at each vc1 run (indices into WINDOW), and the sample clock's times after ref at the
    detector from the centre run."""
    found = {}
    amplitudes = []
    cycles = int(round((SPUR_STOP - SPUR_FROM) * REFERENCE)) - 1
    for index in indices:
        table = read_table(folder / f"spur_{index}.txt")
        amplitudes.append(tone_amplitude(table["time"], table[f"v(vtune_{index})"], REFERENCE, SPUR_FROM, cycles))
        common.log(f"spur: {amplitudes[-1] * 1e6:.2f} uV of 100 MHz on vtune at vc1 {WINDOW[index]} V")
    centre = WINDOW.index(CENTRE)
    if centre not in indices:
        raise common.BenchError("spur: the centre of the window was not run, so there are no sample times")
    table = read_table(folder / f"spur_{centre}.txt")
    time = table["time"]
    half = setting.vdd / 2
    starts, stops = [], []
    # times after ref reaches the detector, where the pump's pulses start
    for rise in edges(time, table[f"v(refd_{centre})"], half)[1:-1]:
        closing = edges(time, table[f"v(smp_{centre})"], half, True)
        opening = edges(time, table[f"v(smp_{centre})"], half, False)
        closing = closing[closing > rise]
        if len(closing):
            opening = opening[opening > closing[0]]
            if len(opening):
                starts.append(closing[0] - rise)
                stops.append(opening[0] - rise)
    if not starts:
        raise common.BenchError("spur run: no sample edges after ref")
    found["sample"] = {"sample_start_s": float(np.median(starts)), "sample_stop_s": float(np.median(stops))}
    found["ripple"] = {"vc1_v": [WINDOW[index] for index in indices], "amplitude_v": amplitudes}
    oscillator = params.get("oscillator")
    if len(indices) < len(WINDOW):
        common.log("spur: the centre of the window alone was run, for the sample times, so no reference spur figure")
    elif oscillator:
        found["ref_spur_dbc"] = reference_spur(oscillator, found["ripple"])
    else:
        common.log("spur: no oscillator gain in params, so no reference spur figure")
    return found


def measure(setting, params, whole_window=True, flags=True, spur=True):
    """Pump, filter and spur figures; whole_window=False runs the spur deck at the window's centre alone.

    The loop bench asks for the static cases and the filter alone (flags and spur False)."""
    folder = setting.folder("pump")
    decks = [static_deck(setting, folder), filter_deck(setting, folder), start_deck(setting, folder)]
    outputs = [static_outputs(), ["filter_ac.txt"], ["filter_preset.txt", "filter_clamp.txt"]]
    if flags:
        decks += [flag_deck(setting, folder, "lag"), flag_deck(setting, folder, "lead")]
        outputs += [[], []]
    cpu = common.ngspice_all(decks, outputs, jobs=len(decks))
    try:
        offsets, pump = static_results(setting, folder, flags)
        fitted = filter_results(setting, folder)
    except ValueError as failure:
        raise common.BenchError(f"pump: {failure}") from failure
    if not spur:
        common.log(f"pump: CPU {sum(cpu):.0f} s")
        return {"static_pe_ps": max(abs(offset) for offset in offsets) * 1e12}, {"pump": pump, "filter": fitted}
    # the loop bench needs only the sample times, from the centre of the window
    indices = list(range(len(WINDOW))) if whole_window else [WINDOW.index(CENTRE)]
    spurs = [spur_deck(setting, folder, index, WINDOW[index], offsets[index]) for index in indices]
    cpu += common.ngspice_all(spurs, [[f"spur_{index}.txt"] for index in indices], jobs=len(spurs))
    try:
        spur = spur_results(setting, folder, params, indices)
    except ValueError as failure:
        raise common.BenchError(f"spur: {failure}") from failure
    common.log(f"pump: CPU {sum(cpu):.0f} s")
    figures = {"static_pe_ps": max(abs(offset) for offset in offsets) * 1e12}
    if "ref_spur_dbc" in spur:
        figures["ref_spur_dbc"] = spur["ref_spur_dbc"]
    return figures, {"pump": pump, "filter": {**fitted, **spur["sample"]}, "ripple": spur["ripple"]}


def static_only(setting):
    """The static cases alone: the zero-charge offset at each vc1 of the window and the worst."""
    folder = setting.folder("pump")
    cpu = common.ngspice_all([static_deck(setting, folder)], [static_outputs()], jobs=1)
    try:
        offsets, _ = static_results(setting, folder, flags=False)
    except ValueError as failure:
        raise common.BenchError(f"pump: {failure}") from failure
    common.log(f"pump: CPU {sum(cpu):.0f} s")
    figures = {f"static_pe_{str(vc).replace('.', 'p')}_ps": offset * 1e12 for vc, offset in zip(WINDOW, offsets)}
    return figures | {"static_pe_ps": max(abs(offset) for offset in offsets) * 1e12}


def main():
    import argparse
    import json

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static", action="store_true", help="the static cases alone")
    arguments = parser.parse_args()
    setting = common.setting("pump")
    try:
        if arguments.static:
            figures = static_only(setting)
        else:
            params_path = setting.work / "model_params.json"
            params = json.loads(params_path.read_text()) if params_path.exists() else {}
            figures, found = measure(setting, params)
            print(json.dumps(found, indent=1))
    except common.BenchError as failure:
        print(f"pump bench failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
