# ------------------------------------------------------------------
# test_sweeps.py  known answers for the model sweeps
# ------------------------------------------------------------------

import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import fit  # noqa: E402
import poisson  # noqa: E402
import sweep  # noqa: E402
from fit import BenchError  # noqa: E402
from poisson import ArrivalsError  # noqa: E402
from sweep import SweepError  # noqa: E402


# ---------------------------------------------------------------- arrivals
def test_mean_rate_of_a_fixed_seed():
    for rate in (1e6, 12.5e6, 30e6):
        times = poisson.arrivals(rate, 20000, 0.0, poisson.run_seed(rate, 0))
        assert len(times) / times[-1] == pytest.approx(rate, rel=0.03)


def test_gaps_are_exponential_not_regular():
    times = poisson.arrivals(10e6, 20000, 0.0, poisson.run_seed(10e6, 1))
    gaps = np.diff(times)
    assert np.std(gaps) / np.mean(gaps) == pytest.approx(1.0, abs=0.05)
    assert np.all(gaps > 0)


def test_arrivals_start_after_the_start():
    times = poisson.arrivals(5e6, 100, 880e-9, poisson.run_seed(5e6, 0))
    assert times[0] > 880e-9
    assert len(times) == 100


def test_same_seed_repeats_and_runs_differ():
    first = poisson.arrivals(20e6, 200, 0.0, poisson.run_seed(20e6, 2))
    again = poisson.arrivals(20e6, 200, 0.0, poisson.run_seed(20e6, 2))
    other = poisson.arrivals(20e6, 200, 0.0, poisson.run_seed(20e6, 3))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_run_seed_names_rate_and_run():
    assert poisson.run_seed(12.5e6, 3) == (poisson.SEED_POISSON, 12500, 3)
    assert poisson.run_seed(1e6, 0) != poisson.run_seed(2e6, 0)


@pytest.mark.parametrize("rate, photons", [(0.0, 10), (-1e6, 10), (1e6, 0)])
def test_bad_arrivals_fail(rate, photons):
    with pytest.raises(ArrivalsError):
        poisson.arrivals(rate, photons, 0.0, (1, 2, 3))


def test_ideal_counter_with_dead_time():
    photons = np.array([0.0, 10.0, 20.0, 30.0, 45.0, 80.0]) * 1e-9
    assert poisson.ideal_counts(photons, 15e-9) == 4
    assert poisson.ideal_counts(photons, 7.5e-9) == 6
    with pytest.raises(ArrivalsError, match="order"):
        poisson.ideal_counts(photons[::-1], 15e-9)


# ---------------------------------------------------------------- photon source
def test_one_photon_pulse_is_half_height_at_its_time():
    time, current = poisson.photon_current([100e-9])
    assert len(time) == 4
    assert np.max(current) == pytest.approx(poisson.PHOTON_A)
    assert np.interp(100e-9, time, current) == pytest.approx(0.5 * poisson.PHOTON_A, rel=1e-6)
    assert time[-1] - time[0] == pytest.approx(140e-12, abs=1e-15)


def test_close_photons_add():
    time, current = poisson.photon_current([100e-9, 100.05e-9])
    assert np.all(np.diff(time) > 0)
    assert np.max(current) == pytest.approx(2 * poisson.PHOTON_A)
    apart_time, apart = poisson.photon_current([100e-9, 101e-9])
    assert np.max(apart) == pytest.approx(poisson.PHOTON_A)
    assert len(apart_time) == 8


def test_source_text_lists_every_corner():
    text = poisson.photon_source("Iph", "photon", [100e-9, 200e-9])
    assert text.startswith("Iph 0 photon pwl(0 0")
    assert text.count("u") >= 8
    assert "99.99000n 0u" in text
    assert text.rstrip().endswith(")")


def test_source_without_photons_or_too_early_fails():
    with pytest.raises(ArrivalsError):
        poisson.photon_current([])
    with pytest.raises(ArrivalsError, match="before the run"):
        poisson.photon_current([5e-12])


def test_pulses_match_the_asked_photons():
    photons = np.array([100e-9, 150e-9, 150.05e-9])
    corners, current = poisson.photon_current(photons)
    time = np.union1d(corners, np.arange(0, 200e-9, 0.25e-9))
    sampled = np.interp(time, corners, current)
    sweep.pulses_match(time, sampled, photons)
    with pytest.raises(SweepError, match="pulses"):
        sweep.pulses_match(time, sampled, [100e-9, 150e-9, 170e-9])
    with pytest.raises(SweepError, match="ps from its time"):
        sweep.pulses_match(time, sampled, [100e-9, 150.5e-9, 150.55e-9])


# ---------------------------------------------------------------- fitted card
def test_card_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    fit.write_parameters(path, {"gain": 95.0, "tau_1": 12.8e-9}, "tt")
    assert fit.read_parameters(path) == ("tt", {"gain": 95.0, "tau_1": 12.8e-9})


def test_card_with_a_bad_value_fails(tmp_path):
    with pytest.raises(BenchError, match="not finite"):
        fit.write_parameters(tmp_path / "parameters.json", {"gain": math.nan}, "tt")
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "parameters": {"gain": "high"}}')
    with pytest.raises(BenchError, match="finite number"):
        fit.read_parameters(path)
    path.write_text('{"corner": "tt", "param')
    with pytest.raises(BenchError, match="not a card"):
        fit.read_parameters(path)
    with pytest.raises(BenchError, match="cannot read"):
        fit.read_parameters(tmp_path / "none.json")


# ---------------------------------------------------------------- rate rows
def run(photons, counted, latency, worst, **rest):
    found = {"photons": photons, "counted": counted, "missed": photons - counted, "missed_close": 0,
             "repeated": 0, "false": 0, "latched": 0, "ideal": counted, "latency_ns": latency,
             "latency_max_ns": worst}
    found.update(rest)
    return found


def test_merge_weights_latency_by_counts():
    row = sweep.merge([run(200, 100, 3.5, 4.0), run(200, 150, 4.0, 6.0, false=2)])
    assert row["photons"] == 400
    assert row["counted_pct"] == pytest.approx(62.5)
    assert row["latency_mean_ns"] == pytest.approx(3.8)
    assert row["false"] == 2
    assert row["error"] == ""


def test_merge_takes_the_worst_in_either_order():
    early, late = run(200, 200, 3.5, 4.0), run(200, 200, 3.5, 9.0)
    assert sweep.merge([early, late])["latency_worst_ns"] == pytest.approx(9.0)
    assert sweep.merge([late, early])["latency_worst_ns"] == pytest.approx(9.0)


def test_merge_of_a_failed_run_is_an_error_row():
    row = sweep.merge([run(200, 200, 3.5, 4.0), {"error": "poisson_1000k_1: ngspice failed"},
                       {"error": "poisson_1000k_2: ngspice failed"}])
    assert row["error"] == "poisson_1000k_1: ngspice failed (and 1 more)"
    assert "counted_pct" not in row


# ---------------------------------------------------------------- code rows
def ideal_dac(scale=1.0):
    return {code: scale * code * sweep.LSB_A + 1e-11 for code in sweep.CODES}


def test_code_steps_in_lsb():
    model = ideal_dac()
    model[32] += 0.25e-6
    rows = sweep.code_rows(model, ideal_dac(2.0))
    assert rows[0]["model_step_lsb"] == ""
    assert rows[31]["model_step_lsb"] == pytest.approx(1.0)
    assert rows[32]["model_step_lsb"] == pytest.approx(1.5)
    assert rows[33]["model_step_lsb"] == pytest.approx(0.5)
    assert rows[5]["transistor_step_lsb"] == pytest.approx(2.0)
    assert rows[30]["model_ua"] == pytest.approx(15.0, abs=1e-4)


def test_codes_over_the_switching_current():
    rows = sweep.code_rows(ideal_dac(), ideal_dac())
    assert rows[36]["wire"] == "under Isw"
    assert rows[37]["wire"] == "at or over Isw"
    assert all(row["wire"] == "at or over Isw" for row in rows[37:])


def test_step_extremes_in_either_order():
    for high, low in ((10, 50), (50, 10)):
        model = ideal_dac()
        for code in sweep.CODES:
            model[code] += (0.3e-6 if code >= high else 0.0) - (0.2e-6 if code >= low else 0.0)
        rows = sweep.code_rows(model, ideal_dac())
        (least, least_code), (most, most_code) = sweep.step_summary(rows, "model")
        assert (least, least_code) == (pytest.approx(0.6), low)
        assert (most, most_code) == (pytest.approx(1.6), high)


def test_missing_code_is_an_error_row():
    model = ideal_dac()
    model[20] = "the model deck gave no current for code 20"
    rows = sweep.code_rows(model, ideal_dac())
    assert rows[20]["error"] == "the model deck gave no current for code 20"
    assert rows[20]["model_ua"] == ""
    assert rows[21]["model_step_lsb"] == ""
    assert rows[21]["error"] == ""


def test_code_values_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} {code * 0.5e-6:.6e}\n" for code in sweep.CODES if code != 7))
    found = sweep.code_currents(path, "model")
    assert found[8] == pytest.approx(4e-6)
    assert "no current for code 7" in found[7]
    assert "wrote no values" in sweep.code_currents(tmp_path / "none.txt", "model")[0]


@pytest.mark.parametrize("text, message", [("0 1e-6\n3 1.5e-6Note: stepping\n", "line 2"),
                                           ("0 1e-6\n0 2e-6\n", "twice"),
                                           ("64 1e-6\n", "line 1"),
                                           ("5 nan\n", "line 1")])
def test_garbled_code_values_fail(tmp_path, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        sweep.code_currents(path, "model")


def test_step_summary_without_steps_fails():
    rows = sweep.code_rows({code: "failed" for code in sweep.CODES}, ideal_dac())
    with pytest.raises(SweepError, match="no model code"):
        sweep.step_summary(rows, "model")


# ---------------------------------------------------------------- records
def test_csv_names_its_run_and_keeps_errors(tmp_path):
    rows = [{"rate_mhz": 1.0, "arrivals": "poisson", "view": "model", "photons": 1000, "counted_pct": 99.81234,
             "latency_mean_ns": math.nan, "error": ""},
            {"rate_mhz": 30.0, "arrivals": "poisson", "view": "model", "error": "poisson_30000k_2: ngspice failed"}]
    text = sweep.write_csv(tmp_path / "rate.csv", "written by test", sweep.RATE_COLUMNS, rows)
    lines = text.splitlines()
    assert lines[0] == "# written by test"
    assert lines[1].split(",") == list(sweep.RATE_COLUMNS)
    assert lines[2].startswith("1,poisson,model,1000,,99.812,")
    assert lines[3].endswith("poisson_30000k_2: ngspice failed")
    assert (tmp_path / "rate.csv").read_text() == text


def test_missing_bench_record_fails(tmp_path):
    with pytest.raises(SweepError, match="left no record"):
        sweep.read_record(tmp_path / "rate.json", "sweep_rate")
    path = tmp_path / "rate.json"
    path.write_text(json.dumps({"commit": "abc", "corner": "tt", "vdd": 1.2, "rows": []}))
    with pytest.raises(SweepError, match="no rows"):
        sweep.read_record(path, "sweep_rate")
    path.write_text(json.dumps({"rows": [{}]}))
    with pytest.raises(SweepError, match="not a record"):
        sweep.read_record(path, "sweep_rate")
