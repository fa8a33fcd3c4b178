#!/usr/bin/env python3
"""Quadrature error, duty cycle, ratio and delay of the four phases, from wrdata files of the quad decks."""
import re
import sys
from pathlib import Path

import numpy as np

# wrdata names (set wr_vecnames, set wr_singlescale) of the waves that every file must hold
WAVES = {
    "vdd": "v(vdd_q)",
    "ck": "v(ck)",
    "ckb": "v(ckb)",
    "ph0": "v(ph0)",
    "ph90": "v(ph90)",
    "ph180": "v(ph180)",
    "ph270": "v(ph270)",
    "isupply": "i(vq)",
}
TANK = {"tp": "v(tp)", "tn": "v(tn)"}
PHASES = ["ph0", "ph90", "ph180", "ph270"]
PERIODS = 10
SETTLED_DEG = 10.0
STEADY_DEG = 0.5
OPERATING_MHZ = (2400, 2500)
FREQUENCY_TOLERANCE = 0.005


class MeasureError(Exception):
    pass


def load(path):
    path = Path(path)
    try:
        with open(path) as file:
            names = file.readline().split()
            data = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: no header of distinct vector names starting with time")
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise MeasureError(f"{path}: expected {len(names)} columns and 100 rows or more, got {data.shape}")
    missing = [name for name in WAVES.values() if name not in names]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time not increasing or values not finite")
    column = {name: data[:, k] for k, name in enumerate(names)}
    wave = {key: column[name] for key, name in WAVES.items()}
    if all(name in column for name in TANK.values()):
        wave.update({key: column[name] for key, name in TANK.items()})
    return time, wave


def crossings(time, value, level, rising):
    """Times where value crosses level, interpolated linearly between samples."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def spacings(edges, start, stop):
    """Phase index, time and spacing from each phase's edge in [start, stop) to the next edge of the phase after it."""
    result = []
    for k, name in enumerate(PHASES):
        following = edges[PHASES[(k + 1) % 4]]
        for t in edges[name][(edges[name] >= start) & (edges[name] < stop)]:
            later = following[following > t]
            if later.size:
                result.append((k, t, later[0] - t))
    return result


def duty_pct(rise, fall, start, stop, name):
    """Mean high time over each whole period that starts in [start, stop), in percent."""
    values = []
    for r0 in rise[(rise >= start) & (rise < stop)]:
        r1 = rise[rise > r0]
        f0 = fall[fall > r0]
        if r1.size and f0.size and f0[0] < r1[0]:
            values.append((f0[0] - r0) / (r1[0] - r0))
    if not values:
        raise MeasureError(f"{name}: no whole period in the window")
    return 100.0 * float(np.mean(values))


def measure(time, wave):
    vdd = float(np.mean(wave["vdd"]))
    level = vdd / 2
    rise = {name: crossings(time, wave[name], level, True) for name in PHASES}
    fall = {name: crossings(time, wave[name], level, False) for name in PHASES}
    ck_rise = crossings(time, wave["ck"], level, True)
    ck_fall = crossings(time, wave["ck"], level, False)

    # The window ends one period before the last ph0 rising edge, so that every edge in it has
    # its successor on the next phase in the file.
    if rise["ph0"].size < PERIODS + 3:
        raise MeasureError(f"ph0 has {rise['ph0'].size} rising edges, the divider is not running")
    start, stop = rise["ph0"][-PERIODS - 2], rise["ph0"][-2]
    period = (stop - start) / PERIODS
    for name in PHASES:
        count = np.count_nonzero((rise[name] >= start) & (rise[name] < stop))
        if count != PERIODS:
            raise MeasureError(f"{name} has {count} rising edges in {PERIODS} periods of ph0")

    # quadrature, rising and falling edges alike
    # Falling edges get their own window, from a falling edge of ph0, because ph180 falls just as
    # ph0 rises and would land on either side of a boundary at a ph0 rising edge.
    error = 0.0
    following = fall["ph0"][fall["ph0"] > start]
    if following.size < PERIODS + 1:
        raise MeasureError(f"ph0 has {following.size} falling edges after the window starts")
    for edges, begin, end in ((rise, start, stop), (fall, following[0], following[PERIODS])):
        spacing = spacings(edges, begin, end)
        if len(spacing) != 4 * PERIODS:
            raise MeasureError(f"{len(spacing)} edge spacings in {PERIODS} periods, not {4 * PERIODS}")
        for _, _, dt in spacing:
            error = max(error, abs(360.0 * dt / period - 90.0))
        for k in range(4):
            spread = 360.0 * np.ptp([dt for phase, _, dt in spacing if phase == k]) / period
            if spread > STEADY_DEG:
                raise MeasureError(f"{PHASES[k]} spacing moves by {spread:.3g} deg in the window, not settled")

    # duty of each phase, one value per period
    duty = {name: duty_pct(rise[name], fall[name], start, stop, name) for name in PHASES}
    worst = max(duty.values(), key=lambda d: abs(d - 50.0))

    # ck rising edges in each ph0 period, and delay from the last of them
    ph0 = rise["ph0"][(rise["ph0"] >= start) & (rise["ph0"] <= stop)]
    counts = [np.count_nonzero((ck_rise > a) & (ck_rise <= b)) for a, b in zip(ph0[:-1], ph0[1:])]
    delays = []
    for t in ph0:
        before = ck_rise[ck_rise <= t]
        if before.size:
            delays.append(t - before[-1])

    # ckb rising against the midpoint of the ck rising edges around it
    ckb_rise = crossings(time, wave["ckb"], level, True)
    skews = []
    for a, b in zip(ck_rise[:-1], ck_rise[1:]):
        if start <= a < stop:
            between = ckb_rise[(ckb_rise > a) & (ckb_rise <= b)]
            if between.size != 1:
                raise MeasureError(f"{between.size} ckb rising edges in one ck period")
            skews.append(between[0] - (a + b) / 2)
    if not skews:
        raise MeasureError("no ck period in the window")

    # settling: last edge whose spacing is more than SETTLED_DEG from 90
    settle = 0.0
    for _, t, dt in spacings(rise, time[0], stop):
        if abs(360.0 * dt / period - 90.0) > SETTLED_DEG:
            settle = max(settle, t)

    inside = (time >= start) & (time <= stop)
    low = max(float(np.min(wave[name][inside])) for name in PHASES)
    high = min(float(np.max(wave[name][inside])) for name in PHASES)
    power = -np.trapezoid(wave["vdd"][inside] * wave["isupply"][inside], time[inside]) / (stop - start)

    figures = {
        "quad_err_deg": error,
        "duty_pct": worst,
        "duty_min_pct": min(duty.values()),
        "duty_max_pct": max(duty.values()),
        "ratio_min": min(counts),
        "ratio_max": max(counts),
        "fout_mhz": 1e-6 / period,
        "delay_ps": 1e12 * float(np.mean(delays)),
        "low_v": low,
        "high_v": high,
        "power_mw": 1e3 * power,
        "settle_ns": 1e9 * settle,
        "ck_duty_pct": duty_pct(ck_rise, ck_fall, start, stop, "ck"),
        "ck_skew_ps": 1e12 * float(np.mean(skews)),
    }
    if "tp" in wave:
        figures["tank_swing_v"] = min(float(np.ptp(wave[side][inside])) / 2 for side in TANK)
    figures.update({f"duty_{name}_pct": value for name, value in duty.items()})
    return figures


def frequency_mhz(path):
    match = re.search(r"(\d+)\.txt$", str(path))
    if not match:
        raise MeasureError(f"{path}: no frequency in MHz in the file name")
    return int(match.group(1))


def check_divider(figures, mhz):
    """An operating point counts only if the phases run at exactly half the clock."""
    if figures["ratio_min"] != 2 or figures["ratio_max"] != 2:
        raise MeasureError(f"{mhz} MHz: ck to ph0 ratio {figures['ratio_min']} to {figures['ratio_max']}, not 2")
    if abs(2 * figures["fout_mhz"] / mhz - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"{mhz} MHz: phases at {figures['fout_mhz']:.6g} MHz, not half the clock")


def main(paths):
    if not paths:
        raise MeasureError("no wrdata files given")
    operating = []
    for path in paths:
        mhz = frequency_mhz(path)
        figures = measure(*load(path))
        for name, value in figures.items():
            print(f"{name}_{mhz} = {value:.6g}")
        if OPERATING_MHZ[0] <= mhz <= OPERATING_MHZ[1]:
            check_divider(figures, mhz)
            operating.append(figures)
    if operating:
        print(f"quad_err_deg = {max(f['quad_err_deg'] for f in operating):.6g}")
        print(f"duty_pct = {max((f['duty_pct'] for f in operating), key=lambda d: abs(d - 50.0)):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"quad_measure: {error}", file=sys.stderr)
        sys.exit(1)
