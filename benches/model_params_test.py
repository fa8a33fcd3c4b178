import pytest

from benches import model
from benches.common import BenchError


def test_text_reads_back_as_written():
    text = "# a note\nvdd 1.8\noscillator.vtune_v.0 0.3\noscillator.vtune_v.1 1.8\n" \
           "oscillator.freq_hz.0.0 2.4e9\noscillator.freq_hz.0.1 2.5e9\npump.icp_up_a 1e-4\n"
    params = model.params_from_text(text)
    assert params == {"vdd": 1.8, "oscillator": {"vtune_v": [0.3, 1.8], "freq_hz": [[2.4e9, 2.5e9]]},
                      "pump": {"icp_up_a": 1e-4}}


def test_list_order_follows_the_index():
    params = model.params_from_text("grid.1 2\ngrid.0 1\n")
    assert params["grid"] == [1.0, 2.0]


@pytest.mark.parametrize("text", ["vdd\n", "vdd 1.8 volts\n", "vdd one\n", "vdd 1.8\nvdd 1.9\n",
                                  "grid.0 1\ngrid.2 3\n", "pump 1\npump.icp 2\n"])
def test_garbled_text_fails(text):
    with pytest.raises(BenchError):
        model.params_from_text(text)
