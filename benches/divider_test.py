import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider  # noqa: E402
from benches.common import BenchError  # noqa: E402

VDD = 1.8
PERIOD = 408e-12
FIRST_CK = 0.3e-9
HOPS = (110e-12, 130e-12, 130e-12, 105e-12)
DELAY = sum(HOPS)
HIGH = 8 * PERIOD + 15e-12
RATIOS = (23, 24, 25, 26, 23, 26, 24, 25)


# Synthetic divider

def pulses(time, rises, width, edge=20e-12):
    points = [(-1.0, 0.0)]
    for rise in sorted(rises):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (rise + width - edge / 2, VDD),
                   (rise + width + edge / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def divider_waves(ratios=RATIOS, start=2):
    """ck, the three inner clocks and fb of a chain whose fb comes DELAY after the ck edge ending each division.

    The inner clocks also rise between the division ends, as the real cells do, so the trace must
    pick the right edge at every stage.
    """
    ends = start + np.cumsum([0, *ratios])
    count = ends[-1] + 6
    time = np.arange(0, FIRST_CK + count * PERIOD, 1e-12)
    ck = FIRST_CK + PERIOD * np.arange(count)
    between = ck[ends[:-1] + 5]
    waves = {
        "v(ck)": pulses(time, ck, PERIOD / 2),
        "v(xmmd.clock1)": pulses(time, ck + HOPS[0], PERIOD / 2),
        "v(xmmd.clock2)": pulses(time, np.concatenate([ck[ends], between]) + sum(HOPS[:2]), 2 * PERIOD),
        "v(xmmd.clock3)": pulses(time, np.concatenate([ck[ends], between]) + sum(HOPS[:3]), 2 * PERIOD),
        "v(fb)": pulses(time, ck[ends] + DELAY, HIGH),
    }
    return time, waves


# Delay, high time and ratios

def test_known_delay_high_time_and_ratios():
    assert DELAY > PERIOD
    time, waves = divider_waves()
    found = divider.figures(time, waves, VDD, RATIOS)
    assert found["fb_delay_s"] == pytest.approx(DELAY, abs=1e-12)
    assert found["fb_delay_spread_s"] < 1e-12
    assert found["fb_high_s"] == pytest.approx(HIGH, abs=1e-12)
    assert found["ratios"] == list(RATIOS)


def test_latest_ck_edge_is_not_the_ending_one():
    time, waves = divider_waves()
    ck = divider.crossings(time, waves["v(ck)"], VDD / 2)
    fb = divider.crossings(time, waves["v(fb)"], VDD / 2)
    naive = fb - ck[np.searchsorted(ck, fb) - 1]
    assert np.all(np.abs(naive - DELAY) > 300e-12)


def test_wrong_ratio_raises():
    time, waves = divider_waves()
    wrong = list(RATIOS)
    wrong[3] = 25
    with pytest.raises(BenchError, match="counted"):
        divider.figures(time, waves, VDD, wrong)


def test_too_few_edges_raises():
    time, waves = divider_waves(RATIOS[:5])
    with pytest.raises(BenchError, match="fb rising edges"):
        divider.figures(time, waves, VDD, RATIOS)


def test_swapped_edge_direction_gives_another_delay():
    time, waves = divider_waves()
    chain = [divider.crossings(time, waves[name], VDD / 2) for name in divider.STAGES]
    falls = divider.crossings(time, waves["v(fb)"], VDD / 2, rising=False)
    rising, _, _ = divider.division_timing(chain, falls)
    chain[0] = divider.crossings(time, waves["v(ck)"], VDD / 2, rising=False)
    falling, _, _ = divider.division_timing(chain, falls)
    assert np.mean(rising) == pytest.approx(DELAY, abs=1e-12)
    assert abs(np.mean(falling) - DELAY) > 150e-12


def test_fb_edge_with_no_earlier_clock_raises():
    with pytest.raises(BenchError, match="no earlier edge"):
        divider.ending_edges([np.array([1e-9, 2e-9]), np.array([0.5e-9, 1.5e-9])])


# p schedule

def test_p_switches_follow_the_fb_edges():
    switches = divider.p_switches(10e-9, PERIOD, (23, 24, 25))
    assert switches == pytest.approx([10e-9 + 2.8e-9, 10e-9 + 24 * PERIOD + 2.8e-9])


def test_p_sources_hold_then_step():
    lines = divider.p_sources((23, 24), [10e-9], VDD)
    levels = {line.split()[0]: [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[1::2]]
              for line in lines}
    assert levels["vp3"] == [0.0, 0.0, VDD]
    assert levels["vp0"] == [VDD, VDD, 0.0]
