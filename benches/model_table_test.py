import numpy as np
import pytest

from benches import model
from benches.model_test import params

GRID = [0.3, 0.8, 1.2]


def flat_topped():
    """Band 3 rises 50 MHz/V to 2.45 GHz at 1.2 V, where the table ends; extended it would reach 2.47 GHz at vdd."""
    found = params()
    found["oscillator"]["vtune_v"] = GRID
    found["oscillator"]["freq_hz"] = [[2.43e9 - 26e6 * (code - 3) + 50e6 * (v - 0.8) for v in GRID] for code in range(16)]
    return found


@pytest.mark.parametrize("target_hz, locks", [(2.44e9, True), (2.46e9, False)])
def test_no_lock_above_a_flat_top(tmp_path, target_hz, locks):
    path = tmp_path / "params.txt"
    path.write_text(model.params_text(flat_topped()))
    vvp = model.compile_step(tmp_path)
    fraction = round((target_hz / model.REF_HZ - 24) * 65536)
    found = model.run_step(tmp_path, vvp, "flat", path, {
        "band": 3, "frac": fraction, "lpf_start_v": 1.0, "ref_first_s": 0.3e-9, "fb_first_s": 0.6e-9,
        "fb_excess_s": 0.0, "p_delay_s": 2.8e-9, "stop_s": 4.0e-6, "bias_settled": True})
    late = found["ref_s"] > 3.0e-6
    frequency = np.diff(found["phase"][late]).sum() / np.diff(found["ref_s"][late]).sum()
    if locks:
        assert frequency == pytest.approx((24 + fraction / 65536) * model.REF_HZ, abs=0.2e6)
        assert found["vtune_v"][-1] == pytest.approx(1.0, abs=0.05)
    else:
        assert frequency == pytest.approx(2.45e9, abs=1e3)
        assert found["vtune_v"][-1] > 1.75
