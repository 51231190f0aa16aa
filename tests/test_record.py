# ------------------------------------------------------------------
# test_record.py  datasheet records from run logs
# ------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import record  # noqa: E402


def write_bias(folder, currents):
    for corner in record.CORNERS:
        for index, current in enumerate(currents, start=1):
            log = folder / "spec" / "bias" / f"{corner}_sample_{index}" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text(f"Circuit: bias\nibias_ua = {current}\nngspice done\n")


def test_bias_spread_known_answer(tmp_path):
    write_bias(tmp_path, [14.0, 15.0, 16.0])
    _, text = record.record_bias(tmp_path, "2ca40e9")
    assert text.startswith("# written by doc/record.py bias")
    tt = record.csv_rows(text)[0]
    assert tt["corner"] == "tt" and tt["samples"] == "3"
    assert float(tt["mean_ua"]) == pytest.approx(15.0)
    assert float(tt["sigma_ua"]) == pytest.approx(1.0)
    assert float(tt["low_3sigma_ua"]) == pytest.approx(12.0)
    assert float(tt["high_3sigma_ua"]) == pytest.approx(18.0)


def test_bias_without_a_figure_fails(tmp_path):
    write_bias(tmp_path, [14.0, "failed"])
    with pytest.raises(record.RecordError, match="no number for ibias_ua"):
        record.record_bias(tmp_path, "2ca40e9")


def test_missing_jitter_corner_fails(tmp_path):
    log = tmp_path / "spec" / "jitter" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = 1.0\n" for name in record.JITTER_COLUMNS))
    with pytest.raises(record.RecordError, match="no run log"):
        record.record_jitter(tmp_path, "2ca40e9")


def test_latched_operating_point_fails(tmp_path):
    log = tmp_path / "spec" / "power_split" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    names = [f"i_{block}_ua" for block in record.POWER_BLOCKS] + ["i_iref_ua"]
    log.write_text("".join(f"{name} = 1.0\n" for name in names) + "i_wire_ua = 4.6\n")
    with pytest.raises(record.RecordError, match="latched"):
        record.record_power(tmp_path, "2ca40e9")
