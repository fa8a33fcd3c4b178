#!/usr/bin/env python3
"""Oscillator tuning sweep: frequency, Kvco, amplitude, supply current and device stress."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "build" / "vco_decks"
CELLS = ["coil", "xcp", "tankcap", "vcobuf"]
TARGET_GHZ = 2.4519
WINDOW = (0.4, 1.3)
KVCO_AT = (0.45, 0.85, 1.25)
KVCO_STEP = 0.05

DECK = """* HUTCH oscillator, band {code} at vtune {vtune}
{includes}
.include $ROOT/spice/vco.spice

vdd vdd 0 {{vdd}}
ibias vdd ibias 100u
vtune vtune 0 {vtune}
{bits}
* stands in for the track's DAC, held at mid-code
vtrack_dac vtrk 0 {{vdd / 2}}
xvco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk ibias vdd 0 vco
cck ck 0 10f
cckb ckb 0 10f
cckd ckd 0 10f

* A 20 mV differential step on the tank starts the oscillation within a few ns.
.ic v(outp)={{vdd+0.01}} v(outn)={{vdd-0.01}}
.options method=trap
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata wave.txt {vectors}
.endc
.end
"""


def subckts():
    """Devices and instances of every subcircuit the oscillator uses."""
    cells = {}
    texts = [(ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS]
    texts.append((ROOT / "spice" / "vco.spice").read_text())
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.S | re.M | re.I):
            name, ports, body = match.group(1).lower(), match.group(2).split(), match.group(3)
            mos, inst = [], []
            for line in body.lower().splitlines():
                words = line.split()
                if not words or words[0][0] != "x":
                    continue
                fet = [w for w in words if w.startswith("sky130_fd_pr__") and "fet" in w]
                if fet:
                    mos.append((words[0], words[1:5], fet[0]))
                elif words[-1] in ("coil", "xcp", "tankcap", "vcobuf", "vco"):
                    inst.append((words[0], words[1:-1], words[-1]))
            cells[name] = (ports, mos, inst)
    return cells


def flatten(cells, name, prefix, nets, out):
    """Every MOSFET under cell name as (path, model, [d, g, s, b]) with top-level vector names."""
    ports, mos, inst = cells[name]
    def net(node):
        if node in ports:
            return nets[ports.index(node)]
        return f"{prefix}.{node}"
    for path, nodes, model in mos:
        out.append((f"{prefix}.{path}", model, [net(n) for n in nodes]))
    for path, nodes, cell in inst:
        flatten(cells, cell, f"{prefix}.{path}", [net(n) for n in nodes], out)
    return out


TOP = ["outp", "outn", "ck", "ckb", "ckd", "b3", "b2", "b1", "b0", "vtune", "ibias", "vdd", "0"]


def devices():
    return flatten(subckts(), "vco", "xvco", TOP, [])


def write_deck(code, vtune, stop, step, tag=""):
    DECKS.mkdir(parents=True, exist_ok=True)
    bits = "\n".join(f"vb{bit} b{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(3, -1, -1))
    includes = "\n".join(f".include $ROOT/build/xschem/{cell}.spice" for cell in CELLS)
    nodes = sorted({n for _, _, ns in devices() for n in ns if n != "0"})
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vdd)"
    path = DECKS / f"vco_b{code:02d}_v{round(vtune * 1000):04d}{tag}.spice"
    path.write_text(DECK.format(code=code, vtune=vtune, bits=bits, includes=includes, step=step, stop=stop,
                                vectors=vectors))
    return path, ["time"] + nodes + ["i(vdd)"]


def run(code, vtune, corner, stop="25n", step="2.5p", settle=12e-9):
    path, names = write_deck(code, vtune, stop, step)
    result = subprocess.run(["bash", "benches/sim.sh", str(path.relative_to(ROOT)), corner], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{path.name} {corner}: ngspice failed\n{result.stdout[-2000:]}")
    data = np.loadtxt(ROOT / "build" / "run" / f"{path.stem}_{corner}" / "wave.txt")
    time = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(names[1:])}
    wave["0"] = np.zeros_like(time)
    keep = time >= settle
    return measure(time[keep], wave, keep)


def crossings(time, x):
    k = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    return time[k] - x[k] * (time[k + 1] - time[k]) / (x[k + 1] - x[k])


def measure(time, wave, keep):
    v = {name: values[keep] for name, values in wave.items()}
    diff = v["outp"] - v["outn"]
    edges = crossings(time, diff)
    result = {"f_ghz": (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9 if len(edges) > 3 else float("nan")}
    result["amp_diff_v"] = 0.5 * (diff.max() - diff.min())
    result["tank_max_v"] = max(v["outp"].max(), v["outn"].max())
    result["tank_min_v"] = min(v["outp"].min(), v["outn"].min())
    result["idd_ma"] = -1e3 * np.trapezoid(v["i(vdd)"], time) / (time[-1] - time[0])
    vdd = v["vdd"].mean()
    for name in ("ck", "ckb", "ckd"):
        x = v[name]
        result[f"{name}_low_v"], result[f"{name}_high_v"] = x.min(), x.max()
        rise = crossings(time, x - vdd / 2)
        fall = crossings(time, vdd / 2 - x)
        if len(rise) > 3 and len(fall) > 3:
            period = np.diff(rise).mean()
            high = np.mean([f - r for r in rise[:-1] for f in fall[(fall > r) & (fall < r + period)][:1]])
            result[f"{name}_duty_pct"] = 100 * high / period
        else:
            result[f"{name}_duty_pct"] = float("nan")
    worst = (0.0, "")
    for path, model, (d, g, s, b) in devices():
        stress = max(np.abs(v[g] - v[s]).max(), np.abs(v[g] - v[d]).max())
        group = "stress_" + path.split(".")[1] + "_v"
        result[group] = max(result.get(group, 0.0), stress)
        if stress > worst[0]:
            worst = (stress, path)
    result["stress_v"], result["stress_device"] = worst
    return result


def interpolate(points, target):
    """vtune where a band's measured f(vtune) reaches target, from its two nearest points."""
    points = sorted(points)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def plot(table, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for code in range(16):
        points = sorted(table[code].items())
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", lw=1)
        axes.annotate(str(code), (points[-1][0] + 0.01, points[-1][1]), fontsize=6, va="center")
    axes.axhspan(2.40, 2.50, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands at {corner} (vco_sweep.py)", fontsize=9)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path)


def sweep(corner, png):
    table = {code: {} for code in range(16)}
    stress = (0.0, "", None)
    details = {}
    for code in range(16):
        for vtune in (WINDOW[0], 0.85, WINDOW[1]):
            r = run(code, vtune, corner)
            table[code][vtune] = r["f_ghz"]
            details[code, vtune] = r
            if r["stress_v"] > stress[0]:
                stress = (r["stress_v"], r["stress_device"], (code, vtune))

    print(f"tuning table at {corner} (GHz)")
    print("band  vtune 0.40  vtune 0.85  vtune 1.30  step(MHz)  overlap(%)  amp_diff(V)")
    lows, highs, steps, overlaps = {}, {}, [], []
    for code in range(16):
        lows[code], highs[code] = min(table[code].values()), max(table[code].values())
    for code in range(16):
        step = overlap = float("nan")
        if code < 15:
            step = 1e3 * (table[code][0.85] - table[code + 1][0.85])
            shared = highs[code + 1] - lows[code]
            narrower = min(highs[code] - lows[code], highs[code + 1] - lows[code + 1])
            overlap = 100 * shared / narrower
            steps.append(step)
            overlaps.append(overlap)
        f = table[code]
        print(f"{code:4d}  {f[0.4]:10.4f}  {f[0.85]:10.4f}  {f[1.3]:10.4f}  {step:9.1f}  {overlap:10.1f}"
              f"  {details[code, 0.85]['amp_diff_v']:11.3f}")

    # contiguous covered span holding 2.45 GHz
    intervals = sorted((lows[c], highs[c]) for c in range(16))
    merged = []
    for low, high in intervals:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    cover = next((m for m in merged if m[0] <= 2.45 <= m[1]), [float("nan")] * 2)

    # band and vtune for the target, then Kvco there
    candidates = []
    for code in range(16):
        vtune = interpolate(table[code].items(), TARGET_GHZ)
        if vtune is not None:
            candidates.append((abs(vtune - 0.85), code, vtune))
    _, band, vtarget = min(candidates)
    check = run(band, round(vtarget, 3), corner)
    slope = (table[band][WINDOW[1]] - table[band][WINDOW[0]]) / (WINDOW[1] - WINDOW[0])
    vtarget -= (check["f_ghz"] - TARGET_GHZ) / slope
    check = run(band, round(vtarget, 3), corner)
    kvco = {}
    for centre in KVCO_AT:
        low = run(band, round(centre - KVCO_STEP, 3), corner)["f_ghz"]
        high = run(band, round(centre + KVCO_STEP, 3), corner)["f_ghz"]
        kvco[centre] = 1e3 * (high - low) / (2 * KVCO_STEP)

    amps = [r["amp_diff_v"] for r in details.values()]
    currents = [r["idd_ma"] for r in details.values()]
    duty = [r[f"{n}_duty_pct"] for r in details.values() for n in ("ck", "ckb", "ckd")]
    swing = [(r[f"{n}_low_v"], r[f"{n}_high_v"]) for r in details.values() for n in ("ck", "ckb", "ckd")]
    print(f"band for {TARGET_GHZ} GHz: {band}, vtune {vtarget:.3f} V, "
          f"run there gives {check['f_ghz']:.4f} GHz")
    for centre in KVCO_AT:
        print(f"kvco at vtune {centre:.2f} V, band {band}: {kvco[centre]:.1f} MHz/V")
    print(f"worst stress {stress[0]:.3f} V on {stress[1]} (band {stress[2][0]}, vtune {stress[2][1]})")
    print(f"differential amplitude {min(amps):.3f} to {max(amps):.3f} V peak; supply current "
          f"{min(currents):.3f} to {max(currents):.3f} mA")
    print(f"buffer outputs {min(lo for lo, _ in swing):.3f} to {max(hi for _, hi in swing):.3f} V, "
          f"duty {min(duty):.1f} to {max(duty):.1f} %")
    print(f"cover_low_ghz = {cover[0]:.4f}")
    print(f"cover_high_ghz = {cover[1]:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.1f}")
    print(f"step_max_mhz = {max(steps):.1f}")
    print(f"kvco_mhz_v = {kvco[0.85]:.1f}")
    print(f"stress_v = {stress[0]:.3f}")
    if png:
        plot(table, corner, ROOT / "doc" / "plots" / "vco_tuning.png")


def startup(corner):
    """Start-up from the supply ramp and the split of supply power, from vco_startup.spice."""
    result = subprocess.run(["bash", "benches/sim.sh", "benches/blocks/vco_startup.spice", corner], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"vco_startup {corner}: ngspice failed\n{result.stdout[-2000:]}")
    data = np.loadtxt(ROOT / "build" / "run" / f"vco_startup_{corner}" / "wave.txt")
    time, diff = data[:, 0], data[:, 1] - data[:, 3]
    core, buffer, vdd = -data[:, 11], -data[:, 13], data[:, 15]
    final = time > time[-1] - 20e-9
    amplitude = 0.5 * (diff[final].max() - diff[final].min())
    ramp_end = 20e-9
    grown = np.where((time > ramp_end) & (np.abs(diff) > 0.9 * amplitude))[0]
    rise = time[grown[0]] - ramp_end if len(grown) else float("nan")
    print(f"startup: 90% of {amplitude:.3f} V differential amplitude {1e9 * rise:.1f} ns after the supply ramp ends")
    print(f"startup_ns = {1e9 * rise:.1f}")
    print(f"core_power_mw = {1e3 * np.mean(core[final] * vdd[final]):.3f}")
    print(f"buffer_power_mw = {1e3 * np.mean(buffer[final] * vdd[final]):.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--points", nargs="*", help="code:vtune pairs to run alone")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/vco_tuning.png")
    parser.add_argument("--startup", action="store_true", help="run only the start-up deck")
    args = parser.parse_args()
    if args.points:
        for point in args.points:
            code, vtune = point.split(":")
            r = run(int(code), float(vtune), args.corner)
            print(f"band {int(code):2d} vtune {float(vtune):.3f}: f {1e3 * r['f_ghz']:.2f} MHz " +
                  " ".join(f"{k}={val:.4g}" if isinstance(val, float) else f"{k}={val}" for k, val in r.items()))
        return
    if args.startup:
        startup(args.corner)
        return
    sweep(args.corner, args.plot)
    startup(args.corner)


if __name__ == "__main__":
    main()
