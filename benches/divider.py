#!/usr/bin/env python3
"""Feedback divider on transistors at one corner: ck-to-fb delay, fb high time and a ratio sequence."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import BenchError  # noqa: E402
from budget import measure as readout  # noqa: E402

TARGET_HZ = 2.4516e9
SEQUENCE = (23, 24, 25, 26, 23, 26, 24, 25)
P_DELAY = 2.8e-9
P_RAMP = 50e-12
CLOCK_START = 100e-12
CLOCK_EDGE = 30e-12
STEP = 2.5e-12
STAGES = ("v(ck)", "v(xmmd.clock1)", "v(xmmd.clock2)", "v(xmmd.clock3)", "v(fb)")


# Measurements

def crossings(time, wave, level, rising=True):
    """Interpolated times at which the wave crosses the level in one direction."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def ending_edges(chain):
    """For each edge of the last stage, the index of the first stage's edge that it comes from.

    The chain's delay from ck to fb is longer than a ck period, so the latest ck edge before fb
    is the wrong one. Each stage is instead traced to the latest edge of the stage that clocks it,
    which works because no cell's own delay reaches its input's period.
    """
    causes = np.asarray(chain[-1], float)
    index = np.arange(len(causes))
    for edges in reversed(chain[:-1]):
        edges = np.asarray(edges, float)
        index = np.searchsorted(edges, causes) - 1
        if np.any(index < 0):
            raise BenchError("an edge of the divider chain has no earlier edge on the stage that clocks it")
        causes = edges[index]
    return index


def high_times(rises, falls):
    """Width of each high pulse that starts at one of the rises and ends before the next."""
    widths = []
    for rise, following in zip(rises, [*rises[1:], np.inf]):
        after = falls[falls > rise]
        if len(after) and after[0] < following:
            widths.append(after[0] - rise)
    return np.asarray(widths)


def division_timing(chain, fb_falls):
    """Delay of each fb edge from the ck edge that ends its division, the ratios and fb's high times."""
    ends = ending_edges(chain)
    delays = np.asarray(chain[-1], float) - np.asarray(chain[0], float)[ends]
    return delays, np.diff(ends), high_times(np.asarray(chain[-1], float), np.asarray(fb_falls, float))


def check_ratios(counted, expected):
    counted = [int(ratio) for ratio in counted]
    if len(counted) < len(expected):
        raise BenchError(f"the divider gave {len(counted)} whole divisions, {len(expected)} expected")
    if counted[:len(expected)] != list(expected):
        raise BenchError(f"the divider counted {counted[:len(expected)]} for ratios set to {list(expected)}")
    return counted[:len(expected)]


def figures(time, waves, vdd, expected):
    """Divider figures from the saved waves, from the first fb edge on.

    The first fb edge comes off the operating point, so its delay and high time are left out.
    Its division is counted, since p has held its first ratio from the start.
    """
    level = vdd / 2
    chain = [crossings(time, waves[name], level) for name in STAGES]
    fb = chain[-1]
    if len(fb) < len(expected) + 1:
        raise BenchError(f"{len(fb)} fb rising edges, {len(expected) + 1} needed for {len(expected)} divisions")
    fb = fb[:len(expected) + 1]
    delays, counted, highs = division_timing([*chain[:-1], fb], crossings(time, waves["v(fb)"], level, False))
    ratios = check_ratios(counted, expected)
    if len(highs) < 2:
        raise BenchError("fewer than two whole fb pulses")
    return {
        "fb_delay_s": float(np.mean(delays[1:])),
        "fb_delay_spread_s": float(np.ptp(delays[1:])),
        "fb_high_s": float(np.mean(highs[1:])),
        "first_fb_s": float(fb[0]),
        "ratios": ratios,
    }


# Deck

def p_switches(second_fb, period, sequence, p_delay=P_DELAY):
    """When p takes each ratio after the first: p_delay after the fb edge that starts its division.

    second_fb is the edge that ends the first division.
    """
    return second_fb + period * np.cumsum([0, *sequence[1:-1]]) + p_delay


def p_sources(sequence, switches, vdd):
    """PWL sources of p3 to p0 that hold the first ratio from the start and step at the switch times."""
    lines = []
    for bit in (3, 2, 1, 0):
        levels = [vdd * ((ratio - 16) >> bit & 1) for ratio in sequence]
        points = [(0.0, levels[0])]
        for level, at in zip(levels[1:], switches):
            points += [(at, points[-1][1]), (at + P_RAMP, level)]
        pairs = [f"{time:.6e} {value:.4f}" for time, value in points]
        rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        lines.append(f"vp{bit} p{bit} 0 pwl(" + "\n+ ".join(rows) + ")")
    return lines


def write_deck(setting, folder, name, frequency_hz, sources, stop):
    period = 1 / frequency_hz
    vdd = setting.vdd
    bench = [
        "* clock through 50 ohm with 30 ps edges into a kit inverter, ck low at the start",
        f"vclock clock_source 0 pulse({vdd} 0 {CLOCK_START:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
        f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
        "rsource clock_source clock_drive 50",
        "xdriver clock_drive 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_4",
        "",
        f"vsupply vdd 0 {vdd}",
        *sources,
        "xmmd ck p3 p2 p1 p0 fb vdd 0 mmd",
        "",
        "* detector flip-flop as fb's load",
        "xload fb 0 vdd 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1",
    ]
    lines = [
        f"* HUTCH feedback divider at {setting.corner}, ck at {frequency_hz / 1e9:.4f} GHz ({name})",
        *common.includes(setting, folder, "\n".join(bench)),
        f".include {ROOT / 'spice/mmd.spice'}",
        "",
        *bench,
        "",
        ".options method=trap",
        *common.transient_control(name, STAGES, f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}"),
    ]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    data = path.with_suffix(".dat")
    data.unlink(missing_ok=True)
    cpu = common.ngspice(path, [data.name])
    try:
        time, columns = readout.read_wrdata(data)
        waves = {name: readout.column(columns, name, data.name) for name in STAGES}
    except readout.MeasureError as error:
        raise BenchError(str(error)) from None
    return time, waves, cpu


def measure(setting, folder, frequency_hz, sequence=SEQUENCE):
    """Delay, fb high time and counted ratios of the divider clocked at frequency_hz."""
    folder = Path(folder)
    period = 1 / frequency_hz
    vdd = setting.vdd
    held = p_sources(sequence[:1], [], vdd)

    # A short run at the first ratio finds where p's schedule starts. The main run is the same deck
    # until p first moves, so its fb edges fall at the same times. The first ck edge sets off an fb
    # edge straight from the operating point, up to about 100 ps sooner than the rest, so the schedule is
    # counted from the second edge, which ends the first division.
    stop = CLOCK_START + (sequence[0] + 4) * period
    time, waves, start_cpu = run(write_deck(setting, folder, "divider_start", frequency_hz, held, stop))
    fb = crossings(time, waves["v(fb)"], vdd / 2)
    if len(fb) < 2:
        raise BenchError(f"{len(fb)} fb edges in the first {stop * 1e9:.1f} ns of the short run, two needed")

    switches = p_switches(fb[1], period, sequence)
    stop = fb[1] + (sum(sequence[1:]) + 3) * period
    deck = write_deck(setting, folder, "divider", frequency_hz, p_sources(sequence, switches, vdd), stop)
    time, waves, cpu = run(deck)
    found = figures(time, waves, vdd, sequence)
    after = switches - crossings(time, waves["v(fb)"], vdd / 2)[1:len(sequence)]
    if np.any(np.abs(after - P_DELAY) > 10e-12):
        raise BenchError(f"p moved {after.min() * 1e9:.3f} to {after.max() * 1e9:.3f} ns after fb, "
                         f"{P_DELAY * 1e9:.1f} ns wanted")

    result = {
        **found,
        "p_after_fb_s": float(after.max()),
        "frequency_hz": frequency_hz,
        "p_delay_s": P_DELAY,
        "cpu_s": start_cpu + cpu,
    }
    common.write_whole(folder / "divider.json", json.dumps(result, indent=1) + "\n")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, default=TARGET_HZ, help="ck frequency (Hz)")
    args = parser.parse_args()
    setting = common.setting("divider_try")
    try:
        result = measure(setting, setting.folder("divider"), args.frequency)
    except BenchError as failure:
        print(f"divider failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
