#!/usr/bin/env python3
"""Loop gain at 2.45 GHz from the corner's pump and filter on transistors, the oscillator at its design gain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import common, pump  # noqa: E402
from budget import loop as linear  # noqa: E402

TARGET_HZ = 2.45e9
REFERENCE_HZ = 100e6
# The specification's fine-tuning gain. The bench runs no oscillator, so this is a design value.
KVCO_HZ_V = 50e6
# fb lags that give the up current, and their negatives the down current
OFFSETS = (pump.NEAR, pump.FAR)


# Figures

def loop_of(found, kvco=KVCO_HZ_V, target=TARGET_HZ, reference=REFERENCE_HZ):
    """The linear loop from the pump currents, the fitted filter and the sample times."""
    if not (kvco > 0 and target > 0 and reference > 0):
        raise common.BenchError(f"gain {kvco}, target {target} and reference {reference} must be positive")
    try:
        return linear.loop_from(found, found, kvco, target / reference, reference)
    except linear.LoopError as error:
        raise common.BenchError(f"pump and filter figures: {error}") from None


def gain_figures(model):
    """Unity-gain frequency and phase margin of the sampled loop, and of the loop with the switch held closed."""
    try:
        unity, margin = linear.crossover(lambda freq: linear.sampled_gain(model, freq))
        held_unity, held_margin = linear.crossover(lambda freq: linear.continuous_gain(model, freq))
    except linear.LoopError as error:
        raise common.BenchError(f"loop gain: {error}") from None
    return {"bw_mhz": unity / 1e6, "pm_deg": margin, "held_bw_mhz": held_unity / 1e6, "held_pm_deg": held_margin}


# Decks

def static_deck(setting, folder):
    """Detector and pump with vc1 held at the window's centre, fb lagging and leading."""
    return pump.static_deck(setting, folder, static_cases())


def static_cases():
    return [(pump.CENTRE, offset) for offset in static_offsets()]


def static_offsets():
    return [sign * offset for offset in OFFSETS for sign in (-1, 1)]


def charges_of(setting, folder):
    """{fb's lag at the detector: charge of the cycle} of the static run."""
    try:
        records = pump.static_records(folder, static_cases(), setting.vdd / 2)
    except ValueError as failure:
        raise common.BenchError(f"static run: {failure}") from None
    return dict(records.values())


def analyse(setting, folder):
    """The loop's figures from the decks' tables in folder."""
    try:
        up, down = pump.pump_currents(charges_of(setting, folder))
        fitted = pump.filter_fit(folder)
        sample = pump.spur_results(setting, folder, {}, [pump.WINDOW.index(pump.CENTRE)])["sample"]
    except ValueError as failure:
        raise common.BenchError(f"pump and filter: {failure}") from failure
    model = loop_of({"icp_up_a": up, "icp_dn_a": down, **fitted, **sample})
    result = gain_figures(model)
    result |= {"icp_up_ua": up * 1e6, "icp_dn_ua": down * 1e6, "r1_kohm": model.r1 / 1e3, "c1_pf": model.c1 * 1e12,
               "c2_pf": model.c2 * 1e12, "r3_kohm": model.r3 / 1e3, "c3_pf": model.c3 * 1e12,
               "sample_start_ns": model.sample_start * 1e9, "sample_stop_ns": model.sample_stop * 1e9}
    return result


def measure(setting):
    folder = setting.folder("loopgain")
    centre = pump.WINDOW.index(pump.CENTRE)
    cpu = common.ngspice_all([static_deck(setting, folder), pump.filter_deck(setting, folder)],
                             [pump.static_outputs(static_cases()), ["filter_ac.txt"]])

    # The spur deck gives the sample switch's times. It starts at the detector's zero-charge offset, as
    # in the loop bench, because with fb's edges on ref's the run ends at 80 ns with too small a step.
    try:
        near = sorted(charges_of(setting, folder).items(), key=lambda item: abs(item[0]))[:2]
        offset = pump.zero_offset(*zip(*near))
    except ValueError as failure:
        raise common.BenchError(f"pump: {failure}") from failure
    spur = pump.spur_deck(setting, folder, centre, pump.CENTRE, offset)
    cpu.append(common.ngspice(spur, [f"spur_{centre}.txt"]))
    common.log(f"CPU {sum(cpu):.0f} s (static {cpu[0]:.0f} s, filter {cpu[1]:.0f} s, spur {cpu[2]:.0f} s)")
    return analyse(setting, folder)


def main():
    setting = common.setting("loopgain")
    try:
        result = measure(setting)
    except common.BenchError as failure:
        print(f"loop gain bench failed at {setting.corner}: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
