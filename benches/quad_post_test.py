"""Tests of the quad bench's post script on synthetic run folders."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import quad_measure  # noqa: E402
import quad_measure_test  # noqa: E402
import quad_post  # noqa: E402

LOG = "tank_mhz_2400 = 2399.98\ntank_mhz_2500 = 2499.99\n"


def folder(tmp_path, monkeypatch, log=LOG, frequencies=(2400, 2500), worse=2500):
    for mhz in frequencies:
        quad_measure_test.write(tmp_path, f"quad_{mhz}.txt", duty=(0.5, 0.5, 0.5, 0.49 if mhz == worse else 0.505))
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figures_of_both_frequencies(tmp_path, monkeypatch, capsys):
    folder(tmp_path, monkeypatch)
    quad_post.main()
    lines = quad_measure_test.summary(capsys)
    assert lines["duty_pct"] == pytest.approx(49, abs=0.02)
    assert lines["quad_err_deg"] == pytest.approx(3.6, abs=0.02)
    assert "duty_pct_2400" in lines and "duty_pct_2500" in lines
    assert lines["duty_pct_2400"] == pytest.approx(50.5, abs=0.02)


def test_the_worse_end_in_the_other_order(tmp_path, monkeypatch, capsys):
    folder(tmp_path, monkeypatch, worse=2400)
    quad_post.main()
    lines = quad_measure_test.summary(capsys)
    assert lines["duty_pct"] == pytest.approx(49, abs=0.02)
    assert lines["duty_pct_2500"] == pytest.approx(50.5, abs=0.02)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(quad_measure.MeasureError):
        quad_post.main()


def test_missing_frequency_fails(tmp_path, monkeypatch):
    folder(tmp_path, monkeypatch, frequencies=(2400,))
    with pytest.raises(quad_measure.MeasureError):
        quad_post.main()


@pytest.mark.parametrize("log", [
    "tank_mhz_2400 = 2399.98\n",
    "tank_mhz_2400 = 2399.98\ntank_mhz_2500 = 2400.01\n",
    "tank_mhz_2400 = 2399.98\ntank_mhz_2500 = 0\n",
    "tank_mhz_2400 = 2399.98\ntank_mhz_2500 = nan\n",
    "tank_mhz_2400 = 2399.98\ntank_mhz_2500 = 2.4q3\n",
])
def test_bad_tuning_fails(tmp_path, monkeypatch, log):
    folder(tmp_path, monkeypatch, log=log)
    with pytest.raises(quad_measure.MeasureError):
        quad_post.main()


def test_missing_log_fails(tmp_path, monkeypatch):
    folder(tmp_path, monkeypatch)
    (tmp_path / "run.log").unlink()
    with pytest.raises(quad_measure.MeasureError):
        quad_post.main()
