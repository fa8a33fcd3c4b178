#!/usr/bin/env python3
"""Model header for one corner of signoff/hutch.limits.toml, for block runs outside signoff."""
import os
import sys
import tomllib
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Crossing corners for design runs, outside the specification's three. The first two keep the
# process's own resistor and capacitor pairing, the last two cross it at the process's own supply
# and temperature.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_low_rc", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_high_rc", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]

# The static phase error's own crossings: with the locked corners, ss_cold and ff_hot, every end of the
# supply and temperature ranges with typical, slow and fast transistors, each process with its own
# resistor and capacitor corner. The detector and pump's balance moves with temperature, and leakage
# into C1 grows when hot.
STATIC_CROSSINGS = [
    {"name": "tt_hot_low", "process": "tt", "vdd": 1.71, "temp": 125},
    {"name": "tt_hot_high", "process": "tt", "vdd": 1.89, "temp": 125},
    {"name": "tt_cold_low", "process": "tt", "vdd": 1.71, "temp": -40},
    {"name": "tt_cold_high", "process": "tt", "vdd": 1.89, "temp": -40},
    {"name": "ff_hot_high", "process": "ff", "vdd": 1.89, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_cold_low", "process": "ff", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ss_hot_high", "process": "ss", "vdd": 1.89, "temp": 125, "res": "high", "cap": "high"},
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]


def header(corner):
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    nominal = {"typical": "nom"}
    lines = [
        f"* {corner['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{nominal.get(res, res)}.spice",
        f"continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    for name in files:
        path = COMBINED / name
        if not path.exists():
            raise SystemExit(f"corner {corner['name']}: missing {path}")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def corners():
    """Locked corners first, then the crossing corners, by name."""
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/hutch.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"] + CROSSINGS + STATIC_CROSSINGS}


def main():
    known = corners()
    name = sys.argv[1]
    if name not in known:
        raise SystemExit(f"no corner {name} in signoff/hutch.limits.toml or the crossing corners")
    sys.stdout.write(header(known[name]))


if __name__ == "__main__":
    main()
