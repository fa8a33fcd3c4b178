import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sense_measure  # noqa: E402
from sense_measure import MeasureError  # noqa: E402

VDD = 1.8
PWL = ([0, 2e-6, 3e-6, sense_measure.RAMP_START, sense_measure.RAMP_TOP, sense_measure.RAMP_END, 57e-6],
       [0.85, 0.85, 0, 0, 1.2, 0, 0])


def sense_record(on=0.45, off=0.27, low=0.75, high=0.95, en_rise=sense_measure.EN_RISE):
    time = np.linspace(0, 57e-6, 57001)
    vtune = np.interp(time, *PWL)
    tail = np.zeros_like(time)
    state = False
    for index, level in enumerate(vtune):
        state = level > (off if state else on)
        tail[index] = VDD * state
    vtok = VDD * ((vtune > low) & (vtune < high))
    tail[time < en_rise] = 0
    vtok[time < en_rise] = 0
    return {"time": time, "v(vtune)": vtune, "v(tail_en)": tail, "v(vtok)": vtok}


def test_threshold_reads_vtune_at_the_edge():
    time = np.linspace(0, 10, 1001)
    vtune = 0.1 * time
    output = np.where(time > 4.0, VDD, 0.0)
    assert sense_measure.threshold(time, vtune, output, VDD / 2, +1, 0, 10) == pytest.approx(0.4, abs=0.002)
    with pytest.raises(MeasureError):
        sense_measure.threshold(time, vtune, output, VDD / 2, -1, 0, 10)
    chatter = np.where((time > 4.0) & ((time < 5) | (time > 6)), VDD, 0.0)
    with pytest.raises(MeasureError):
        sense_measure.threshold(time, vtune, chatter, VDD / 2, +1, 0, 10)


@pytest.mark.parametrize("on, off, low, high", [(0.45, 0.27, 0.75, 0.95), (0.40, 0.32, 0.70, 1.00)])
def test_sense_thresholds_known_records(on, off, low, high):
    figures = sense_measure.sense_thresholds(sense_record(on, off, low, high), VDD)
    assert figures["tail_on_v"] == pytest.approx(on, abs=0.002)
    assert figures["tail_off_v"] == pytest.approx(off, abs=0.002)
    assert figures["vtok_low_v"] == pytest.approx(low, abs=0.002)
    assert figures["vtok_high_v"] == pytest.approx(high, abs=0.002)


def test_delay_cancels_in_the_window_edges():
    record = sense_record()
    shift = 200
    record["v(vtok)"] = np.concatenate([np.zeros(shift), record["v(vtok)"][:-shift]])
    figures = sense_measure.sense_thresholds(record, VDD)
    assert figures["vtok_low_up_v"] > 0.75 > figures["vtok_low_down_v"]
    assert figures["vtok_low_v"] == pytest.approx(0.75, abs=0.002)


def test_sense_thresholds_fail():
    with pytest.raises(MeasureError):
        sense_measure.sense_thresholds(sense_record(on=0.40, off=0.40), VDD)
    record = sense_record()
    record["v(vtok)"][record["time"] < 1e-6] = VDD
    with pytest.raises(MeasureError):
        sense_measure.sense_thresholds(record, VDD)
    record = sense_record()
    record["v(vtok)"][(record["time"] > 5e-6) & (record["time"] < 5.1e-6)] = VDD
    with pytest.raises(MeasureError):
        sense_measure.sense_thresholds(record, VDD)
    record = sense_record()
    del record["v(vtok)"]
    with pytest.raises(MeasureError):
        sense_measure.sense_thresholds(record, VDD)
    record = {name: values[:30000] for name, values in sense_record().items()}
    with pytest.raises(MeasureError):
        sense_measure.sense_thresholds(record, VDD)
    with pytest.raises(MeasureError):
        sense_measure.sense_thresholds(sense_record(low=1.5, high=1.6), VDD)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        sense_measure.main(["sense_measure.py", str(tmp_path / "none.txt"), "1.8"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vtune) v(tail_en) v(vtok)\n0 0 0\n1e-6 0 x 0\n")
    with pytest.raises(MeasureError):
        sense_measure.main(["sense_measure.py", str(garbled), "1.8"])
    with pytest.raises(MeasureError):
        sense_measure.main(["sense_measure.py", str(garbled)])


def test_table_file_round_trip(tmp_path, capsys):
    record = sense_record()
    path = tmp_path / "sense.txt"
    names = ["time", "v(vtune)", "v(tail_en)", "v(vtok)"]
    np.savetxt(path, np.column_stack([record[name] for name in names]), header=" ".join(names), comments="")
    sense_measure.main(["sense_measure.py", str(path), "1.8"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["tail_on_v"]) == pytest.approx(0.45, abs=0.002)
    assert float(printed["vtok_high_v"]) == pytest.approx(0.95, abs=0.002)
