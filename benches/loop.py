#!/usr/bin/env python3
"""HUTCH command benches: the blocks bench (--blocks), and the closed loop in two runs (block runs and preset,
one whole transistor deck, and the settling run)."""

import argparse
import dataclasses
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import common, model, steps  # noqa: E402
from benches.common import BenchError, log  # noqa: E402
from budget import measure as readout  # noqa: E402

REFERENCE = steps.REFERENCE
N_INT = 24
FRACTION = 32768 + 1234
RATIO = N_INT + FRACTION / 65536
TARGET = RATIO * REFERENCE
FRACTION_STEP = 6554
PHASE_STEP = 300e-12
STEP = 8e-12
DECK_STOP = 1.0e-6
FRACTION_AT = 0.5e-6
SETTLE_STOP = 3e-6
LONG_SETTLE_STOP = 2.0e-6
LONG_STEP = 1.5e-6
OPEN_STOP = 60e-9
OPEN_WINDOW = 30e-9
DRIFT_STOP = 118e-9
DRIFT_EARLY = (10e-9, 30e-9)
DRIFT_LATE = (80e-9, 110e-9)
ALIGN_STOP = 40e-9
LOAD_STEP = 0.02
POWER_CYCLES = (30, 50)
GAP_WINDOWS = [(10, 19), (20, 29), (30, 39), (40, 49), (50, 59), (90, 99)]
SIGN_EARLY = (1, 2)
SIGN_LATE = (8, 10)

# ngspice cuts trtol to 1 in any deck with XSPICE devices. The whole transistor decks restore the usual 7:
# on 20 ns of the open-loop deck that takes 30% fewer Newton iterations, rejects no time point (846 at
# trtol 1), and leaves the tank's phase 21.7 ps from a 2 ps, reltol 2e-4 reference run (17.5 ps at trtol 1).
WHOLE_DECK_TRTOL = 7
FIRST_BANDS = (3, 8, 13)
TABLE_SPAN = 0.15
TABLE_WIDE_V = (0.3, 0.6, 1.0, 1.4)
TABLE_GAP = 0.1
P_DELAY = 2.8e-9
EARLIEST_EDGE = -140e-12
PORT_NETS = {"ref": "ref", "fb": "fb", "en": "en", "preset": "preset", "bias_en": "bias_en", "wide": "wide",
             "vdd": "vdd_ip", "vss": "0", "vtok": "vtok",
             **{f"p{bit}": f"p{bit}" for bit in range(4)}, **{f"b{bit}": f"b{bit}" for bit in range(4)},
             **{f"ph{angle}": f"ph{angle}" for angle in (0, 90, 180, 270)},
             **{f"code{bit}": f"track_code{bit}" for bit in range(6)}, "hold": "track_hold", "high": "track_high",
             "low": "track_low"}
TRACK_MID = 32
# The runs off the bench's longest path sit this far below it in the scheduler (nice values), above the
# blocks bench's runs at 19.
SIDE_NICENESS = 10


@dataclasses.dataclass
class Preset:
    band: int
    vtune: float
    table_v: list
    table_hz: list
    load_f: float = 0.0
    bias_ic: dict = dataclasses.field(default_factory=dict)
    vtune_move: float = 0.0
    first_fb_s: float = 0.0
    ref_to_detector_s: float = 0.0
    drift_v: float = 0.0
    first_excess_s: float = 0.0
    bands_hz: list = dataclasses.field(default_factory=list)
    amplitude_v: float = 0.0
    still_load_f: float = 0.0

    def local_fit(self):
        """Quadratic through the three table points nearest the preset vtune."""
        nearest = sorted(np.argsort(np.abs(np.asarray(self.table_v) - self.vtune))[:3])
        return np.polyfit(np.asarray(self.table_v)[nearest], np.asarray(self.table_hz)[nearest], 2)

    def gain(self):
        return float(np.polyval(np.polyder(self.local_fit()), self.vtune))

    def frequency(self):
        return float(np.polyval(self.local_fit(), self.vtune))


def write_json(path, data):
    common.write_whole(path, json.dumps(data, indent=1) + "\n")


# Netlist text

def subckt_text(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no .subckt {name}")
    return match[1]


def subckt_ports(text, name):
    body = subckt_text(text, name)
    lines = body.splitlines()
    ports = lines[0].split()
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return [port for port in ports if "=" not in port]


def instance_name(text, parent, cell):
    """Name of the one instance of cell inside parent."""
    found = [line.split()[0] for line in subckt_text(text, parent).splitlines()
             if line[:1].lower() == "x" and line.split()[-1].lower() == cell]
    if len(found) != 1:
        raise BenchError(f"{parent} holds {len(found)} instances of {cell}")
    return found[0].lower()


def joined_lines(body):
    """Element lines of a netlist body with continuations joined."""
    joined = []
    for line in body.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and line.lstrip()[0] not in "*.":
            joined.append(line)
    return joined


def element_lines(body):
    """Element lines of a netlist body with continuations joined and quoted expressions dropped."""
    return [re.sub(r"'[^']*'|\{[^}]*\}", "", line) for line in joined_lines(body)]


NODE_COUNT = {"r": 2, "c": 2, "l": 2, "m": 4, "d": 2}


def element_nodes(line):
    """Nodes of one line as element_lines gives it, lowercased."""
    words = line.split()
    words = words[:next((index for index, word in enumerate(words) if "=" in word), len(words))]
    kind = words[0][0].lower()
    nodes = words[1:-1] if kind == "x" else words[1:1 + NODE_COUNT.get(kind, 0)]
    return [node.lower() for node in nodes]


def inner_nodes(text, cell):
    """Nodes of a leaf cell that are not its ports, from its element lines."""
    ports = {port.lower() for port in subckt_ports(text, cell)}
    nodes = set()
    for line in element_lines(subckt_text(text, cell))[1:]:
        nodes |= set(element_nodes(line))
    return sorted(nodes - ports - {"0"})


SUPPLY_NETS = {"vdd", "vss", "0"}


def comparator_view(text, name="track_settle"):
    """The track cell with its DAC and filter left out, for the settling run.

    Elements are grouped by the nets they share other than the supplies. The groups that reach high,
    low or zero are kept as they are in the cell's netlist, and those that reach vtrk, hold or the code
    are dropped. A group that reaches both would leave the comparators incomplete, so it fails.
    """
    ports = subckt_ports(text, "track")
    raw = joined_lines(subckt_text(text, "track"))[1:]
    stripped = element_lines(subckt_text(text, "track"))[1:]
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    groups = []
    for line in stripped:
        nets = [net for net in element_nodes(line) if net not in SUPPLY_NETS]
        for net in nets[1:]:
            parent[root(net)] = root(nets[0])
        groups.append(nets)
    comparator = {root(net) for net in ("zero", "high", "low") if net in parent}
    dac = {root(net) for net in parent if net in ("vtrk", "hold") or net.startswith("code")}
    if len(comparator) == 0 or {"high", "low", "zero"} - set(parent):
        raise BenchError("the track cell has no comparators on zero, high and low")
    if comparator & dac:
        raise BenchError("the track's comparators share nets with its DAC or filter, so no view without them can be cut")
    kept = [line for line, nets in zip(raw, groups) if nets and root(nets[0]) in comparator]
    return "\n".join([
        f"* {name}: the track cell's window comparators with their reference taps and bias, cut from the",
        "* cell's netlist; the DAC and its filter are left out and vtrk is tied, as the settling run's",
        "* oscillator does not read it",
        f".subckt {name} {' '.join(ports)}",
        *kept,
        "rtie_vtrk vtrk vss 1e6",
        f".ends {name}",
        "",
    ])


def instance_nets(text, parent, cell):
    """Port-to-net map of the one instance of cell inside parent."""
    name = instance_name(text, parent, cell)
    line = next(line for line in element_lines(subckt_text(text, parent)) if line.split()[0].lower() == name)
    nets = [word for word in line.split()[1:-1] if "=" not in word]
    ports = [port.lower() for port in subckt_ports(text, cell)]
    if len(nets) != len(ports):
        raise BenchError(f"{parent} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    return dict(zip(ports, nets))


def hierarchy(setting):
    text = "\n".join(common.included_text(path) for path in
                     [setting.netlist, ROOT / "spice/vco.spice", ROOT / "spice/hutch.spice"])
    vco = instance_name(text, "hutch", "vco")
    tank = instance_name(text, "vco", "tankcap")
    lpf = instance_name(text, "hutch", "lpf")
    pfd = instance_name(text, "hutch", "pfd")
    return text, f"xhutch.{vco}.{tank}", f"xhutch.{lpf}", f"xhutch.{pfd}"


def top_level(swaps):
    """hutch.spice with the named blocks swapped for views of spice/behav."""
    text = (ROOT / "spice/hutch.spice").read_text()
    for block, view in swaps.items():
        text, count = re.subn(rf"(?m)^(x\S+ .*) {block}$", rf"\1 {view}", text)
        if count != 1:
            raise BenchError(f"hutch.spice has {count} instances of {block}")
    return text


def has_vtok(text):
    return "vtok" in (port.lower() for port in subckt_ports(text, "hutch"))


def hutch_instance(text):
    nets = []
    for port in subckt_ports(text, "hutch"):
        if port.lower() not in PORT_NETS:
            raise BenchError(f"hutch port {port} has no net in the loop bench")
        nets.append(PORT_NETS[port.lower()])
    return f"xhutch {' '.join(nets)} hutch"


# Logic

def compile_module(folder, name, sources):
    """An Icarus build of a co-simulated module, placed in the run folder under a lowercase name."""
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        build = Path(scratch) / f"{name}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(build), *map(str, sources)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not build.exists():
            raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
        return common.cosim_module(build, folder)


def bits(value, width):
    """Digital constant nodes of a word, most significant bit first."""
    return ["one" if (value >> index) & 1 else "zero" for index in reversed(range(width))]


def modulator_lines(setting, folder, fraction_step=None):
    """mash11 in Icarus, clocked by fb, with its fraction input stepped at a time if asked.

    d_cosim gives zeros at the operating point, so p3 (p = 8, ratio 24) is also asserted from the
    operating point until 5 ns, by when the modulator's own p has come through.
    """
    vdd = setting.vdd
    module = compile_module(folder, "mash11_cosim", [ROOT / "benches/cosim/mash11_cosim.sv", ROOT / "rtl/mash11.sv"])
    words = bits(FRACTION, 16)
    lines = [
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p)",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ".model logic_one d_pullup",
        ".model logic_zero d_pulldown",
        ".model logic_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        ".model logic_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "aone one logic_one",
        "azero zero logic_zero",
        f"vhold hold_source 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)",
        f"vrst rst_source 0 pwl(0 0 10p 0 30p {vdd})",
        "ainputs [fb hold_source rst_source] [dfb dhold drst] bridge_in",
    ]
    if fraction_step:
        at, new = fraction_step
        lines += ["* the fraction word's step, on the modulator's own inputs",
                  f"vstep step_source 0 pwl(0 0 {at:.6e} 0 {at + 20e-12:.6e} {vdd})",
                  "astep [step_source] [dstep] bridge_in",
                  "astepb dstep dstepb logic_not"]
        words = [old if old == later else ("dstep" if later == "one" else "dstepb")
                 for old, later in zip(words, bits(new, 16))]
    inputs = ["dfb", "drst", "one", *bits(N_INT, 5), *words]
    lines += [
        "* p reaches the divider 2.8 ns after fb rises, near the latest that its timing rule allows (3.0 ns)",
        f".model modulator d_cosim simulation=\"ivlng\" sim_args=[\"{module}\"] delay={P_DELAY}",
        f"amodulator [{' '.join(inputs)}] [dp3 dp2 dp1 dp0] modulator",
        "ahold_p3 [dp3 dhold] dp3_held logic_or",
        "aoutputs [dp3_held dp2 dp1 dp0] [p3 p2 p1 p0] bridge_out",
    ]
    return lines


def settle_logic_lines(setting, folder, delay, band, pump):
    """hutch_ctrl with the phase-domain divider and divide-by-2, clocked by the d_osc clock."""
    module = compile_module(folder, "settle_cosim", [ROOT / "benches/cosim/settle_cosim.sv", *LOGIC_SOURCES])
    return [
        *logic_bridges(setting.vdd, ["ref", "wide", "vtok", "track_high", "track_low"]),
        f".model divider d_cosim simulation=\"ivlng\" sim_args=[\"{module}\" {running_arguments(band, pump)}] "
        f"delay={delay:.4e}",
        f"adivider [dclock dref one dwide dvtok dtrack_high dtrack_low] [dfb dph0 {' '.join('d' + net for net in CONTROL_NETS)}] "
        "divider",
        "aphase [dfb dph0] [fb ph0] bridge_out",
        *logic_outputs(ANALOG_CONTROLS, running_levels(band, pump)),
    ]


def control_lines(vdd, band, pump):
    """Band held by the override and the controls of the running state, on sources."""
    return [*[f"vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(4)],
            f"ven en 0 {vdd if pump else 0}", "vpreset preset 0 0", f"vbias bias_en 0 {vdd}",
            *[f"vtrack_code{bit} track_code{bit} 0 {vdd * (TRACK_MID >> bit & 1)}" for bit in range(6)],
            "vtrack_hold track_hold 0 0"]


LOGIC_SOURCES = [ROOT / "benches/cosim/hutch_ctrl_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
# the logic's hold output is track_hold, apart from the hold that carries the outputs over the operating point
TRACK_NETS = [*[f"track_code{bit}" for bit in reversed(range(6))], "track_hold"]
CONTROL_NETS = ["b3", "b2", "b1", "b0", "en", "preset", "bias_en", "lock", "lol", "cal_fail", "cfg_err", *TRACK_NETS]
ANALOG_CONTROLS = [*CONTROL_NETS[:7], *TRACK_NETS]
TAKEN = re.compile(r"(?m)^hutch_ctrl_cosim: modulator took fraction (\d+) on the fb edge at (\d+) ps\s*$")


def running_arguments(band, pump, fraction_step=None):
    """hutch_ctrl_cosim's plusargs: the running state at the band under the override, and the step."""
    arguments = [f"+start_band={band}", f"+n_int={N_INT}", f"+frac={FRACTION}", f"+pump_en={int(bool(pump))}"]
    if fraction_step:
        at, new = fraction_step
        arguments += [f"+step_ns={round(at * 1e9)}", f"+step_frac={new}"]
    return " ".join(f'"{argument}"' for argument in arguments)


def running_levels(band, pump):
    """Levels of the logic's analog outputs in the running state; p is 8 until the first fb edge."""
    return {"p3": 1, "p2": 0, "p1": 0, "p0": 0, **{f"b{bit}": band >> bit & 1 for bit in range(4)},
            "en": int(bool(pump)), "preset": 0, "bias_en": 1,
            **{f"track_code{bit}": TRACK_MID >> bit & 1 for bit in range(6)}, "track_hold": 0}


def logic_bridges(vdd, inputs):
    """Bridge and gate models and the hold that carries the logic's outputs over the operating point."""
    return [
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p)",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ".model logic_one d_pullup",
        ".model logic_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
        "aone one logic_one",
        f"vhold hold_source 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)",
        f"ainputs [{' '.join(inputs)} hold_source] [{' '.join('d' + net for net in inputs)} dhold] bridge_in",
    ]


def logic_outputs(nets, levels):
    """dac bridges onto the IP's control nets.

    d_cosim gives zeros at the operating point, so every output that starts high is also asserted
    from the operating point until 5 ns, by when the logic's own output has come through.
    """
    lines, driven = [], []
    for net in nets:
        if levels[net]:
            lines.append(f"ahold_{net} [d{net} dhold] d{net}_held logic_or")
            driven.append(f"d{net}_held")
        else:
            driven.append(f"d{net}")
    return [*lines, f"aoutputs [{' '.join(driven)}] [{' '.join(nets)}] bridge_out"]


def logic_lines(setting, folder, band, pump, fraction_step=None):
    """hutch_ctrl in Icarus from the running state, with the fraction's write and commit if asked."""
    module = compile_module(folder, "hutch_ctrl_cosim", LOGIC_SOURCES)
    nets = ["p3", "p2", "p1", "p0", *ANALOG_CONTROLS]
    outputs = ["dp3", "dp2", "dp1", "dp0", *[f"d{net}" for net in CONTROL_NETS]]
    return [
        *logic_bridges(setting.vdd, ["ref", "fb", "wide", "vtok", "track_high", "track_low"]),
        "* p reaches the divider 2.8 ns after fb rises, near the latest that its timing rule allows (3.0 ns)",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{module}\" {running_arguments(band, pump, fraction_step)}] "
        f"delay={P_DELAY}",
        f"alogic [dref one dfb dwide dvtok dtrack_high dtrack_low] [{' '.join(outputs)}] logic",
        *logic_outputs(nets, running_levels(band, pump)),
    ]


def fraction_taken(path, fraction):
    """Time of the fb edge on which the modulator first counted with the new fraction, from the
    wrapper's line in a deck's ngspice log."""
    path = Path(path)
    try:
        found = TAKEN.findall(path.read_text(errors="replace"))
    except OSError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if len(found) != 1:
        raise BenchError(f"{path.name} holds {len(found)} lines of the modulator taking the new fraction, one needed")
    taken, at = int(found[0][0]), int(found[0][1]) * 1e-12
    if taken != fraction:
        raise BenchError(f"{path.name}: the modulator took fraction {taken}, the deck wrote {fraction}")
    return at


# Whole transistor deck

def reference_source(delay, stop, vdd):
    """The reference as a PWL of 150 ps edges every 5 ns, whose first edge may already be under way at 0.

    The divider leaves its operating point with an fb edge a few hundred picoseconds into the run,
    so the reference edge that leads it can start before time 0.
    """
    points = []
    start = delay
    while start < stop:
        points += [(start, 0.0), (start + 150e-12, vdd), (start + 5e-9, vdd), (start + 5.15e-9, 0.0)]
        start += 10e-9
    if points[0][0] < 0:
        share = -points[0][0] / 150e-12
        if share >= 1:
            raise BenchError(f"reference delay {delay * 1e12:.0f} ps leaves no first edge")
        points[0] = (0.0, share * vdd)
    pairs = [f"{time:.6e} {value:.4f}" for time, value in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "vref ref_source 0 pwl(" + "\n+ ".join(rows) + ")"


# The oscillator's block runs leave out the blocks that do not act on it with the pump off
# (spice/behav/open_views.spice).
OPEN_SWAPS = {"mmd": "mmd_open", "pfd": "pfd_open", "cp": "cp_open"}


def whole_deck(setting, folder, name, preset, ref_delay, pump, stop, saves, fraction_step=None, swaps=None,
               sources=()):
    text, tank, lpf, pfd = hierarchy(setting)
    top = top_level(swaps or {})
    top_file = folder / ("hutch_open.spice" if swaps else "hutch_top.spice")
    common.write_whole(top_file, top)
    vdd = setting.vdd
    bench = [
        "* supplies: the IP, the reference buffer and the serializer loads apart",
        f"vip vdd_ip 0 {vdd}",
        f"vbuf vdd_buf 0 {vdd}",
        f"vload vdd_load 0 {vdd}",
        "",
        "* reference through 50 ohm with 150 ps edges into a kit clock buffer",
        reference_source(ref_delay, stop, vdd),
        "rref ref_source ref_in 50",
        "xrefbuf ref_in 0 0 vdd_buf vdd_buf ref sky130_fd_sc_hd__clkbuf_2",
        "",
        # the oscillator's block runs keep the band and the controls on sources, beside the modulator alone
        *(["* band override and running state", *control_lines(vdd, preset.band, pump)] if swaps else []),
        hutch_instance(top),
        *sources,
        "",
        "* serializer loads: a kit clkinv_8 driving 50 fF, plus 40 fF of wire",
    ]
    for phase in ("ph0", "ph90", "ph180", "ph270"):
        bench += [
            f"cwire_{phase} {phase} 0 40f",
            f"xload_{phase} {phase} 0 0 vdd_load vdd_load load_{phase} sky130_fd_sc_hd__clkinv_8",
            f"cload_{phase} load_{phase} 0 50f",
        ]
    if swaps:
        bench += ["", "* modulator", *modulator_lines(setting, folder, fraction_step), ""]
    else:
        bench += ["", "* logic, running at the band under the override", *logic_lines(setting, folder, preset.band, pump,
                                                                                      fraction_step), ""]
    bench += ["* settled state: filter at the preset, the bank's nodes at rest where the swing leaves them settled,",
              "* a kick on the tank",
              *preset_ic(text, lpf, None if swaps and "pfd" in swaps else pfd, tank, preset, vdd, bool(sources))]
    views = [*[ROOT / "spice" / f"{level}.spice" for level in ("vco", "qgen", "mmd")],
             *([ROOT / "spice/behav/open_views.spice"] if swaps else []), top_file]
    control = [".options method=trap klu",
               *common.transient_control(name, saves, f"tran {STEP} {stop:.6e} 0 {STEP}",
                                         [f"set xtrtol={WHOLE_DECK_TRTOL}"])]
    return write_deck(setting, folder, name, "HUTCH closed loop, whole transistor deck", top, views, bench, control)


def write_deck(setting, folder, name, title, top, views, bench, control):
    """A deck in the run folder: the corner's includes, the views of the levels above, the bench, its control."""
    lines = [f"* {title} ({name})", *common.includes(setting, folder, top, "\n".join(bench)),
             *[f".include {view}" for view in views], *bench, *control]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# The bank's nodes at rest (52) start at their values from a source each, through a switch that lets
# go within the first 0.1 ps, and not under .ic: at every iteration of the operating point ngspice scans
# each node of the circuit for each .ic node, and with the bank's nodes under .ic that scan was about
# 45 s of the 72 s operating point of the whole deck at tt. The switch is closed while its control is
# low (its "on" resistance, above the threshold, is the open one), so it stays closed through source
# stepping, which scales the control with every other source, as it scales an .ic value. A switch closed
# by a high control let the nodes go at low source factors, and at ff the operating point then came up
# with the detector's flag set. In 10 ns of the alignment run at tt the first fb edge moved by 18 fs and
# vtune by 2 uV against the .ic start, and at ff the operating point matched the .ic one to 1 nV.
HOLD_RELEASE = 0.1e-12


def bank_holds(tank, values, vdd):
    lines = [f".model bank_hold sw vt={vdd / 2:.3f} vh=0 ron=1e15 roff=1e-3",
             f"vbank_release bank_release 0 pwl(0 0 {HOLD_RELEASE:.1e} {vdd:.3f})"]
    for index, (node, value) in enumerate(sorted(values.items())):
        lines += [f"vbank{index} bank{index} 0 {value:.5f}",
                  f"sbank{index} {tank}.{node} bank{index} bank_release 0 bank_hold"]
    return lines


def preset_ic(text, lpf, pfd, tank, preset, vdd, vtune_held=False):
    # every node of the filter but its clocks and ground starts at the preset voltage
    nets = {f"xhutch.{net}" for port, net in instance_nets(text, "hutch", "lpf").items() if port not in ("smp", "smpb", "vss")}
    nets |= {f"{lpf}.{node}" for node in inner_nodes(text, "lpf")}
    start = {net: preset.vtune for net in nets}
    # The varactors push charge into vtune as the swing builds, so vtune starts below the preset by that
    # move and sits at the preset once the tank swings. A vtune held by a source keeps the preset.
    if not vtune_held:
        start[f"xhutch.{instance_nets(text, 'hutch', 'lpf')['vtune']}"] -= preset.vtune_move
    lines = [".ic " + " ".join(f"v({net})={value:.5f}" for net, value in sorted(start.items()))]
    if preset.bias_ic:
        lines += bank_holds(tank, preset.bias_ic, vdd)
    lines.append(f".ic v(xhutch.outp)={vdd + 0.01:.3f} v(xhutch.outn)={vdd - 0.01:.3f}")
    # The tail runs, as it does once vtune has passed the sense's turn-on. A preset between the
    # sense's turn-off and turn-on (0.22 and 0.50 V at tt) leaves its latch free at the operating
    # point, and at 0.47 V it came up off, so the tank died.
    lines.append(f".ic v(xhutch.{instance_nets(text, 'hutch', 'vsense')['tail_en']})={vdd:.3f}")
    # The divider's operating point follows the level of its clock; with ckd low it starts at the
    # top of a division, so its first cycle is a whole one. Left free, the latched buffer can park
    # ckd near mid-rail, and the divider then gives an extra fb edge 3.3 ns after its first.
    lines.append(".ic v(xhutch.ckd)=0")
    if pfd is None:
        return lines
    detector = inner_nodes(text, "pfd")
    missing = {"upq", "dnq"} - set(detector)
    if missing:
        raise BenchError(f"pfd has no nodes {sorted(missing)} to start reset")
    # both detector flip-flops start reset, so the first edges are ref and then fb
    lines.append(f".ic v({pfd}.upq)=0 v({pfd}.dnq)=0")
    return lines


def run_decks(paths, jobs):
    """ngspice on each deck, side by side; returns (waves, cpu) for each."""
    for path in paths:
        path.with_suffix(".dat").unlink(missing_ok=True)
    cpu = common.ngspice_all(paths, [], jobs)
    results = []
    for path, seconds in zip(paths, cpu):
        data = path.with_suffix(".dat")
        if not data.exists():
            raise BenchError(f"{path.name} wrote no {data.name}")
        try:
            results.append((readout.read_wrdata(data), seconds))
        except readout.MeasureError as error:
            raise BenchError(str(error)) from None
    return results


# Oscillator block runs

def open_frequency(waves, stop):
    time, columns = waves
    ph0 = readout.column(columns, "v(ph0)")
    edges = readout.crossings(time, ph0, 0.5 * np.max(ph0), "rise")
    edges = edges[edges > stop - OPEN_WINDOW]
    if len(edges) < 20:
        raise BenchError("fewer than 20 ph0 edges in the open-loop window")
    return 2 * (len(edges) - 1) / (edges[-1] - edges[0]), edges


def swing_means(waves, tank, nodes):
    """Each bank node's value at time 0 and its mean once the tank swings, and the same for vtune, from
    an open-loop run.

    The swing shifts the mean of every AC-coupled node at once (the varactors' gates by up to 14 mV
    at tt), and the gate resistors then take it back over 50 ns and more, so a run from the DC values,
    or from means carried over from another run, drifts by 0.1 to 0.2 MHz over its first 100 ns.
    """
    time, columns = waves
    ph0 = readout.column(columns, "v(ph0)")
    edges = readout.crossings(time, ph0, 0.5 * np.max(ph0), "rise")
    found = {}
    for node, name in [*[(node, f"v({tank}.{node})") for node in nodes], (None, "v(xhutch.vtune)")]:
        value = readout.column(columns, name)
        found[node] = (float(value[0]), float(value[0]) + steps.start_move(time, value, edges))
    return found


def open_runs(setting, folder, tank, nodes, points, start=None):
    """The oscillator with its loads at (band, vtune) points, pump off, three at a time, each from the
    DC values of its bank; and from the preset start, if given, beside them."""
    saves = ["v(ph0)", "v(xhutch.vtune)", "v(xhutch.outp)", "v(xhutch.outn)", *[f"v({tank}.{node})" for node in nodes]]
    paths = []
    points = [(band, vtune, Preset(band, vtune, [], [])) for band, vtune in points]
    if start:
        points.append((start.band, start.vtune, start))
    for band, vtune, preset in points:
        name = "oscillator_start" if preset is start else f"oscillator_b{band}_{round(vtune * 1000)}mv"
        paths.append(whole_deck(setting, folder, name, preset, 5e-9, False, OPEN_STOP, saves, swaps=OPEN_SWAPS))
    started = time.time()
    results = run_decks(paths, 3)
    log(f"oscillator runs {', '.join(path.stem for path in paths)}: CPU {sum(cpu for _, cpu in results):.0f} s, "
        f"wall {time.time() - started:.0f} s")
    found = []
    for (band, vtune, _), (waves, _) in zip(points, results):
        frequency, edges = open_frequency(waves, OPEN_STOP)
        found.append((band, vtune, frequency, waves, edges))
        log(f"band {band} at {vtune:.3f} V: {frequency / 1e9:.5f} GHz")
    return found


def target_vtune(fit, table_v, band, table_hz):
    """The one vtune near the table's points at which its quadratic fit meets the target."""
    roots = [root.real for root in np.roots(fit - np.array([0, 0, TARGET])) if abs(root.imag) < 1e-9]
    roots = [root for root in roots if table_v[0] - 0.5 <= root <= table_v[-1] + 0.5]
    if len(roots) != 1:
        raise BenchError(f"no single vtune for the target in band {band}: {table_v}, {table_hz}")
    return float(roots[0])


def choose_band(measured):
    """Band whose frequency at 0.85 V is nearest the target, from a quadratic through the bands run."""
    codes = sorted(measured)
    fit = np.polyfit(codes, [measured[code] for code in codes], 2)
    predicted = {code: float(np.polyval(fit, code)) for code in range(16)}
    if np.any(np.diff([predicted[code] for code in range(16)]) >= 0):
        raise BenchError(f"band frequencies do not fall with the code: {measured}")
    return min(predicted, key=lambda code: abs(predicted[code] - TARGET)), predicted


def load_capacitance(setting, folder, band, vtune, frequency, amplitude, name="vtune_load"):
    """Capacitance that the tuning bank puts on vtune, from the charge of a small vtune step.

    Two copies of tankcap see the same tank swing; one has its vtune stepped. Their supply
    charges differ by C dV over whole periods of the swing. With amplitude 0 the tank is still,
    as in the filter's AC run.
    """
    vdd = setting.vdd
    period = 1 / frequency
    start = 20 * period
    stop = 60 * period
    lines = [
        "* tankcap's load on vtune",
        *common.includes(setting, folder, ""),
        f"vtankp outp 0 sin({vdd} {amplitude:.4f} {frequency:.6e})",
        f"vtankn outn 0 sin({vdd} {-amplitude:.4f} {frequency:.6e})",
        f"vsupply vdd 0 {vdd}",
        *[f"vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(4)],
        f"vstep tune_step 0 pwl(0 {vtune:.5f} {30 * period:.6e} {vtune:.5f} {31 * period:.6e} {vtune + LOAD_STEP:.5f})",
        f"vhold tune_hold 0 {vtune:.5f}",
        "* stands in for the track's DAC, held at mid-code",
        f"vtrack_dac vtrk 0 {vdd / 2:.4f}",
        "xstep outp outn b3 b2 b1 b0 tune_step vtrk vdd 0 tankcap",
        "xhold outp outn b3 b2 b1 b0 tune_hold vtrk vdd 0 tankcap",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        f"tran {period / 100:.4e} {stop:.6e} 0 {period / 100:.4e}",
        f"meas tran charge_step integ i(vstep) from={start:.6e} to={stop:.6e}",
        f"meas tran charge_hold integ i(vhold) from={start:.6e} to={stop:.6e}",
        "echo \"load_charge $&charge_step $&charge_hold\"",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    started = time.time()
    cpu = common.ngspice(path)
    log(f"{name} run: CPU {cpu:.0f} s, wall {time.time() - started:.0f} s")
    # a failed meas leaves its variable alone, so both results must be printed by meas itself
    text = path.with_suffix(".log").read_text()
    match = re.search(r"(?m)^load_charge\s+(\S+)\s+(\S+)\s*$", text)
    measured = all(re.search(rf"(?m)^{name}\s*=\s*\S+", text) for name in ("charge_step", "charge_hold"))
    try:
        charge = float(match[2]) - float(match[1])
    except (TypeError, ValueError):
        measured = False
    if not measured:
        raise BenchError(f"{name}.spice gave no charges (see its log)")
    capacitance = charge / LOAD_STEP
    if not 1e-15 < capacitance < 5e-12:
        raise BenchError(f"vtune load {capacitance * 1e15:.1f} fF is not plausible")
    return capacitance


def oscillator_runs(setting, folder):
    """Band and vtune for the target, the bias state there and vtune's load: the preset with the table's
    points near it, and a function that waits for the rest of the band's f(vtune) and returns the preset
    with the whole table."""
    text, tank, _, _ = hierarchy(setting)
    nodes = inner_nodes(text, "tankcap")
    measured = {}

    # three bands across the range; a quadratic in the code places every band at 0.85 V
    for band, vtune, frequency, waves, edges in open_runs(setting, folder, tank, nodes,
                                                          [(band, 0.85) for band in FIRST_BANDS]):
        measured[band] = frequency
    band, predicted = choose_band(measured)
    step = abs(predicted[min(band + 1, 15)] - predicted[max(band - 1, 0)]) / (min(band + 1, 15) - max(band - 1, 0))
    log(f"band {band}: {predicted[band] / 1e9:.5f} GHz at 0.85 V from the fit, band step {step / 1e6:.1f} MHz")

    # the band's f(vtune) around the estimated preset, once more if the preset falls outside
    centre = 0.85 + (TARGET - predicted[band]) / 50e6
    for _ in range(2):
        centre = float(np.clip(centre, 0.4 + TABLE_SPAN, 1.3 - TABLE_SPAN))
        points = [(band, centre - TABLE_SPAN), (band, centre), (band, centre + TABLE_SPAN)]
        runs = open_runs(setting, folder, tank, nodes, points)
        table_v = [vtune for _, vtune, _, _, _ in runs]
        table_hz = [frequency for _, _, frequency, _, _ in runs]
        if np.any(np.diff(table_hz) <= 0):
            raise BenchError(f"f(vtune) of band {band} does not rise: {table_hz}")
        fit = np.polyfit(table_v, table_hz, 2)
        vtune = target_vtune(fit, table_v, band, table_hz)
        if table_v[0] - 0.05 <= vtune <= table_v[-1] + 0.05:
            break
        centre = vtune
    else:
        raise BenchError(f"preset vtune {vtune:.3f} V of band {band} stays outside its measured table")
    if not 0.4 <= vtune <= 1.3:
        raise BenchError(f"preset vtune {vtune:.3f} V is outside the control window")

    # The bank's nodes at rest that leave each one's mean at its DC value once the tank swings, and
    # vtune's move at the start: a first estimate from the three runs, which started from the DC
    # values, and its correction from a run at the preset that starts from it. One estimate alone left
    # the switch nodes about 2 mV and vtune 0.4 mV off at tt.
    means = [swing_means(waves, tank, nodes) for _, _, _, waves, _ in runs]
    near_v = list(table_v)

    def first_estimate(point):
        def at(values):
            return float(np.interp(point, near_v, values))
        dc = {node: at([run[node][0] for run in means]) for node in nodes}
        rest = {node: 2 * dc[node] - at([run[node][1] for run in means]) for node in nodes}
        return dc, rest, at([run[None][1] - run[None][0] for run in means])

    dc, rest, move = first_estimate(vtune)
    start = Preset(band, vtune, [], [], bias_ic=rest, vtune_move=move)

    # The rest of the band's table, 0.3 V to vdd, is for the models and the settling run's oscillator and
    # not for the transistor deck: it runs below the bench's longest path in the scheduler, and the run
    # from that start goes on at once.
    wide = [value for value in (*TABLE_WIDE_V, setting.vdd)
            if min(abs(value - point) for point in table_v) >= TABLE_GAP]
    table_pool = ThreadPoolExecutor(1)
    tabled = table_pool.submit(lowered, open_runs, setting, folder, tank, nodes, [(band, value) for value in wide])
    table_pool.shutdown(wait=False)
    (_, _, start_hz, started, _), = open_runs(setting, folder, tank, nodes, [], start)
    found = swing_means(started, tank, nodes)
    residual = {node: found[node][1] - dc[node] for node in nodes}
    vtune_residual = found[None][1] - vtune
    worst = max(residual, key=lambda node: abs(residual[node]))
    log(f"start of band {band} at {vtune:.4f} V: after the first estimate {worst} sat {residual[worst] * 1e3:+.2f} mV "
        f"and vtune {vtune_residual * 1e3:+.2f} mV from their settled values once the tank swung")

    # The table's runs start from the DC values, and over their last 30 ns they still run faster than
    # the oscillator from the settled start (0.26 MHz at tt). The run from that start, taken back to the
    # preset vtune, gives the difference, and the whole table moves by it before the preset is found
    # again. The move is taken as the same at every vtune, so the table's slope keeps its runs' own.
    shift = start_hz - float(np.polyval(np.polyder(fit), vtune)) * vtune_residual - float(np.polyval(fit, vtune))
    if not abs(shift) < 1e6:
        raise BenchError(f"the oscillator from the settled start runs {shift / 1e6:+.2f} MHz from its table")
    table_hz = [value + shift for value in table_hz]
    fit = fit + np.array([0, 0, shift])
    moved = target_vtune(fit, near_v, band, table_hz)
    log(f"the settled oscillator runs {shift / 1e6:+.3f} MHz from the table at {vtune:.4f} V, so the preset vtune "
        f"moves to {moved:.4f} V")
    vtune = moved
    dc, rest, move = first_estimate(vtune)
    bias = {node: rest[node] - residual[node] for node in nodes}
    move += vtune_residual

    # the swing for vtune's load
    timeline, columns = runs[1][3]
    outp = readout.column(columns, "v(xhutch.outp)")
    outn = readout.column(columns, "v(xhutch.outn)")
    late = timeline > timeline[-1] - OPEN_WINDOW
    amplitude = 0.25 * (np.max(outp[late] - outn[late]) - np.min(outp[late] - outn[late]))
    preset = Preset(band, vtune, table_v, table_hz, bias_ic=bias, vtune_move=move,
                    bands_hz=[predicted[code] for code in range(16)], amplitude_v=float(amplitude))
    preset.load_f = load_capacitance(setting, folder, band, vtune, float(np.polyval(fit, vtune)), amplitude)
    # the filter's AC run holds tankcap at band 8 and 0.85 V with its tank nodes at the supply
    preset.still_load_f = load_capacitance(setting, folder, 8, 0.85, float(np.polyval(fit, vtune)), 0.0,
                                           "vtune_load_still")
    log(f"preset band {band}, vtune {vtune:.4f} V, gain {preset.gain() / 1e6:.1f} MHz/V, vtune's move at the "
        f"start {move * 1e3:+.2f} mV, "
        f"vtune load {preset.load_f * 1e15:.0f} fF at a swing of {amplitude:.3f} V a side, "
        f"{preset.still_load_f * 1e15:.0f} fF with the tank still at band 8 and 0.85 V")

    def whole():
        """The preset with the whole table, the wide points moved with the near ones."""
        runs = tabled.result()
        points = list(table_v) + [point for _, point, _, _, _ in runs]
        values = list(table_hz) + [frequency + shift for _, _, frequency, _, _ in runs]
        return dataclasses.replace(preset, **whole_table(band, points, values))

    return preset, whole


def whole_table(band, points, values):
    """The table's points in the order of vtune, which must rise in frequency."""
    order = np.argsort(points)
    table_v = [float(points[index]) for index in order]
    table_hz = [float(values[index]) for index in order]
    if np.any(np.diff(table_hz) <= 0):
        raise BenchError(f"f(vtune) of band {band} does not rise over 0.3 V to vdd: {table_v}, {table_hz}")
    return {"table_v": table_v, "table_hz": table_hz}


# Bias start-up

BIAS_EN = 0.5e-6
BIAS_STOP = 4.5e-6
BIAS_BAND = 0.05
BIAS_TAIL = 200e-9


def bias_start(setting, folder):
    """The bias cell's start-up on an en edge, loaded by the oscillator's core and the pump buffer's
    diode as in the blocks' bias runs: the time after en at which itail enters and stays within 5%."""
    vdd = setting.vdd
    body = [
        f"vsupply vdd 0 {vdd}",
        f"venable enable_source 0 pwl(0 0 {BIAS_EN:.4e} 0 {BIAS_EN + 150e-12:.6e} {vdd})",
        "xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "* tail_en rises with en, as it does once vtune is in the control window",
        "xbias en en itail ibuf vdd 0 bias",
        "vtail itail tail 0",
        "xcore vdd vdd tail vdd 0 xcp",
        "vbuf ibuf buffer 0",
        "xmbuffer buffer buffer 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1",
    ]
    lines = ["* bias start-up on an en edge", *common.includes(setting, folder, "\n".join(body)), *body,
             ".options method=trap xmu=0.49",
             *common.transient_control("bias_start", ["i(vtail)"], f"tran 1n {BIAS_STOP:.4e} 0 2n")]
    path = folder / "bias_start.spice"
    path.write_text("\n".join(lines) + "\n")
    (waves, cpu), = run_decks([path], 1)
    timeline, columns = waves
    current = readout.column(columns, "i(vtail)")
    final = float(np.mean(current[timeline >= timeline[-1] - BIAS_TAIL]))
    if not abs(final) > 10e-6:
        raise BenchError(f"bias start-up: the tail carries {final * 1e6:.2f} uA at the end of the run")
    outside = np.flatnonzero(np.abs(current - final) > BIAS_BAND * abs(final))
    entered = timeline[min(outside[-1] + 1, timeline.size - 1)] if outside.size else timeline[0]
    if entered >= timeline[-1] - BIAS_TAIL:
        raise BenchError("bias start-up: itail has no settled stretch at the end of the run")
    settle = max(float(entered) - BIAS_EN, 0.0)
    log(f"bias start-up: itail {abs(final) * 1e6:.1f} uA, within 5% {settle * 1e6:.2f} us after en, CPU {cpu:.0f} s")
    return {"settle_s": settle, "itail_a": abs(final)}


# Alignment

def alignment(setting, folder, preset):
    """Whole deck, pump off, at the preset: first fb edge, ref's delay to the detector, vtune's drift."""
    saves = ["v(xhutch.fbd)", "v(xhutch.refd)", "v(xhutch.vtune)"]
    path = whole_deck(setting, folder, "align", preset, 5e-9, False, ALIGN_STOP, saves)
    started = time.time()
    (waves, cpu), = run_decks([path], 1)
    log(f"alignment run {ALIGN_STOP * 1e9:.0f} ns: CPU {cpu:.0f} s, wall {time.time() - started:.0f} s")
    timeline, columns = waves
    fb = edges_of(waves, "v(xhutch.fbd)", setting.vdd)
    refd = edges_of(waves, "v(xhutch.refd)", setting.vdd)
    if len(fb) < 2 or len(refd) < 3:
        raise BenchError("too few fb or ref edges in the alignment run")
    drift = steps.correction(timeline, readout.column(columns, "v(xhutch.vtune)"), refd, len(refd) - 1)
    excess = float(fb[1] - fb[0]) - N_INT / TARGET
    log(f"alignment: first fb edge {fb[0] * 1e9:.3f} ns, ref reaches the detector {(refd[0] - 5e-9) * 1e12:.0f} ps "
        f"after its source, vtune drift with the pump off {drift * 1e3:+.2f} mV over {len(refd) - 1} cycles, "
        f"the divider's first cycle from its operating point {excess * 1e12:+.0f} ps long")
    return dataclasses.replace(preset, first_fb_s=float(fb[0]), ref_to_detector_s=float(refd[0] - 5e-9),
                               drift_v=float(drift), first_excess_s=excess)


def reference_delay(preset, lag):
    """Delay of the reference source that puts ref at the detector lag ahead of the first fb edge."""
    return preset.first_fb_s - lag - preset.ref_to_detector_s


def fraction_target(preset):
    """The fraction step's sign that moves vtune towards the middle of the control window."""
    return FRACTION + FRACTION_STEP if preset.vtune < 0.85 else FRACTION - FRACTION_STEP


def edges_of(waves, name, vdd, direction="rise"):
    timeline, columns = waves
    return readout.crossings(timeline, readout.column(columns, name), vdd / 2, direction)


# Transistor deck

DECK_SAVES = ["v(ph0)", "v(fb)", "v(xhutch.fbd)", "v(xhutch.refd)", "v(xhutch.vtune)", "v(xhutch.smp)", "i(vip)", "v(xhutch.ckd)",
              "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(wide)"]


def deck_delay(preset):
    """The reference source's delay in the transistor deck.

    At a fast corner the divider's first edge can come too early for the reference to lead it by the
    whole step; the reference's first edge then starts as early as the source allows, and the step's
    size is read from the deck's own first cycles.
    """
    return max(reference_delay(preset, PHASE_STEP), EARLIEST_EDGE)


def model_start(preset, ref_first, fb_first, fb_excess, stop):
    """A run's starting state and stimulus, for the models' run of it."""
    return {"band": preset.band, "frac": FRACTION, "lpf_start_v": preset.vtune, "ref_first_s": ref_first,
            "fb_first_s": fb_first, "fb_excess_s": fb_excess, "p_delay_s": P_DELAY, "stop_s": stop,
            "bias_settled": True}


def deck_start(preset, step_at, stop=DECK_STOP):
    """The transistor deck's stimulus and starting state, for the models' run of it.

    step_at is where the fraction steps on the models' own modulator input, just before the fb edge
    on which the deck's modulator first counted with it (step_time)."""
    start = model_start(preset, deck_delay(preset) + preset.ref_to_detector_s, preset.first_fb_s,
                        preset.first_excess_s, stop)
    if step_at is not None and step_at < stop:
        start |= {"step_s": step_at, "step_frac": fraction_target(preset)}
    return start


def transistor_deck(setting, folder, preset, name="deck", stop=DECK_STOP, step_at=FRACTION_AT):
    """The whole loop from the preset with ref 300 ps ahead, and the fraction's write and commit at step_at."""
    delay = deck_delay(preset)
    log(f"{name}: ref leads the first fb edge by {(preset.first_fb_s - preset.ref_to_detector_s - delay) * 1e12:.0f} ps, "
        f"fraction {FRACTION} to {fraction_target(preset)} written and committed from {step_at * 1e9:.0f} ns")
    step = (step_at, fraction_target(preset)) if step_at is not None and step_at < stop else None
    return whole_deck(setting, folder, name, preset, delay, True, stop, DECK_SAVES, step)


def step_time(path, preset):
    """The fraction step's time for the models and the figures: 5 ns before the fb edge on which the
    deck's modulator first counted with the new fraction, which the commit reaches through the
    ref-to-fb handshake a few cycles after the write."""
    taken = fraction_taken(path.with_suffix(".log"), fraction_target(preset))
    log(f"{path.stem}: the modulator took fraction {fraction_target(preset)} on the fb edge at {taken * 1e9:.3f} ns")
    return taken - 5e-9


# Open deck from the deck's start

def open_drift(setting, folder, preset):
    """The oscillator with its loads from the transistor deck's starting state, pump off, for its drift."""
    saves = ["v(ph0)", "v(xhutch.vtune)", "v(xhutch.outp)", "v(xhutch.outn)"]
    path = whole_deck(setting, folder, "open_drift", preset, 5e-9, False, DRIFT_STOP, saves, swaps=OPEN_SWAPS)
    started = time.time()
    (_, cpu), = run_decks([path], 1)
    log(f"open deck from the deck's start, {DRIFT_STOP * 1e9:.0f} ns: CPU {cpu:.0f} s, wall {time.time() - started:.0f} s")
    return path


def drift_figures(setting, params, preset, folder):
    """The open deck's drift: the oscillator's frequency over lock_sign's late cycles less that over its
    early ones."""
    timeline, columns = readout.read_wrdata(Path(folder) / "open_drift.dat")
    tank = readout.column(columns, "v(xhutch.outp)") - readout.column(columns, "v(xhutch.outn)")
    crossings = np.sort(np.concatenate([readout.crossings(timeline, tank, 0.0, way) for way in ("rise", "fall")]))
    drift = steps.frequency_drift(crossings, DRIFT_EARLY, DRIFT_LATE)
    log(f"open_drift_mhz from the open deck (oscillator, bias, sense, track and loads on transistors, pump off, "
        f"the deck's start): the tank's mean frequency over {DRIFT_LATE[0] * 1e9:.0f} to {DRIFT_LATE[1] * 1e9:.0f} ns "
        f"less that over {DRIFT_EARLY[0] * 1e9:.0f} to {DRIFT_EARLY[1] * 1e9:.0f} ns")
    return {"open_drift_mhz": drift / 1e6}


# Settling run

def settle_deck(setting, folder, name, preset, ref_delay, pump, stop, fb_delay):
    """Detector, pump, filter and bias on transistors; oscillator and dividers in the phase domain."""
    from benches import tuning

    text, _, lpf, pfd = hierarchy(setting)
    vco = instance_name(text, "hutch", "vco")
    top = top_level({"vco": "vco_settle", "qgen": "qgen_settle", "mmd": "mmd_settle", "track": "track_settle"})
    common.write_whole(folder / "hutch_settle.spice", top)
    common.write_whole(folder / "track_settle.spice", comparator_view(text))
    vdd = setting.vdd
    table = " ".join(f"{value:.6f}" for value in preset.table_v)
    frequencies = " ".join(f"{value:.6e}" for value in preset.table_hz)
    bench = [
        f"vip vdd_ip 0 {vdd}",
        f"vbuf vdd_buf 0 {vdd}",
        "",
        "* reference through 50 ohm with 150 ps edges into a kit clock buffer",
        f"vref ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 150p 150p 4.85n 10n)",
        "rref ref_source ref_in 50",
        "xrefbuf ref_in 0 0 vdd_buf vdd_buf ref sky130_fd_sc_hd__clkbuf_2",
        "",
        hutch_instance(top),
        "",
        "* oscillator: the band's f(vtune) from the oscillator runs, read at vco_settle's control, which",
        "* carries the bank's lag and its load on vtune",
        f".model oscillator d_osc(cntl_array=[{table}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0"
        " rise_delay=1e-12 fall_delay=1e-12)",
        f"aoscillator xhutch.{vco}.control dclock oscillator",
        "",
        "* logic running at the band under the override, with the feedback divider and the divide-by-2 of ph0",
        *settle_logic_lines(setting, folder, fb_delay, preset.band, pump),
        "",
        "* settled state: filter at the preset, both detector flip-flops reset",
        *[line for line in preset_ic(text, lpf, pfd, "", dataclasses.replace(preset, bias_ic={}, vtune_move=0.0), vdd)
          if "outp" not in line and "ckd" not in line],
    ]
    bench = [*tuning.settle_params(folder, preset.table_v), *bench]
    control = [".options method=trap",
               *common.transient_control(name, ["v(ph0)", "v(xhutch.fbd)", "v(xhutch.refd)", "v(xhutch.vtune)"],
                                         f"tran 0.1n {stop:.6e}")]
    return write_deck(setting, folder, name, "HUTCH settling run, phase-domain oscillator and dividers", top,
                      [ROOT / "spice/behav/settle_views.spice", folder / "track_settle.spice", folder / "hutch_settle.spice"],
                      bench, control)


def settle_alignment(setting, folder, preset, fb_delay):
    """A short open-loop settling deck for its own first fb edge and ref's delay to the detector."""
    path = settle_deck(setting, folder, "settle_align", preset, 5e-9, False, 40e-9, fb_delay)
    started = time.time()
    (waves, cpu), = run_decks([path], 1)
    fb = edges_of(waves, "v(xhutch.fbd)", setting.vdd)
    refd = edges_of(waves, "v(xhutch.refd)", setting.vdd)
    fb = fb[fb > 0.5e-9]
    if len(fb) < 1 or len(refd) < 1:
        raise BenchError("no fb or ref edge in the settling run's alignment")
    log(f"settling alignment: first fb edge {fb[0] * 1e9:.3f} ns, CPU {cpu:.0f} s, wall {time.time() - started:.0f} s")
    aligned = dataclasses.replace(preset, first_fb_s=float(fb[0]), ref_to_detector_s=float(refd[0] - 5e-9))
    delay = reference_delay(aligned, PHASE_STEP)
    if delay < 0:
        raise BenchError(f"first fb edge of the settling run at {fb[0] * 1e9:.2f} ns is too early to align the reference")
    return delay, aligned


def settle_path(setting, folder, preset, fb_delay, stop=SETTLE_STOP):
    """The settling run's deck, and its stimulus and starting state for the models' run of it."""
    delay, aligned = settle_alignment(setting, folder, preset, fb_delay)
    start = model_start(preset, delay + aligned.ref_to_detector_s, aligned.first_fb_s, 0.0, stop)
    return settle_deck(setting, folder, "settle", preset, delay, True, stop, fb_delay), start


# Figures

def oscillator_period():
    return 1 / TARGET


def lock_point_of(params, vtune):
    """The pump's static offset at the preset vtune, from its table."""
    pump = params.get("pump") if isinstance(params.get("pump"), dict) else {}
    try:
        return float(np.interp(vtune, pump["offset_vc1_v"], pump["offset_table_s"]))
    except (KeyError, TypeError, ValueError):
        raise BenchError("the pump's runs gave no static offset table, which the lock point needs") from None


def phase_error(offsets, lock_point, cycles=100):
    """Detector offsets with the MASH phase removed, against the lock point; and the MASH's delay.

    The replica's alignment is fitted on the first cycles, which must end before any fraction step."""
    phase, delay = steps.mash_phase_fit(offsets, N_INT, FRACTION, oscillator_period(), cycles=cycles)
    base = lock_point - steps.mash_mean_phase(N_INT, FRACTION, oscillator_period(), delay)
    return offsets - phase[:len(offsets)] - base, delay


def loop_offsets(ref, fb, lock_point, step_at=None):
    """The loop's offset of each cycle against the lock point, from ref and fb edges at the detector,
    with the modulator's replica fitted on the cycles before step_at (the first 100 when None)."""
    ref, offsets = steps.detector_offsets(ref, fb)
    cycles = 100
    if step_at is not None:
        cycles = min(int(np.count_nonzero(ref[:len(offsets)] < step_at)), 100) - 1
    error, delay = phase_error(offsets, lock_point, cycles)
    return ref[:len(error)], error, delay


def step_of(error):
    """Step figures of a loop offset record from its first cycle on (benches/steps.py)."""
    return steps.step_figures(np.arange(len(error)) * steps.PERIOD, steps.smooth(error), float(error[0]))


def nearest_edge(edges, time, what):
    """Index of the edge nearest to time, which must lie within a nanosecond."""
    index = int(np.argmin(np.abs(np.asarray(edges) - time)))
    if abs(edges[index] - time) > 1e-9:
        raise BenchError(f"{what}: no reference edge of the models' run within 1 ns of {time * 1e9:.3f} ns")
    return index


def model_rise(run, ref_paired):
    """The rise of the oscillator's mean frequency over lock_sign's cycles in the models' run of the deck."""
    first = nearest_edge(run["ref_s"], ref_paired[1], "lock_sign")
    return model.frequency_rise(run["ref_s"], run["phase"], first, SIGN_EARLY, SIGN_LATE)


def deck_figures(setting, params, preset, waves, run, step_at):
    """Count, sign and power from the transistor deck, and the fraction step's transient.

    run is the models' run of the same stimulus, which gives lock_sign's expected rise."""
    vdd = setting.vdd
    figures = {}
    timeline, columns = waves
    ref = edges_of(waves, "v(xhutch.refd)", vdd)
    fb = edges_of(waves, "v(fb)", vdd)
    clock = edges_of(waves, "v(xhutch.ckd)", vdd)
    ph0 = edges_of(waves, "v(ph0)", vdd)
    ref_paired, fb_paired = steps.pair_edges(ref, fb)
    p_bits = [readout.column(columns, f"v(p{bit})") for bit in range(4)]
    ratios = steps.divider_ratios(timeline, p_bits, fb_paired, vdd / 2)

    # The first division runs from the deck's operating point, where only the clock's level sets the
    # divider's state (at ss it counts one period long), so the count takes the ten cycles after it.
    figures["lock_count_errors"] = steps.count_errors(ref_paired[1:], fb[fb > fb_paired[0]], clock, ratios[1:])
    log("lock_count_errors from the transistor deck's first ten cycles after the first (whole loop, schematic)")

    # The sign check's cycles also start after the first division, where the tank has been swinging
    # for 10 ns; its expected rise is the models' over the same cycles of the same stimulus.
    expected = model_rise(run, ref_paired)
    sign, rise = steps.lock_sign(ph0, ref_paired[1:], expected)
    figures["lock_sign"] = sign
    log(f"lock_sign from the transistor deck: the oscillator's mean frequency rose {rise / 1e6:+.3f} MHz from "
        f"cycles {SIGN_EARLY[0]}-{SIGN_EARLY[1]} to {SIGN_LATE[0]}-{SIGN_LATE[1]}, against {expected / 1e6:+.3f} MHz "
        f"in the models' run of the same stimulus ({100 * rise / expected:.0f}% of the models' rise)")

    first, last = POWER_CYCLES
    if ref_paired.size <= last:
        raise BenchError(f"the deck holds {ref_paired.size} reference cycles, fewer than the power window's {last}")
    figures["power_mw"] = readout.power_mw(timeline, readout.column(columns, "i(vip)"), vdd,
                                           ref_paired[first - 1], ref_paired[last - 1])
    log(f"power_mw from cycles {first} to {last} of the transistor deck (whole loop, schematic)")

    # fraction step: transient detector offset and the flag, for the record
    _, offsets = steps.detector_offsets(ref, edges_of(waves, "v(xhutch.fbd)", vdd))
    after = ref_paired[:len(offsets)] > step_at
    if np.any(after):
        peak = float(np.max(np.abs(offsets[after])))
        flagged = bool(np.max(readout.column(columns, "v(wide)")[timeline > step_at]) > vdd / 2)
        log(f"fraction step at {step_at * 1e9:.0f} ns: largest detector offset {peak * 1e9:.2f} ns, "
            f"wide-pulse flag {'raised' if flagged else 'stayed low'}")
    return figures


def settle_figures(setting, params, preset, waves):
    """Lock figures of the settling run, its output phase taken from the oscillator's phase at each ref edge."""
    vdd = setting.vdd
    ref = edges_of(waves, "v(xhutch.refd)", vdd)
    ph0 = edges_of(waves, "v(ph0)", vdd)
    ref = ref[(ref > ph0[0]) & (ref < ph0[-1])]
    errors = steps.output_phase_error(ph0, ref, TARGET, 2)
    figures = {"lock_pe_ps": steps.lock_pe_from_phase(errors, steps.LOCK_CYCLES)}
    log("lock_pe_ps from the settling run: the behavioural oscillator's phase at each reference edge, halved "
        "for ph0 (oscillator and dividers behavioural and fitted at the corner, detector, pump, filter and bias "
        "schematic)")
    fb = edges_of(waves, "v(xhutch.fbd)", vdd)
    _, offsets = steps.detector_offsets(edges_of(waves, "v(xhutch.refd)", vdd), fb)
    lock_point = lock_point_of(params, preset.vtune)
    phase, delay = steps.mash_phase_fit(offsets, N_INT, FRACTION, oscillator_period())
    base = lock_point - steps.mash_mean_phase(N_INT, FRACTION, oscillator_period(), delay)
    figures["lock_offset_ps"] = 1e12 * steps.lock_offset(offsets, phase[:len(offsets)], base)
    log(f"lock_offset_ps from the settling run: mean detector offset over its last {steps.LOCK_CYCLES} cycles, "
        f"the modulator's phase removed, against the lock point ({lock_point * 1e12:.1f} ps of static offset "
        f"at {preset.vtune:.3f} V)")
    return figures


# The models against the transistors

def model_params(setting, folder, preset, params):
    """The models' parameter file in the run folder, fitted from this corner's block runs."""
    fitted = model.fit_params(setting.vdd, dataclasses.asdict(preset), {"pump": params["pump"], "filter": params["filter"]},
                              params["divider"], params["bias"], params["sense"], params["tuning"])
    write_json(folder / "model_params.json", fitted)
    path = folder / "model_params.txt"
    common.write_whole(path, model.params_text(fitted, f"the real-number models' parameters at {setting.corner}, "
                                                       "written by benches/loop.py from the block runs in this folder"))
    return path


def model_runs(folder, params_path, starts):
    """The models' runs of each named stimulus, side by side in Icarus."""
    started = time.time()
    vvp = model.compile_step(folder)
    with ThreadPoolExecutor(len(starts)) as pool:
        futures = {name: pool.submit(model.run_step, folder, vvp, f"model_{name}", params_path, start)
                   for name, start in starts.items()}
        runs = {name: future.result() for name, future in futures.items()}
    log(f"models' runs of {', '.join(starts)}: wall {time.time() - started:.1f} s")
    return runs


def compare_steps(setting, params, preset, deck_waves, settle_waves, runs, step_at):
    """model_phase_err_pct and model_freq_err_pct against the deck, model_undershoot_pct against the
    settling run, as the plan defines them; and the records for the comparison plot."""
    vdd = setting.vdd
    lock_point = lock_point_of(params, preset.vtune)
    figures, records = {}, {}
    deck, settle = runs["deck"], runs["settle"]

    # the phase step: the loop's offsets over the 50 cycles from the first
    ref, error, delay = loop_offsets(edges_of(deck_waves, "v(xhutch.refd)", vdd), edges_of(deck_waves, "v(xhutch.fbd)", vdd),
                                     lock_point, step_at)
    model_ref, model_error, model_delay = loop_offsets(deck["ref_s"], deck["fb_s"], lock_point, step_at)
    # At ff the deck's first reference edge comes before its first fb edge and is not paired, while the
    # models pair it, so the models' record is cut to start at the deck's first cycle.
    first = nearest_edge(model_ref, ref[0], "phase step")
    model_ref, model_error = model_ref[first:], model_error[first:]
    figures["model_phase_err_pct"] = model.phase_step_error_pct(model_error, error)
    size = float(np.mean(error[:model.WINDOW_CYCLES]))
    log(f"model_phase_err_pct: the loop's offset over cycles 1 to {model.COMPARE_CYCLES} after the phase step of "
        f"{size * 1e12:.0f} ps, four-cycle means of the models' run against the transistor deck (modulator replica "
        f"{model_delay} and {delay} cycle(s) late)")
    records["phase"] = (ref, error, model_ref, model_error)
    gaps = steps.window_gaps(error, model_error, GAP_WINDOWS)
    log("loop offset, transistor deck less the models' run, by window: " + ", ".join(
        f"cycles {start}-{stop} {gap * 1e12:+.1f} ps" for (start, stop), gap in gaps.items()))

    # the fraction step: four-cycle mean frequencies over the 50 cycles after it
    ph0 = edges_of(deck_waves, "v(ph0)", vdd)
    ref = edges_of(deck_waves, "v(xhutch.refd)", vdd)
    ref = ref[ref <= ph0[-1]]
    first = int(np.searchsorted(ref, step_at))
    windows = min(model.COMPARE_CYCLES // model.WINDOW_CYCLES, (ref.size - 1 - first) // model.WINDOW_CYCLES)
    if windows < 10:
        raise BenchError(f"the deck holds {windows} four-cycle windows after the fraction step, ten needed")
    starts = first + model.WINDOW_CYCLES * np.arange(windows)
    measured = model.edge_window_frequency(ph0, ref, starts)
    model_first = nearest_edge(deck["ref_s"], ref[first], "fraction step")
    modelled = model.phase_window_frequency(deck["ref_s"], deck["phase"], model_first + starts - first)
    step_hz = (fraction_target(preset) - FRACTION) / 65536 * REFERENCE
    figures["model_freq_err_pct"] = model.freq_step_error_pct(modelled, measured, step_hz)
    log(f"model_freq_err_pct: the oscillator's mean frequency over {windows} four-cycle windows after the fraction "
        f"step of {step_hz / 1e6:+.2f} MHz at {step_at * 1e9:.0f} ns, the models' run against the transistor deck")
    records["frequency"] = (ref[starts], measured, modelled, step_hz)

    # damping: the first undershoot of the settling run and of the models' run of it
    ref, error, _ = loop_offsets(edges_of(settle_waves, "v(xhutch.refd)", vdd), edges_of(settle_waves, "v(xhutch.fbd)", vdd),
                                 lock_point)
    model_ref, model_error, _ = loop_offsets(settle["ref_s"], settle["fb_s"], lock_point)
    first = nearest_edge(model_ref, ref[0], "settling run")
    model_ref, model_error = model_ref[first:], model_error[first:]
    found, modelled = step_of(error), step_of(model_error)
    figures["model_undershoot_pct"] = model.undershoot_error_pct(modelled, found)
    log(f"model_undershoot_pct: first undershoot {100 * modelled['undershoot']:.1f}% of the step at "
        f"{modelled['undershoot_s'] * 1e9:.0f} ns in the models' run, {100 * found['undershoot']:.1f}% at "
        f"{found['undershoot_s'] * 1e9:.0f} ns in the settling run; inside 35% after "
        f"{modelled['settle_s'] * 1e9:.0f} and {found['settle_s'] * 1e9:.0f} ns")
    records["settle"] = (ref, error, model_ref, model_error)
    return figures, records


def write_records(folder, records):
    """The comparison's records as JSON in the run folder, for doc/plots/step_compare.png."""
    write_json(folder / "step_compare.json", {name: [np.asarray(item).tolist() if not np.isscalar(item) else item
                                                     for item in value] for name, value in records.items()})


# Block runs, preset and the two runs

def pump_runs(setting, params):
    """Pump and filter with the flag thresholds, and the sampling switch's times from the spur run at
    the window's centre, as the models need them."""
    from benches import pump
    found, fitted = pump.measure(setting, params, whole_window=False, flags=True, spur=True)
    return fitted


def divider_delay(setting, folder):
    from benches import divider
    return divider.measure(setting, folder, TARGET)


def side_runs(setting, folder, params):
    """The pump and filter, divider and bias, and sense runs side by side, their results put in params."""
    from benches import sense

    with ThreadPoolExecutor(3) as pool:
        pump = pool.submit(timed, "pump and filter runs", pump_runs, setting, params)
        divider = pool.submit(timed, "divider and bias runs", divider_bias, setting, folder)
        thresholds = pool.submit(timed, "sense run", sense.measure, setting, folder)
        params.update(pump.result())
        params["divider"], params["bias"] = divider.result()
        params["sense"] = thresholds.result()


def write_blocks(folder, preset, params):
    write_json(folder / "oscillator.json", dataclasses.asdict(preset))
    write_json(folder / "pump.json", {"pump": params["pump"], "filter": params["filter"]})
    write_json(folder / "divider.json", params["divider"])
    write_json(folder / "bias.json", params["bias"])
    write_json(folder / "sense.json", params["sense"])


def lowered(function, *args):
    """function(*args) in a thread of its own, SIDE_NICENESS below the caller in the scheduler. On Linux a
    nice value belongs to a thread, and the threads and ngspice runs that it starts inherit it."""
    def body():
        os.setpriority(os.PRIO_PROCESS, 0, os.getpriority(os.PRIO_PROCESS, 0) + SIDE_NICENESS)
        return function(*args)

    with ThreadPoolExecutor(1) as pool:
        return pool.submit(body).result()


def block_runs(setting, folder, params):
    """The oscillator runs, and beside them the pump and filter, divider and bias, and sense runs, each
    written to the run folder."""
    with ThreadPoolExecutor(2) as pool:
        oscillator = pool.submit(timed, "oscillator runs", oscillator_runs, setting, folder)
        side = pool.submit(lowered, side_runs, setting, folder, params)
        _, whole = oscillator.result()
        preset = timed("the table's wide runs", whole)
        side.result()
    write_blocks(folder, preset, params)
    return preset


def dynamic_runs(setting, folder, preset, params, drift=False):
    """The runs that fit the models' dynamics at the preset, side by side: the detector, pump and filter
    under the loop's own pulses (R3 and the sampling switch's charge, in place of the filter's AC value
    of R3), and the oscillator's response to a vtune step (the bank's lag, in tuning.json, which the
    settling run's oscillator reads too). With drift, the open deck from the deck's start runs beside them."""
    from benches import pulses, tuning

    with ThreadPoolExecutor(3) as pool:
        pulsed = pool.submit(timed, "pulse run", pulses.measure, setting, folder / "pulses", preset.vtune,
                             {"pump": params["pump"], "filter": params["filter"], "load_f": preset.load_f,
                              "still_load_f": preset.still_load_f})
        stepped = pool.submit(timed, "vtune step runs", tuning.measure, setting, folder, preset)
        opened = pool.submit(open_drift, setting, folder, preset) if drift else None
        entries, _ = pulsed.result()
        params["tuning"] = stepped.result()
        if opened:
            opened.result()
    params["filter"] = params["filter"] | entries["filter"]
    write_json(folder / "pump.json", {"pump": params["pump"], "filter": params["filter"]})


def divider_bias(setting, folder):
    return divider_delay(setting, folder), bias_start(setting, folder)


def timed(name, function, *args):
    started = time.time()
    result = function(*args)
    log(f"{name}: wall {time.time() - started:.0f} s")
    return result


def measure(setting, params):
    folder = setting.folder("loop")
    started = time.time()

    def run(path, label):
        begun = time.time()
        (waves, cpu), = run_decks([path], 1)
        log(f"{label}: CPU {cpu:.0f} s, wall {time.time() - begun:.0f} s")
        return waves

    # The bench's longest path is the oscillator runs near the preset, the alignment and the deck, which
    # follow each other at once. The table's wide runs, the other block runs and the dynamic runs sit below
    # them in the scheduler. The settling run waits for the dynamic runs, since its oscillator carries the
    # bank's lag, and is the shorter branch.
    def deck_branch():
        aligned = alignment(setting, folder, oscillator.result()[0])
        path = transistor_deck(setting, folder, aligned)
        return aligned, path, run(path, f"transistor deck {DECK_STOP * 1e6:.1f} us")

    def settle_branch():
        preset = timed("the table's wide runs", oscillator.result()[1])
        side.result()
        write_blocks(folder, preset, params)
        lowered(dynamic_runs, setting, folder, preset, params, True)
        path, start = settle_path(setting, folder, preset, params["divider"]["fb_delay_s"])
        return preset, start, run(path, f"settling run {SETTLE_STOP * 1e6:.1f} us")

    with ThreadPoolExecutor(4) as pool:
        oscillator = pool.submit(timed, "oscillator runs", oscillator_runs, setting, folder)
        side = pool.submit(lowered, side_runs, setting, folder, params)
        decked = pool.submit(deck_branch)
        settled = pool.submit(settle_branch)
        whole, settle_start, settle_waves = settled.result()
        aligned, deck, deck_waves = decked.result()
    preset = dataclasses.replace(aligned, table_v=whole.table_v, table_hz=whole.table_hz)
    write_json(folder / "preset.json", dataclasses.asdict(preset))
    write_json(folder / "model_starts.json", {"deck": deck_start(preset, step_time(deck, preset)), "settle": settle_start})
    figures = figures_of(setting, folder, params, preset, deck_waves, settle_waves)
    log(f"loop at {setting.corner}: wall {time.time() - started:.0f} s")
    return figures


def figures_of(setting, folder, params, preset, deck_waves, settle_waves):
    """Every figure of the bench from its two runs and the models' runs of their stimulus.

    A part that fails leaves the others' figures and fails the bench."""
    figures = {}
    failures = []
    runs = None
    try:
        starts = json.loads((folder / "model_starts.json").read_text())
        step_at = float(starts["deck"]["step_s"])
        runs = model_runs(folder, model_params(setting, folder, preset, params), starts)
    except (BenchError, OSError, ValueError, KeyError, TypeError) as error:
        failures.append(f"models: {error}")
    parts = [(settle_figures, (settle_waves,)), (drift_figures, (folder,))]
    if runs:
        parts += [(deck_figures, (deck_waves, runs["deck"], step_at)),
                  (compare, (deck_waves, settle_waves, runs, folder, step_at))]
    for function, waves in parts:
        try:
            figures |= function(setting, params, preset, *waves)
        except (BenchError, readout.MeasureError, OSError) as error:
            failures.append(f"{function.__name__}: {error}")
    if failures:
        failure = BenchError("; ".join(failures))
        failure.figures = figures
        raise failure
    return figures


def compare(setting, params, preset, deck_waves, settle_waves, runs, folder, step_at):
    figures, records = compare_steps(setting, params, preset, deck_waves, settle_waves, runs, step_at)
    write_records(folder, records)
    return figures


def again(setting, folder):
    """The figures again from a loop run folder's block-run files and saved waves, with the models run anew."""
    folder = Path(folder)
    try:
        preset = Preset(**json.loads((folder / "preset.json").read_text()))
        params = {"vdd": setting.vdd, **json.loads((folder / "pump.json").read_text()),
                  "divider": json.loads((folder / "divider.json").read_text()),
                  "bias": json.loads((folder / "bias.json").read_text()),
                  "sense": json.loads((folder / "sense.json").read_text()),
                  "tuning": json.loads((folder / "tuning.json").read_text())["oscillator"]}
        waves = [readout.read_wrdata(folder / f"{name}.dat") for name in ("deck", "settle")]
    except (OSError, ValueError, TypeError, KeyError, readout.MeasureError) as error:
        raise BenchError(f"{folder} does not hold a whole loop run: {error}") from None
    return figures_of(setting, folder, params, preset, *waves)


# Whole transistor run, outside CI

def long_run(setting, params):
    """One whole transistor deck: 2.0 us of settling from the 300 ps lead, then the fraction step and 1.5 us more."""
    folder = setting.folder("loop_long")
    preset = block_runs(setting, folder, params)
    dynamic_runs(setting, folder, preset, params)
    preset = alignment(setting, folder, preset)
    stop = LONG_SETTLE_STOP + LONG_STEP
    path = transistor_deck(setting, folder, preset, "deck_long", stop, LONG_SETTLE_STOP)
    started = time.time()
    (waves, cpu), = run_decks([path], 1)
    log(f"whole transistor deck {stop * 1e6:.1f} us: CPU {cpu:.0f} s, wall {time.time() - started:.0f} s")
    step_at = step_time(path, preset)
    runs = model_runs(folder, model_params(setting, folder, preset, params), {"deck": deck_start(preset, step_at, stop)})
    vdd = setting.vdd
    figures = deck_figures(setting, params, preset, waves, runs["deck"], step_at)

    # lock figures at 2.0 us, before the step
    timeline, columns = waves
    early = timeline <= LONG_SETTLE_STOP
    figures["long_lock_pe_ps"] = readout.lock_pe_ps(timeline[early], readout.column(columns, "v(ph0)")[early],
                                                     TARGET / 2, vdd / 2, steps.LOCK_CYCLES * steps.PERIOD)
    ref, offsets = steps.detector_offsets(edges_of(waves, "v(xhutch.refd)", vdd), edges_of(waves, "v(xhutch.fbd)", vdd))
    error, _ = phase_error(offsets, lock_point_of(params, preset.vtune))
    before = error[ref[:len(error)] < LONG_SETTLE_STOP]
    figures["long_lock_offset_ps"] = 1e12 * abs(float(np.mean(before[-steps.LOCK_CYCLES:])))

    # both steps' responses
    try:
        found = steps.step_figures(ref[:len(before)], steps.smooth(before), float(np.mean(before[:steps.FIRST_CYCLES])), ref[0])
        log(f"phase step, whole transistor deck: inside 35% after {found['settle_s'] * 1e9:.0f} ns, "
            f"undershoot {100 * found['undershoot']:.1f}% at {found['undershoot_s'] * 1e9:.0f} ns")
    except readout.MeasureError as failure:
        log(f"phase step: no step figures ({failure})")
    ph0 = edges_of(waves, "v(ph0)", vdd)
    inner = ref[(ref > ph0[0]) & (ref < ph0[-1])]
    frequency = steps.cycle_frequency(ph0, inner)
    target = (N_INT + fraction_target(preset) / 65536) * REFERENCE
    try:
        found = steps.step_figures(inner[:-1], steps.smooth(target - frequency), target - TARGET, step_at)
        log(f"fraction step, whole transistor deck: inside 35% after {found['settle_s'] * 1e9:.0f} ns, "
            f"undershoot {100 * found['undershoot']:.1f}% at {found['undershoot_s'] * 1e9:.0f} ns")
    except readout.MeasureError as failure:
        log(f"fraction step: no step figures ({failure})")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--long", action="store_true",
                        help="one whole transistor deck of 3.5 us, the fraction step at 2.0 us, outside CI")
    parser.add_argument("--again", metavar="FOLDER",
                        help="the figures again from a loop run folder, the models run anew (no ngspice run)")
    parser.add_argument("--blocks", action="store_true",
                        help="the blocks bench: every leaf cell's rows and the loop's rows from the models fitted here")
    args = parser.parse_args()
    if args.blocks:
        from benches import blocks

        figures, code = blocks.run(common.setting("blocks"))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return code
    setting = common.setting("loop_long" if args.long else "loop")
    params = {"corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp}
    started = time.time()
    figures = {}
    code = 0
    try:
        if args.again:
            figures = again(setting, args.again)
        else:
            figures = long_run(setting, params) if args.long else measure(setting, params)
    except (BenchError, readout.MeasureError) as failure:
        figures = getattr(failure, "figures", figures)
        print(f"loop bench failed at {setting.corner}: {failure}", file=sys.stderr)
        code = 1
    log(f"loop bench at {setting.corner}: wall {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return code


if __name__ == "__main__":
    sys.exit(main())
