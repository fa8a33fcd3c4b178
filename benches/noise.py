#!/usr/bin/env python3
"""The phase-noise and jitter estimate at one corner, from the blocks bench's parameters."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402
from benches.common import log  # noqa: E402
from budget import loop as loop_model  # noqa: E402
from budget import noise as budget  # noqa: E402
from budget.measure import MeasureError, crossings, read_wrdata  # noqa: E402

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ

# Jitter points: a busy fraction near each end of the range and in the middle. The integer
# ratios 24.0 and 25.0 carry no modulator noise, so they are never the worst.
FRACTIONS = (1234, 32768 + 1234, 65536 - 1234)
N_INT = 24
MODULATOR_CYCLES = 1 << 18

# Oscillator kicks
KICKS = 20
KICK_SPACING = 10           # whole oscillator cycles between kicks
KICK_CHARGE = 20e-15
KICK_WIDTH = 20e-12
KICK_START = 50e-9          # after the varactor's gate bias has settled
TRAN_STEP = 2e-12
BIAS_POINTS = 32
PUSH_A = 100e-6             # extra tail current of the pushing run

# The feedback divider, the detector and the reference buffers have no noise run yet. The plan's
# 0.4 ps for dividers and buffers is added in power for them, so the estimate does not leave them out.
ALLOWANCE_S = 0.4e-12

# Spectra
GRID = np.geomspace(1e3, 50e6, 189)
FLOOR_AT = 100e3
PRESET_RATIO = 0.4722
NOISE_SWEEP = "dec 10 1e3 1e10"


# Parameters for a run by hand

def standalone_params():
    """Block parameters typed in from the tt tables of doc/blocks.rst, for design runs only.

    The oscillator table is a smooth fit to the tt sweep (2.242 to 2.678 GHz over 16 bands,
    Kvco about 43, 51 and 42 MHz/V at 0.45, 0.85 and 1.25 V), not a simulation.
    """
    vtune = [round(0.1 * step, 1) for step in range(19)]
    freq = []
    for band in range(16):
        centre = 2.678e9 - 0.43e9 * (1 - (1 - band / 15) ** 1.3) - 20e6
        freq.append([centre + 51e6 * (v - 0.85) - 12e6 * (v - 0.85) ** 2 - 8e6 * (v - 0.85) ** 4
                     for v in vtune])
    return {
        "oscillator": {"vtune_v": vtune, "freq_hz": freq, "vtune_cap_f": 3.71e-13},
        "pump": {"icp_up_a": 98.0e-6, "icp_dn_a": 98.25e-6, "offset_s": 16.5e-12, "reset_pulse_s": 4.7e-10},
        "filter": {"r1_ohm": 13000, "c1_f": 1.2e-10, "c2_f": 6.99e-12, "r3_ohm": 8000, "c3_f": 1.75e-12,
                   "sample_start_s": 5.1e-9, "sample_stop_s": 10.05e-9},
    }


# the tracking section's steepest gain at tt in the blocks bench, for design runs only
STANDALONE_TRACK_GAIN_HZ_V = 93.4e6


# Modulator sequence from the RTL

MODULATOR_TB = """`timescale 1ns / 1ps
module mash_noise_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] frac;
  logic [3:0] p;
  integer out;

  mash11 modulator (.clk(clk), .rst_n(rst_n), .n_int(5'd{n_int}), .frac(frac), .frac_en(1'b1), .p(p));

  always #5 clk = ~clk;

  initial begin
    out = $fopen("p_sequence.txt", "w");
{runs}    $fclose(out);
    $finish;
  end
endmodule
"""

MODULATOR_RUN = """    rst_n = 1'b0;
    frac = 16'd{fraction};
    #20 rst_n = 1'b1;
    repeat ({cycles}) begin
      @(posedge clk);
      #1 $fdisplay(out, "{fraction} %0d", p);
    end
"""


def modulator_sequences(folder, fractions=FRACTIONS, cycles=MODULATOR_CYCLES):
    """Divider ratio sequences {fraction: array} from rtl/mash11.sv in Icarus."""
    runs = "".join(MODULATOR_RUN.format(fraction=fraction, cycles=cycles) for fraction in fractions)
    bench = folder / "mash_noise_tb.sv"
    bench.write_text(MODULATOR_TB.format(n_int=N_INT, runs=runs))
    image = folder / "mash_noise_tb.vvp"
    for command in (["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "rtl/mash11.sv")],
                    ["vvp", "-n", str(image)]):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise common.BenchError(f"{command[0]} failed: {error}") from None
        if result.returncode != 0:
            raise common.BenchError(f"{command[0]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_sequences(folder / "p_sequence.txt", fractions, cycles)


def read_sequences(path, fractions, cycles):
    try:
        data = np.loadtxt(path, dtype=np.int64, ndmin=2)
    except (OSError, ValueError) as error:
        raise common.BenchError(f"{path}: {error}") from None
    result = {}
    for fraction in fractions:
        p = data[data[:, 0] == fraction, 1] if data.shape[1] == 2 else np.array([])
        if p.size != cycles or np.any((p < 0) | (p > 15)):
            raise common.BenchError(f"{path}: fraction {fraction} has {p.size} valid outputs, expected {cycles}")
        result[fraction] = 16 + p.astype(float)
    return result


# Decks

def band_sources(setting, band):
    return "\n".join(f"vb{bit} b{bit} 0 {setting.vdd if band >> bit & 1 else 0}" for bit in range(4))


# the oscillator core with its bias, shared by every deck here
OSCILLATOR_CORE = """vdd vdd 0 {vdd}
vtune vtune 0 {vtune}
* stands in for the track's DAC, held at mid-code
vtrack_dac vtrk 0 {vtrk}
{bits}
{bias}
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xvco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk itail vdd 0 vco
"""

# the oscillator with its real loads, shared by the kick and edge decks
LOADED_OSCILLATOR = """.include {root}/spice/vco.spice
.include {root}/spice/qgen.spice

""" + OSCILLATOR_CORE + """
* quadrature generator with the serializer's inputs, and the divider's first cell
xqgen ck ckb ph0 ph90 ph180 ph270 vdd 0 qgen
{serializer}
{divider}
cclock1 clock1 0 5f
cmodulus0 modulus0 0 2f
"""

OSCILLATOR = """* HUTCH oscillator with its loads: impulse sensitivity from charge kicks
{includes}
""" + LOADED_OSCILLATOR + """
ikick 0 outp pwl({kicks})
ipush {tail} 0 dc 0

.ic v(outp)={start_p} v(outn)={start_n}
.options method=trap
.control
set num_threads=1
set numdgt=15
set wr_vecnames
set wr_singlescale
tran {step} {stop} {save_from} {step}
wrdata kicks.txt v(outp) v(outn) v({tail})
wrdata path.txt {path}
alter ipush dc={push}
tran {step} {push_stop} {save_from} {step}
wrdata push.txt v(outp) v(outn)
.endc
.end
"""

# the test source and control block of every .noise deck
NOISE_RUNS = """vin in 0 dc 0 ac 1
rin in 0 1k noisy=0

.options method=trap
.control
set num_threads=1
set numdgt=15
{runs}
.endc
.end
"""

NOISE = """* HUTCH device noise at bias points of the oscillator's cycle, and of the pump in its pulse
{includes}
.include {root}/spice/vco.spice

* Oscillator with both tank nodes held at one instant of the cycle
""" + OSCILLATOR_CORE + """cck ck 0 {load}
cckb ckb 0 {load}
cckd ckd 0 {load}
* ck, ckb and ckd carry estimated wire only: the buffers' loads add no noise into the tank
vholdp outp 0 dc {vdd}
vholdn outn 0 dc {vdd}
hsensep sensep 0 vholdp 1
rsensep sensep 0 1e12 noisy=0

* Tail current with the tank held at a crossing and the tail node at its mean
vdd3 vdd3 0 {vdd}
{bias3}
xibuf3 ibuf3 ibuf3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xvco3 outp3 outn3 ck3 ckb3 ckd3 b3 b2 b1 b0 vtune vtrk itail3 vdd3 0 vco
cck3 ck3 0 {load}
cckb3 ckb3 0 {load}
cckd3 ckd3 0 {load}
vholdp3 outp3 0 dc {vdd}
vholdn3 outn3 0 dc {vdd}
vholdt {tail} 0 dc {tail_v}
hsenset senset 0 vholdt 1
rsenset senset 0 1e12 noisy=0

* Pump with up and dn both on, vc1 held at the preset level
vdd2 vdd2 0 {vdd}
{bias2}
xtail2 itail2 itail2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8
{pump}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold vc1 0 {vc1}
hsense sense 0 vhold 1
rsense sense 0 1e12 noisy=0
""" + NOISE_RUNS


def loads(setting):
    """The serializer's four inputs (clkinv_8 with 40 fF of wire and 50 fF behind it) and the divider's
    first cell, which load the quadrature outputs and ck in every noise run."""
    serializer = "\n".join(
        f"xload{name} {name} 0 0 vdd vdd {name}_in sky130_fd_sc_hd__clkinv_8\n"
        f"cwire{name} {name} 0 40f\ncin{name} {name}_in 0 50f"
        for name in ("ph0", "ph90", "ph180", "ph270"))
    divider = common.instance(setting, "xcell0", "div23", {"ck": "ckd", "p": "0", "modin": "vdd", "o": "clock1",
                                                    "modout": "modulus0", "vdd": "vdd", "vss": "0"})
    return serializer, divider


def oscillator_deck(setting, folder, band, vtune, period_guess):
    """Deck of one transient with KICKS charge kicks walking through the cycle."""
    # The kicks walk through two cycles in small steps, so an error of a few tenths of a percent
    # in the guessed period still leaves them spread over the whole cycle.
    kicks, times = ["0 0"], []
    spacing = (KICK_SPACING + 2 / KICKS) * period_guess
    peak = KICK_CHARGE / KICK_WIDTH
    for index in range(KICKS):
        time = KICK_START + index * spacing
        times.append(time)
        kicks.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {2 * peak:.6e} {time + KICK_WIDTH / 2:.6e} 0")
    stop = KICK_START + KICKS * spacing + 2e-9
    serializer, divider = loads(setting)
    fields = dict(root=ROOT, bias=bias_line(setting, ""), divider=divider, vdd=setting.vdd,
                  vtrk=f"{setting.vdd / 2:.4f}", vtune=f"{vtune:.4f}", bits=band_sources(setting, band),
                  serializer=serializer, kicks=" ".join(kicks), start_p=setting.vdd + 0.02, start_n=setting.vdd - 0.02,
                  step=f"{TRAN_STEP:.3e}", stop=f"{stop:.6e}", save_from=f"{KICK_START - 12e-9:.6e}",
                  tail=tail_node(setting, "xvco"), push=PUSH_A, push_stop=f"{KICK_START - 1e-9:.6e}",
                  path=" ".join(f"v({node})" for node in path_nodes(setting)))
    path = write_deck(setting, folder, "kicks.spice", OSCILLATOR, ("vco", "qgen"), fields)
    return path, np.array(times)


def tail_node(setting, vco):
    """Hierarchical name of the tail node: the drain of the core's device mirrored from ibias."""
    core = re.search(r"(?im)^(x\S+)[ \t]+(?:\S+[ \t]+)+xcp[ \t]*$", (ROOT / "spice/vco.spice").read_text())
    body = re.search(r"(?ims)^\.subckt\s+xcp\s+([^\n]*)\n(.*?)^\.ends", common.included_text(setting.netlist))
    if not core or not body:
        raise common.BenchError("no xcp instance in spice/vco.spice or no xcp cell in the netlist")
    ports = body[1].split()
    for line in re.sub(r"\n\+", " ", body[2]).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and "fet" in line and words[2] == "ibias" and words[1] != "ibias":
            if words[1] in ports:
                raise common.BenchError(f"xcp's tail device drains into port {words[1]}")
            return f"{vco}.{core[1]}.{words[1]}"
    raise common.BenchError("no tail device (gate on ibias) in xcp")


def bias_line(setting, suffix):
    supply = f"vdd{suffix}"
    nets = {"en": supply, "tail_en": supply, "itail": f"itail{suffix}", "ibuf": f"ibuf{suffix}",
            "vdd": supply, "vss": "0"}
    return common.instance(setting, f"xbias{suffix}", "bias", nets)


def write_deck(setting, folder, name, template, levels, fields):
    """A deck from its template with the corner's models, the cells and the kit cells it needs."""
    body = template.format(includes="", **fields)
    above = "\n".join((ROOT / "spice" / f"{level}.spice").read_text() for level in levels)
    lines = common.includes(setting, folder, body, above)
    path = folder / name
    path.write_text(template.format(includes="\n".join(lines), **fields))
    return path


def noise_deck(setting, folder, band, vtune, bias_points, vc1, tail_v):
    """Deck of .noise runs: the tank nodes at each bias point, the tail current and the pump."""
    runs, outputs = [], []
    for index, (outp, outn) in enumerate(bias_points):
        name = f"tank_{index:02d}.txt"
        runs += [f"alter vholdp dc={outp:.6f}", f"alter vholdn dc={outn:.6f}",
                 f"noise v(sensep) vin {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                 f"wrdata {name} onoise_spectrum"]
        outputs.append(name)
    runs += [f"noise v(senset) vin {NOISE_SWEEP}", f"setplot noise{2 * len(bias_points) + 1}",
             "wrdata tail.txt onoise_spectrum",
             f"noise v(sense) vin {NOISE_SWEEP}", f"setplot noise{2 * len(bias_points) + 3}",
             "wrdata pump.txt onoise_spectrum"]
    outputs += ["tail.txt", "pump.txt"]
    # C1's node (zero) sits at vc1's level in lock, and R1's own noise is counted with the filter
    pump = common.instance(setting, "xcp", "cp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "en": "vdd2",
                                           "preset": "0", "vc1": "vc1", "zero": "vc1", "ibuf": "ibuf2",
                                           "vdd": "vdd2", "vss": "0"})
    fields = dict(root=ROOT, bias=bias_line(setting, ""), bias2=bias_line(setting, "2"),
                  bias3=bias_line(setting, "3"), pump=pump, tail=tail_node(setting, "xvco3"),
                  tail_v=f"{tail_v:.6f}",
                  vdd=setting.vdd, vtrk=f"{setting.vdd / 2:.4f}", vtune=f"{vtune:.4f}",
                  bits=band_sources(setting, band), load="10f", vc1=f"{vc1:.4f}",
                  runs="\n".join(runs))
    return write_deck(setting, folder, "noise.spice", NOISE, ("vco",), fields), outputs


# Track

TRACK_NOISE = """* HUTCH track noise at mid-code: the DAC, its filter and the tracking section's gate network
{includes}
.include {root}/spice/vco.spice

* Oscillator with both tank nodes held at their mean, vtrk from the track cell
vdd vdd 0 {vdd}
vtune vtune 0 {vtune}
{bits}
{bias}
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xvco outp outn ck ckb ckd b3 b2 b1 b0 vtune vtrk itail vdd 0 vco
cck ck 0 {load}
cckb ckb 0 {load}
cckd ckd 0 {load}
vholdp outp 0 dc {vdd}
vholdn outn 0 dc {vdd}
vzero zero 0 {zero}
{codes}
{track}

* Each subsection's control voltage, vtrk less the mean of its two gates
{senses}
""" + NOISE_RUNS

TRACK_CODE = 32
SECTION = re.compile(r"(?i)^xmtr([pn])(\d+)$")


def section_gates(setting):
    """Gate nodes of the tracking section, {subsection: [deck node of each side's gate]}."""
    tank = [name for name, _, cell in level_instances("vco") if cell == "tankcap"]
    if len(tank) != 1:
        raise common.BenchError(f"spice/vco.spice has {len(tank)} tankcap instances")
    body = re.search(r"(?ims)^\.subckt\s+tankcap\s+([^\n]*)\n(.*?)^\.ends", common.included_text(setting.netlist))
    if not body:
        raise common.BenchError(f"no cell tankcap in {setting.netlist}")
    gates = {}
    for line in re.sub(r"\n\+", " ", body[2]).splitlines():
        words = line.split()
        match = SECTION.match(words[0]) if words else None
        if match and len(words) > 4:
            if words[2] in body[1].split():
                raise common.BenchError(f"tracking gate {words[0]} sits on port {words[2]}")
            gates.setdefault(int(match[2]), []).append(f"xvco.{tank[0]}.{words[2]}")
    if not gates or any(len(sides) != 2 for sides in gates.values()):
        raise common.BenchError(f"tracking section's gates not found in pairs in tankcap: {gates}")
    return dict(sorted(gates.items()))


def track_deck(setting, folder, band, vtune):
    """Deck of one .noise run for each subsection's control voltage, the track cell at mid-code."""
    gates = section_gates(setting)
    runs, outputs, senses = [], [], []
    for index, (section, sides) in enumerate(gates.items()):
        node = f"section{section}"
        senses += [f"bsense{section} {node} 0 v = v(vtrk) - 0.5 * (" + " + ".join(f"v({side})" for side in sides) + ")",
                   f"rsense{section} {node} 0 1e12 noisy=0"]
        name = f"track_{section}.txt"
        runs += [f"noise v({node}) vin {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                 f"wrdata {name} onoise_spectrum"]
        outputs.append(name)
    nets = {"zero": "zero", "hold": "0", "high": "high", "low": "low", "vtrk": "vtrk", "vdd": "vdd", "vss": "0",
            **{f"code[{bit}]": f"c{bit}" for bit in range(6)}}
    codes = "\n".join(f"vc{bit} c{bit} 0 {setting.vdd if TRACK_CODE >> bit & 1 else 0}" for bit in range(6))
    fields = dict(root=ROOT, vdd=setting.vdd, vtune=f"{vtune:.4f}", bits=band_sources(setting, band),
                  bias=bias_line(setting, ""), load="10f", zero=f"{PRESET_RATIO * setting.vdd:.4f}", codes=codes,
                  track=common.instance(setting, "xtrack", "track", nets), senses="\n".join(senses),
                  runs="\n".join(runs))
    return write_deck(setting, folder, "track_noise.spice", TRACK_NOISE, ("vco",), fields), outputs


def track_runs(setting, folder, band, vtune):
    """Spectra (V^2/Hz) of each subsection's control voltage from the track's and the section's own noise."""
    folder.mkdir(exist_ok=True)
    path, outputs = track_deck(setting, folder, band, vtune)
    seconds = common.ngspice(path, outputs)
    try:
        spectra = [read_spectrum(folder / name) for name in outputs]
    except MeasureError as error:
        raise common.BenchError(f"track noise: {error}") from None
    log(f"track noise ({seconds:.0f} s of CPU): " + ", ".join(
        f"subsection {index} {math.sqrt(budget.loglog(*spectrum, 100e3)) * 1e9:.1f} nV/rtHz at 100 kHz"
        for index, spectrum in enumerate(spectra)))
    return spectra


# Quadrature path edges

EDGES = """* HUTCH device noise at the edges of the quadrature path, every node held as in the cycle
{includes}
""" + LOADED_OSCILLATOR + """{holds}
""" + NOISE_RUNS


def level_instances(level):
    """(instance, nets, cell) of every instance line of a hand-written level in spice/."""
    result = []
    for line in (ROOT / "spice" / f"{level}.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX":
            result.append((words[0], words[1:-1], words[-1]))
    return result


def cell_nodes(setting, cell):
    """Ports and every node named on a device line of a leaf cell."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", common.included_text(setting.netlist))
    if not body:
        raise common.BenchError(f"no cell {cell} in {setting.netlist}")
    nodes = []
    for line in re.sub(r"\n\+", " ", body[2]).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.kK":
            continue
        if words[0][0] in "xX":
            named = []
            for word in words[1:]:
                if word.lower().startswith("sky130_") or "=" in word:
                    break
                named.append(word)
        else:
            named = words[1:3]
        for node in named:
            if node not in nodes:
                nodes.append(node)
    return body[1].split(), nodes


# The cells of the path to ph0: the tank buffers, the divide-by-2 and the buffer of ph0
PATH = (("xvco", "vco", "vcobuf", None), ("xqgen", "qgen", "div2q", None), ("xqgen", "qgen", "qbuf", "ph0"))


def path_nodes(setting):
    """Hierarchical names of the nodes of the quadrature path, tank and supplies left out."""
    result = []
    for top, level, cell, output in PATH:
        found = [(name, nets) for name, nets, kind in level_instances(level)
                 if kind == cell and (output is None or output in nets)]
        if len(found) != 1:
            raise common.BenchError(f"spice/{level}.spice has {len(found)} matching {cell} instances")
        name, nets = found[0]
        ports, nodes = cell_nodes(setting, cell)
        level_ports = level_ports_of(level)
        for node in nodes:
            if node in ports:
                net = nets[ports.index(node)]
                hierarchical = net if net in level_ports else f"{top}.{net}"
            else:
                hierarchical = f"{top}.{name}.{node}"
            if hierarchical in ("vdd", "vss", "0", "outp", "outn") or net_is_supply(hierarchical):
                continue
            if hierarchical not in result:
                result.append(hierarchical)
    return result


def level_ports_of(level):
    match = re.search(rf"(?im)^\.subckt\s+{level}\s+([^\n]*)", (ROOT / "spice" / f"{level}.spice").read_text())
    if not match:
        raise common.BenchError(f"spice/{level}.spice has no subckt {level}")
    return match[1].split()


def net_is_supply(name):
    return name.split(".")[-1] in ("vdd", "vss")


def edge_instants(time, waves, output="ph0", share=0.75):
    """Each switching node's last mid-swing crossing before a rising edge of the output.

    Returns {node: (instant, swing)}. Nodes that swing less than share of the output's swing are
    left out: the AC-coupled inputs and the nodes inside stacks. The noise of a stack's devices
    is counted at the logic node above it, which they charge.
    """
    target = waves[f"v({output})"]
    top, bottom = np.max(target), np.min(target)
    edges = crossings(time, target, (top + bottom) / 2, "rise")
    edges = edges[edges > time[0] + (edges[1] - edges[0] if edges.size > 1 else 0)]
    if edges.size < 1:
        raise MeasureError(f"no rising edge of {output} after its first cycle")
    edge = edges[0]
    result = {}
    for name, wave in waves.items():
        high, low = np.max(wave), np.min(wave)
        if high - low < share * (top - bottom):
            continue
        both = every_crossing(time, wave, (high + low) / 2)
        before = both[both <= edge]
        if before.size:
            result[name[2:-1]] = (float(before.max()), high - low)
    if f"{output}" not in result:
        raise MeasureError(f"{output} has no crossing of its own before its edge")
    return result


def every_crossing(time, wave, level):
    found = []
    for kind in ("rise", "fall"):
        try:
            found.append(crossings(time, wave, level, kind))
        except MeasureError:
            pass
    return np.sort(np.concatenate(found)) if found else np.array([])


def edge_weight(time, wave, instant, capacitance):
    """Integral of dt / (C dV/dt)^2 over the first half of a node's transition (s/A^2 times s).

    A charge q on the node during its transition moves its crossing by q / (C dV/dt). The
    window runs from 10% of the swing to the crossing, where later charge no longer moves it.
    """
    high, low = np.max(wave), np.min(wave)
    swing = high - low
    index = int(np.searchsorted(time, instant))
    if not 0 < index < wave.size:
        raise MeasureError(f"transition at {instant:.4e} s lies outside the record")
    start = index
    rising = wave[min(index, wave.size - 1)] > wave[max(index - 1, 0)]
    while start > 0:
        level = (wave[start] - low) / swing if rising else (high - wave[start]) / swing
        if level <= 0.1:
            break
        start -= 1
    if start == 0:
        raise MeasureError(f"transition at {instant:.4e} s is cut by the record")
    slope = np.abs(np.gradient(wave, time)[start:index + 1])
    steps = np.gradient(time)[start:index + 1]
    # A node that lingers before it switches is not being driven there, and 1 / slope would
    # count that stretch as if a charge on it moved the edge. Only the driven part counts.
    driven = slope >= 0.1 * slope.max()
    if not np.any(driven) or slope.max() * capacitance <= 0:
        raise MeasureError(f"no driven stretch in the transition at {instant:.4e} s")
    return float(np.sum(steps[driven] / (capacitance * slope[driven]) ** 2))


def edges_deck(setting, folder, band, vtune, instants, values):
    """Deck that holds every path node at each node's crossing instant and reads the noise
    current and capacitance of that node."""
    names = list(values)
    holds = ["vholdp outp 0 dc 0", "vholdn outn 0 dc 0"]
    for index, name in enumerate(names):
        holds += [f"vh{index} {name} 0 dc 0 ac 0", f"hs{index} s{index} 0 vh{index} 1",
                  f"rs{index} s{index} 0 1e12 noisy=0"]
    runs, outputs, plot = [], [], 1
    for index, name in enumerate(names):
        if name not in instants:
            continue
        instant = instants[name][0]
        runs += [f"alter vholdp dc={values['__outp'](instant):.6f}", f"alter vholdn dc={values['__outn'](instant):.6f}"]
        runs += [f"alter vh{other} dc={values[node](instant):.6f}" for other, node in enumerate(names)]
        runs += [f"noise v(s{index}) vin dec 10 1e8 1e10", f"setplot noise{plot}",
                 f"wrdata edge_noise_{index:02d}.txt onoise_spectrum",
                 f"alter vh{index} ac=1", "ac lin 1 1e9 1e9", f"wrdata edge_cap_{index:02d}.txt i(vh{index})",
                 f"alter vh{index} ac=0"]
        plot += 2
        outputs += [f"edge_noise_{index:02d}.txt", f"edge_cap_{index:02d}.txt"]
    serializer, divider = loads(setting)
    fields = dict(root=ROOT, vdd=setting.vdd, vtrk=f"{setting.vdd / 2:.4f}", vtune=f"{vtune:.4f}",
                  bits=band_sources(setting, band), bias=bias_line(setting, ""), serializer=serializer, divider=divider,
                  holds="\n".join(holds), runs="\n".join(runs))
    return write_deck(setting, folder, "edges.spice", EDGES, ("vco", "qgen"), fields), outputs


def read_capacitance(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape != (1, 3) or not np.all(np.isfinite(data)) or data[0, 0] <= 0:
        raise MeasureError(f"{path}: not one complex admittance")
    return abs(data[0, 2]) / (2 * np.pi * data[0, 0])


def path_jitter(folder, names, instants, time, waves, outputs):
    """rms jitter (s) of one ph0 rising edge from the noise of every switching node of the path."""
    total = 0.0
    parts = {}
    for index, name in enumerate(names):
        if name not in instants:
            continue
        freq, psd = read_spectrum(folder / f"edge_noise_{index:02d}.txt")
        capacitance = read_capacitance(folder / f"edge_cap_{index:02d}.txt")
        weight = edge_weight(time, waves[f"v({name})"], instants[name][0], capacitance)
        # single-sided white density S gives a charge variance of S / 2 per second of window
        variance = budget.loglog(freq, psd, 1e9) / 2 * weight
        parts[name] = math.sqrt(variance)
        total += variance
    if not parts:
        raise MeasureError("no switching node on the quadrature path")
    return math.sqrt(total), parts


# Oscillator measurements

def impulse_sensitivity(time, outp, outn, kick_times, charge=KICK_CHARGE):
    """Phase per unit charge (rad/C) of kicks into outp, and each kick's phase in the cycle (rad).

    The rising zero crossings of outp - outn before and after each kick are fitted with one
    period and two offsets, and the offset's change is the kick's delay.
    """
    edges = crossings(time, outp - outn, 0.0, "rise")
    if edges.size < 20:
        raise MeasureError(f"only {edges.size} oscillator cycles in the kick run")
    period = np.median(np.diff(edges))
    phases, sensitivities = [], []
    for kick in kick_times:
        before = edges[(edges > kick - 5.5 * period) & (edges < kick - 0.5 * period)]
        after = edges[(edges > kick + 5.5 * period) & (edges < kick + (KICK_SPACING - 0.5) * period)]
        if before.size < 4 or after.size < 4:
            raise MeasureError(f"kick at {kick:.4e} s has {before.size} cycles before and {after.size} after")
        index_before = np.round((before - before[0]) / period)
        index_after = np.round((after - before[0]) / period)
        design = np.zeros((before.size + after.size, 3))
        design[:, 0] = np.concatenate((index_before, index_after))
        design[:before.size, 1] = 1
        design[before.size:, 2] = 1
        solution = np.linalg.lstsq(design, np.concatenate((before, after)), rcond=None)[0]
        fitted_period, start_before, start_after = solution
        delay = start_after - start_before
        # delay is a phase lag: positive delay means the kick retarded the oscillator
        sensitivities.append(-2 * np.pi * delay / fitted_period / charge)
        last = start_before + np.floor((kick - start_before) / fitted_period) * fitted_period
        phases.append(2 * np.pi * (kick - last) / fitted_period)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivities)[order], period


def interpolator(time, wave):
    return lambda instant: float(np.interp(instant, time, wave))


def frequency(time, difference, quiet_until):
    """Mean frequency from the rising zero crossings of a tank waveform before a time."""
    edges = crossings(time, difference, 0.0, "rise")
    edges = edges[edges < quiet_until]
    if edges.size < 10:
        raise MeasureError(f"only {edges.size} cycles before {quiet_until:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def on_grid(phases, values, points, harmonics=3, widest_gap=0.25):
    """A Fourier series of the given order fitted to samples at phases (rad), read at points evenly
    spread over a cycle. Samples that leave a gap wider than widest_gap of a cycle are refused."""
    wrapped = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if wrapped.ndim != 1 or wrapped.shape != values.shape or wrapped.size < 2 * harmonics + 2:
        raise MeasureError(f"{wrapped.size} kicks for a fit of {harmonics} harmonics")
    order = np.argsort(wrapped)
    phases, values = wrapped[order], values[order]
    gaps = np.diff(np.concatenate((phases, [phases[0] + 2 * np.pi])))
    if gaps.max() > widest_gap * 2 * np.pi:
        raise MeasureError(f"kicks leave {gaps.max() / (2 * np.pi):.2f} of the cycle unsampled")

    def basis(angle):
        columns = [np.ones_like(angle)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(k * angle), np.sin(k * angle)]
        return np.stack(columns, axis=-1)

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    return basis(2 * np.pi * np.arange(points) / points) @ coefficients


def bias_points(time, outp, outn, points=BIAS_POINTS, before=None):
    """Tank voltages at evenly spread instants of the last whole cycle before a time."""
    edges = crossings(time, outp - outn, 0.0, "rise")
    if before is not None:
        edges = edges[edges < before]
    if edges.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = edges[-2], edges[-1]
    instants = start + (stop - start) * np.arange(points) / points
    return list(zip(np.interp(instants, time, outp), np.interp(instants, time, outn)))


def read_spectrum(path):
    """(frequency, density) from a wrdata file of onoise_spectrum."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        raise MeasureError(f"{path}: not a noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def oscillator_noise(weight, spectra, carrier_hz, pushing, tail, white_floor_hz=100e6):
    """Free-running phase spectrum on GRID (rad^2/Hz) from the kick, pushing and .noise runs.

    spectra holds, at each bias point, the noise current into the held outp (A^2/Hz). The white
    level is read at the carrier, where a held coil's series loss shows as its parallel loss.
    outn's sources mirror outp's half a cycle later, so white noise adds in power.

    Low-frequency noise is taken two ways, and the larger counts at each offset: through the mean
    of the sensitivity, as the excess of each point's spectrum over its level at white_floor_hz
    (shared through the tail, so outp and outn add in amplitude), and as tail current noise times
    the pushing (Hz/A). The kicks see only the first few cycles and miss the slow drift of the
    varactor's gate bias with amplitude, which pushing includes.
    """
    points = len(spectra)
    if len(weight) != points:
        raise MeasureError(f"{len(weight)} sensitivity points against {points} bias points")
    if not math.isfinite(pushing):
        raise MeasureError("pushing is not finite")
    white = np.array([budget.loglog(freq, psd, carrier_hz) for freq, psd in spectra])
    floor = np.array([budget.loglog(freq, psd, white_floor_hz) for freq, psd in spectra])

    def excess(offset):
        return np.array([budget.loglog(freq, psd, min(offset, white_floor_hz)) for freq, psd in spectra]) - floor

    both = budget.oscillator_psd(GRID, weight, white, excess)
    white_part = budget.oscillator_psd(GRID, weight, white, lambda offset: np.zeros(points))
    through_mean = 4 * (both - white_part)
    through_pushing = pushing ** 2 * budget.loglog(*tail, GRID) / GRID ** 2
    return 2 * white_part + np.maximum(through_mean, through_pushing)


# The estimate

def track_output(gain, track_gain, spectra, freq=GRID):
    """The track's output phase spectrum: each subsection's control noise through the whole gain,
    shaped as the oscillator's own noise, and the one with the larger integral kept."""
    if not spectra:
        raise budget.NoiseError("no track noise spectrum")
    options = [budget.shaped(freq, gain, {"track": ("oscillator", budget.track_psd(freq, spectrum, track_gain))})
               ["track"] for spectrum in spectra]
    return max(options, key=lambda spectrum: budget.integrate(freq, spectrum))


def point_noise(loop, sequence, fraction_ratio, oscillator, pump_current, temperature, track):
    """Output phase spectra by source at one jitter point, and its jitter (s).

    oscillator: (free-running phase spectrum on GRID, the carrier it was measured at, the jitter of
    a ph0 edge from the quadrature path). The spectrum is scaled to this point's carrier as 20 log
    of the frequency ratio. track: (the section's steepest gain in Hz/V, the spectrum of each
    subsection's control voltage). Each subsection in turn takes the whole gain, and the one that
    gives more jitter counts.
    """
    carrier = fraction_ratio * REFERENCE_HZ
    gain = loop_model.sampled_gain(loop, GRID)

    # Modulator: finely resolved, shaped and integrated line by line
    phase, rate = budget.modulator_phase(sequence, fraction_ratio, REFERENCE_HZ)
    mod_freq, mod_psd = budget.periodogram(phase, rate, segment=MODULATOR_CYCLES // 2)
    keep = (mod_freq > 0) & (mod_freq <= GRID[-1])
    mod_gain = loop_model.sampled_gain(loop, mod_freq[keep])
    mod_out = mod_psd[keep] * np.abs(mod_gain / (1 + mod_gain)) ** 2
    band = (mod_freq[keep] >= budget.LOW_HZ) & (mod_freq[keep] <= budget.HIGH_HZ)
    modulator_power = float(np.sum(mod_out[band]) * (mod_freq[1] - mod_freq[0]))

    oscillator_psd, measured_at, edge_jitter = oscillator
    pump_phase = pump_current(GRID) * (2 * np.pi * loop.ratio / loop.icp) ** 2
    resistor_phase = budget.resistor_vtune(GRID, loop, temperature) * (loop.kvco / GRID) ** 2
    sources = {
        "reference": ("input", budget.reference_psd(GRID, loop.ratio)),
        "pump": ("input", pump_phase),
        "filter": ("oscillator", resistor_phase),
        "oscillator": ("oscillator", oscillator_psd * (carrier / measured_at) ** 2),
        "quadrature path": ("output", budget.edge_psd(GRID, edge_jitter, carrier / 2, carrier)),
    }
    out = budget.shaped(GRID, gain, sources)
    out["modulator"] = budget.band_average(mod_freq[keep], mod_out, GRID)
    out["track"] = track_output(gain, *track)
    powers = {name: budget.integrate(GRID, spectrum) for name, spectrum in out.items() if name != "modulator"}
    powers["modulator"] = modulator_power
    powers["allowance"] = (2 * np.pi * carrier * ALLOWANCE_S) ** 2

    # An ideal divide-by-2 halves the phase and doubles the period, so the jitter at the quadrature
    # outputs is the oscillator's in seconds plus what the quadrature path adds.
    jitter = math.sqrt(sum(powers.values())) / (2 * np.pi * carrier)
    parts = {name: math.sqrt(power) / (2 * np.pi * carrier) for name, power in powers.items()}
    return {"carrier_hz": carrier, "jitter_s": jitter, "parts_s": parts, "spectra": out}


def oscillator_runs(setting, folder, params):
    """Kick run and tank-noise runs at the band and vtune of 2.45 GHz; pump noise alongside."""
    try:
        _, band, vtune = loop_model.loop_at(params, 2.45e9)
    except loop_model.LoopError as error:
        raise common.BenchError(f"noise: {error}") from None

    # Each deck has a folder of its own, because each writes the kit cells that it needs
    kick_folder, point_folder = folder / "kicks", folder / "points"
    for path in (kick_folder, point_folder):
        path.mkdir(exist_ok=True)
    path, kick_times = oscillator_deck(setting, kick_folder, band, vtune, 1 / 2.45e9)
    seconds = common.ngspice(path, ["kicks.txt", "push.txt"])
    tail = tail_node(setting, "xvco")
    try:
        time, waves = read_wrdata(kick_folder / "kicks.txt", ["v(outp)", "v(outn)", f"v({tail})"])
        outp, outn = waves["v(outp)"], waves["v(outn)"]
        phases, sensitivity, period = impulse_sensitivity(time, outp, outn, kick_times)
        weight = on_grid(phases, sensitivity, BIAS_POINTS)
        points = bias_points(time, outp, outn, before=kick_times[0] - 2e-9)
        quiet = time < kick_times[0] - 1e-9
        tail_v = float(np.mean(waves[f"v({tail})"][quiet]))
        pushed_time, pushed = read_wrdata(kick_folder / "push.txt", ["v(outp)", "v(outn)"])
        pushing = (frequency(pushed_time, pushed["v(outp)"] - pushed["v(outn)"], quiet_until=kick_times[0] - 1e-9)
                   - frequency(time, outp - outn, quiet_until=kick_times[0] - 1e-9)) / PUSH_A
    except MeasureError as error:
        raise common.BenchError(f"kick run: {error}") from None
    log(f"kick run ({seconds:.0f} s of CPU): band {band}, vtune {vtune:.3f} V, {1 / period / 1e9:.4f} GHz, "
        f"sensitivity rms {np.sqrt(np.mean(weight ** 2)):.3e} rad/C, mean {np.mean(weight):.3e} rad/C, "
        f"pushing {pushing / 1e9:.2f} kHz/uA of tail current")

    path, outputs = noise_deck(setting, point_folder, band, vtune, points, PRESET_RATIO * setting.vdd, tail_v)
    seconds = common.ngspice(path, outputs)
    log(f"noise runs: {seconds:.0f} s of CPU")
    try:
        spectra = [read_spectrum(point_folder / name) for name in outputs[:-2]]
        tail_spectrum = read_spectrum(point_folder / "tail.txt")
        pump = read_spectrum(point_folder / "pump.txt")
        oscillator = (oscillator_noise(weight, spectra, 1 / period, pushing, tail_spectrum), 1 / period)
    except (MeasureError, budget.NoiseError) as error:
        raise common.BenchError(f"noise runs: {error}") from None

    # Quadrature path: every node held at each node's crossing before a ph0 edge
    edge_folder = folder / "edges"
    edge_folder.mkdir(exist_ok=True)
    names = path_nodes(setting)
    try:
        path_time, path_waves = read_wrdata(kick_folder / "path.txt", [f"v({name})" for name in names])
        quiet = path_time < kick_times[0] - 1e-9
        path_time = path_time[quiet]
        path_waves = {key: wave[quiet] for key, wave in path_waves.items()}
        instants = edge_instants(path_time, path_waves)
        values = {name: interpolator(path_time, path_waves[f"v({name})"]) for name in names}
        values["__outp"] = interpolator(time, outp)
        values["__outn"] = interpolator(time, outn)
    except MeasureError as error:
        raise common.BenchError(f"kick run, quadrature path: {error}") from None
    path, outputs = edges_deck(setting, edge_folder, band, vtune, instants, values)
    seconds = common.ngspice(path, outputs)
    try:
        edge_jitter, parts = path_jitter(edge_folder, names, instants, path_time, path_waves, outputs)
    except (MeasureError, budget.NoiseError) as error:
        raise common.BenchError(f"quadrature path noise: {error}") from None
    largest = sorted(parts.items(), key=lambda item: -item[1])[:3]
    log(f"quadrature path ({seconds:.0f} s of CPU): {edge_jitter * 1e15:.1f} fs rms a ph0 edge from "
        f"{len(parts)} nodes, largest " + ", ".join(f"{name} {value * 1e15:.1f} fs" for name, value in largest))
    oscillator = oscillator + (edge_jitter,)
    return oscillator, pump


def measure(setting, params, track_gain_hz_v):
    """The jitter estimate at the setting's corner, from the models' parameters of the blocks bench and
    the tracking section's steepest gain."""
    try:
        reset_pulse = float(params["pump"]["reset_pulse_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise common.BenchError(f"noise: no pump reset_pulse_s in params: {error!r}") from None
    if not isinstance(track_gain_hz_v, (int, float)) or not math.isfinite(track_gain_hz_v) or track_gain_hz_v == 0:
        raise common.BenchError(f"noise: tracking section gain {track_gain_hz_v!r} is not a number")

    folder = setting.folder("noise")
    oscillator, (pump_freq, pump_psd) = oscillator_runs(setting, folder, params)
    try:
        _, band, vtune = loop_model.loop_at(params, 2.45e9)
    except loop_model.LoopError as error:
        raise common.BenchError(f"noise: {error}") from None
    track = (track_gain_hz_v, track_runs(setting, folder / "track", band, vtune))
    try:
        pump_current = budget.folded_current(pump_freq, pump_psd, reset_pulse / PERIOD, REFERENCE_HZ)
    except budget.NoiseError as error:
        raise common.BenchError(f"pump noise: {error}") from None

    # Modulator and the estimate at every jitter point
    sequences = modulator_sequences(folder)
    results = []
    try:
        for fraction in FRACTIONS:
            ratio = N_INT + fraction / 65536
            loop, band, _ = loop_model.loop_at(params, ratio * REFERENCE_HZ)
            result = point_noise(loop, sequences[fraction], ratio, oscillator, pump_current, setting.temp, track)
            result["fraction"] = fraction
            results.append(result)
            parts = ", ".join(f"{name} {value * 1e12:.3f}" for name, value in result["parts_s"].items())
            log(f"jitter estimate at {result['carrier_hz'] / 1e9:.4f} GHz (band {band}): "
                f"{result['jitter_s'] * 1e12:.3f} ps rms ({parts} ps)")
        worst = budget.worst(results)
    except (loop_model.LoopError, budget.NoiseError) as error:
        raise common.BenchError(f"noise estimate: {error}") from None

    # In-band floor and oscillator at the middle point
    middle = results[1]
    floor = sum(budget.loglog(GRID, middle["spectra"][name], FLOOR_AT) for name in ("pump", "reference"))
    oscillator_psd, measured_at, _ = oscillator
    at_1mhz = budget.loglog(GRID, oscillator_psd, 1e6) * (middle["carrier_hz"] / measured_at) ** 2
    write_spectra(folder / "phase_noise.json", middle)

    figures = {}
    figures["jitter_ps"] = worst["jitter_s"] * 1e12
    figures["track_noise_ps"] = max(result["parts_s"]["track"] for result in results) * 1e12
    figures["inband_floor_dbc"] = float(budget.ssb_dbc(floor))
    figures["oscillator_1mhz_dbc"] = float(budget.ssb_dbc(at_1mhz))
    log("jitter_ps, track_noise_ps, inband_floor_dbc and oscillator_1mhz_dbc are estimates from .noise and impulse "
        "sensitivity on the corner's cell netlist, shaped by the linear loop model")
    log(f"worst jitter point: fraction {worst['fraction']} of 65536")
    return figures


def write_spectra(path, result):
    """Output spectra by source for the plot script (SSB dBc/Hz at the oscillator)."""
    data = {"carrier_hz": result["carrier_hz"], "freq_hz": GRID.tolist(),
            "jitter_ps": result["jitter_s"] * 1e12, "allowance_ps": ALLOWANCE_S * 1e12,
            "ssb_dbc": {name: budget.ssb_dbc(np.maximum(spectrum, 1e-30)).tolist()
                        for name, spectrum in result["spectra"].items()}}
    path.write_text(json.dumps(data))


def main():
    setting = common.setting("noise")
    params_path = setting.work / "model_params.json"
    if params_path.exists():
        params = json.loads(params_path.read_text())
    else:
        log("no model_params.json in the run folder: using the tt figures typed in from doc/blocks.rst")
        params = standalone_params()
    try:
        gain = params["oscillator"].get("track_gain_hz_v")
        if gain is None:
            log(f"no tracking section gain in the parameters: using {STANDALONE_TRACK_GAIN_HZ_V / 1e6:g} MHz/V")
            gain = STANDALONE_TRACK_GAIN_HZ_V
        figures = measure(setting, params, gain)
    except common.BenchError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
