# ------------------------------------------------------------------
# test_model_fit.py  known answers for the model's measurements
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
FREQ = np.logspace(5, 9, 81)


def edge(time, at, low, high, width=0.1e-9):
    """low before at, high after, with a linear edge."""
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


# ---------------------------------------------------------------- tables
def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time  a  b\n 0 1 2\n 1e-9 3 4\n")
    table = measure.read_table(path, ["time", "b"])
    assert list(table["b"]) == [2.0, 4.0]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "none.txt", ["time"])


def test_table_garbled_line_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time a\n 0 1\n 1e-9 nan?\n")
    with pytest.raises(MeasureError, match="not all numbers"):
        measure.read_table(path, ["time", "a"])


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time a\n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError, match="width"):
        measure.read_table(path, ["time", "a"])


def test_table_missing_column_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time a\n 0 1\n")
    with pytest.raises(MeasureError, match="no column b"):
        measure.read_table(path, ["time", "b"])


def test_table_without_samples_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time a\n")
    with pytest.raises(MeasureError, match="no samples"):
        measure.read_table(path, ["time", "a"])


# ---------------------------------------------------------------- crossings
def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    assert measure.crossing(time, ramp, 0.3) == pytest.approx(3e-9, rel=1e-6)
    assert measure.crossing(time, 1 - ramp, 0.3, rising=False) == pytest.approx(7e-9, rel=1e-6)


def test_crossing_takes_the_first_after():
    time = np.linspace(0, 40e-9, 4001)
    pulses = edge(time, 5e-9, 0, 1) - edge(time, 10e-9, 0, 1) + edge(time, 20e-9, 0, 1)
    assert measure.crossing(time, pulses, 0.5) == pytest.approx(5.05e-9, abs=1e-12)
    assert measure.crossing(time, pulses, 0.5, after=12e-9) == pytest.approx(20.05e-9, abs=1e-12)
    assert measure.crossing(time, pulses, 0.5, rising=False) == pytest.approx(10.05e-9, abs=1e-12)


def test_crossing_in_the_wrong_direction_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.crossing(time, time / 10e-9, 0.5, rising=False)


# ---------------------------------------------------------------- latency
def channel(photon_at, count_at, time=np.arange(0, 200e-9, 10e-12)):
    photon = 1e-6 * (edge(time, photon_at, 0, 1, 20e-12) - edge(time, photon_at + 100e-12, 0, 1, 20e-12))
    count = edge(time, count_at, 0, VDD, 50e-12) - edge(time, count_at + 6e-9, 0, VDD, 50e-12)
    return time, photon, count


def test_latency_from_photon_to_count():
    time, photon, count = channel(100e-9, 105.2e-9)
    assert measure.latency(time, photon, count, VDD) == pytest.approx(5.2e-9 + 15e-12, abs=5e-12)


def test_latency_of_a_slower_count():
    time, photon, count = channel(100e-9, 110.4e-9)
    assert measure.latency(time, photon, count, VDD) == pytest.approx(10.4e-9 + 15e-12, abs=5e-12)


def test_count_before_the_photon_fails():
    time, photon, count = channel(100e-9, 90e-9)
    with pytest.raises(MeasureError, match="count never rose"):
        measure.latency(time, photon, count, VDD)


def test_run_without_photon_fails():
    time, photon, count = channel(100e-9, 105e-9)
    with pytest.raises(MeasureError, match="no photon"):
        measure.latency(time, 0 * photon, count, VDD)


def test_error_in_both_orders():
    assert measure.error_pct(5e-9, 4e-9) == pytest.approx(25.0)
    assert measure.error_pct(4e-9, 5e-9) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        measure.error_pct(4e-9, 0.0)


# ---------------------------------------------------------------- amplifier
KNOWN_AMPLIFIER = {"gain": 95.0, "tau_1": 12e-9, "tau_2": 80e-12, "tau_loop": 110e-9}


def test_amplifier_fit_recovers_its_poles():
    response = measure.amplifier_response(FREQ, **KNOWN_AMPLIFIER)
    found = measure.fit_amplifier(FREQ, response)
    for name, expected in KNOWN_AMPLIFIER.items():
        assert found[name] == pytest.approx(expected, rel=0.01), name


def test_amplifier_fit_of_a_faster_stage():
    known = {"gain": 40.0, "tau_1": 3e-9, "tau_2": 0.3e-9, "tau_loop": 400e-9}
    found = measure.fit_amplifier(FREQ, measure.amplifier_response(FREQ, **known))
    for name, expected in known.items():
        assert found[name] == pytest.approx(expected, rel=0.01), name


def test_amplifier_that_does_not_invert_fails():
    response = -measure.amplifier_response(FREQ, **KNOWN_AMPLIFIER)
    with pytest.raises(MeasureError, match="does not invert"):
        measure.fit_amplifier(FREQ, response)


def test_amplifier_table_without_band_edges_fails():
    narrow = FREQ[(FREQ > 3e6) & (FREQ < 6e6)]
    with pytest.raises(MeasureError):
        measure.fit_amplifier(narrow, measure.amplifier_response(narrow, **KNOWN_AMPLIFIER))


def test_band_of_a_single_pole():
    response = 100 / (1 + 1j * FREQ / 10e6)
    peak_db, corner = measure.band(FREQ, response)
    assert peak_db == pytest.approx(40.0, abs=0.01)
    assert corner == pytest.approx(10e6, rel=0.02)
    assert measure.gain_db_at(FREQ, response, 100e6) == pytest.approx(20.0, abs=0.1)


# ---------------------------------------------------------------- coupling and pad
KNOWN_COUPLING = {"c_gate": 60e-15, "r_b": 30e3, "c_f": 1e-12, "r_f": 100e3}


def test_coupling_fit_recovers_the_network():
    response = measure.coupling_response(FREQ, 1e-12, **KNOWN_COUPLING)
    found = measure.fit_coupling(FREQ, response, 1e-12)
    for name, expected in KNOWN_COUPLING.items():
        assert found[name] == pytest.approx(expected, rel=0.02), name


def test_inverted_coupling_fails():
    response = -measure.coupling_response(FREQ, 1e-12, **KNOWN_COUPLING)
    with pytest.raises(MeasureError, match="does not follow"):
        measure.fit_coupling(FREQ, response, 1e-12)


def test_det_capacitance_less_the_network():
    s = 2j * np.pi * FREQ
    network = 1 / (1 / (s * 1e-12) + measure.gate_impedance(FREQ, **KNOWN_COUPLING))
    admittance = 1e-4 + s * 100e-15 + network
    assert measure.det_capacitance(FREQ, admittance, 1e-12, **KNOWN_COUPLING) == pytest.approx(100e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.det_capacitance(FREQ, 1e-4 + network - s * 10e-15, 1e-12, **KNOWN_COUPLING)


# ---------------------------------------------------------------- DAC and shunt
def test_dac_bits_and_zero():
    bits = np.array([0.47, 0.99, 1.99, 4.0, 7.99, 15.96]) * 1e-6
    codes = [0, 1, 2, 4, 8, 16, 32, 30, 63]
    currents = [20e-9 + sum(bits[bit] for bit in range(6) if code >> bit & 1) for code in codes]
    found = measure.fit_dac(codes, currents)
    assert found["i_zero"] == pytest.approx(20e-9, abs=1e-15)
    assert found["i_bits"] == pytest.approx(list(bits), abs=1e-12)
    assert found["worst_a"] < 1e-12


def test_dac_worst_residual_in_either_order():
    codes = [0, 1, 2, 4, 8, 16, 32, 30, 63]
    for code_off, error in ((1, 30e-9), (63, -30e-9)):
        currents = [0.5e-6 * code + (error if code == code_off else 0.0) for code in codes]
        assert 5e-9 < measure.fit_dac(codes, currents)["worst_a"] < 30e-9


def test_dac_codes_that_leave_a_bit_out_fail():
    with pytest.raises(MeasureError, match="every bit"):
        measure.fit_dac([0, 1, 2, 4, 8, 16, 17], [0, 1, 2, 4, 8, 16, 17])
    with pytest.raises(MeasureError, match="outside"):
        measure.fit_dac([0, 1, 2, 4, 8, 16, 64], [0] * 7)
    with pytest.raises(MeasureError, match="code 0"):
        measure.fit_dac([1, 2, 4, 8, 16, 32], [1, 2, 4, 8, 16, 32])


def test_shunt_conductance_by_code():
    r_open = 10e3
    legs = [1 / 250, 1 / 200, 1 / 150, 1 / 120]
    r_closed = [1 / (leg + 1 / r_open) for leg in legs]
    assert measure.shunt_conductances(r_open, r_closed) == pytest.approx(legs, rel=1e-9)


def test_shunt_out_of_order_or_open_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.shunt_conductances(10e3, [200.0, 250.0, 150.0, 120.0])
    with pytest.raises(MeasureError, match="open"):
        measure.shunt_conductances(10e3, [200.0, 12e3, 150.0, 120.0])


# ---------------------------------------------------------------- comparator, latch, delay
V_TH = 0.36
V_BASE = 0.52
OVERDRIVES = (5e-3, 20e-3, 80e-3, 160e-3)
STARTS = [20e-9 + 30e-9 * index for index in range(len(OVERDRIVES))]


def aout_steps(time):
    aout = np.full_like(time, V_BASE)
    for start, overdrive in zip(STARTS, OVERDRIVES):
        aout += edge(time, start, 0, V_TH - overdrive - V_BASE, 0.2e-9)
        aout -= edge(time, start + 15e-9, 0, V_TH - overdrive - V_BASE, 0.2e-9)
    return aout


def test_comparator_fit_recovers_its_delays():
    time = np.arange(0, 140e-9, 5e-12)
    aout = aout_steps(time)
    known = {"v_od": 20e-3, "tau_cmp": 1.5e-9}
    state = measure.comparator_state(time, aout, V_TH, **known)
    delays = []
    for start in STARTS:
        cross = measure.crossing(time, aout, V_TH, False, start)
        delays.append(measure.crossing(time, state, 0.5, True, cross) - cross)
    assert delays[0] > 1.5 * delays[-1]
    found = measure.fit_comparator(time, aout, V_TH, STARTS, delays)
    assert found["delays"] == pytest.approx(delays, rel=0.01)
    assert found["tau_cmp"] == pytest.approx(known["tau_cmp"], rel=0.03)
    assert found["v_od"] == pytest.approx(known["v_od"], rel=0.03)


def test_comparator_fit_without_enough_steps_fails():
    time = np.arange(0, 140e-9, 5e-12)
    with pytest.raises(MeasureError, match="three or more"):
        measure.fit_comparator(time, aout_steps(time), V_TH, STARTS[:2], [3e-9, 2e-9])


def test_step_delays_of_known_edges():
    time = np.arange(0, 60e-9, 5e-12)
    aout = edge(time, 10e-9, V_BASE, V_TH - 0.05, 0.1e-9)
    fire = edge(time, 12e-9, 0, VDD)
    count = edge(time, 12.3e-9, 0, VDD) - edge(time, 18.3e-9, 0, VDD)
    rst = edge(time, 17.8e-9, 0, VDD) - edge(time, 23.5e-9, 0, VDD)
    found = measure.step_delays(time, aout, fire, count, rst, V_TH, VDD, [5e-9])[0]
    cross = 10e-9 + 0.1e-9 * (V_BASE - V_TH) / (V_BASE - V_TH + 0.05)
    assert found["cross"] == pytest.approx(cross, abs=2e-12)
    assert found["fire"] == pytest.approx(12.05e-9 - cross, abs=2e-12)
    assert found["count"] == pytest.approx(12.35e-9 - cross, abs=2e-12)
    assert found["width"] == pytest.approx(6e-9, abs=2e-12)
    assert found["blank"] == pytest.approx(5.2e-9, abs=2e-12)


def test_step_without_a_count_fails():
    time = np.arange(0, 60e-9, 5e-12)
    aout = edge(time, 10e-9, V_BASE, V_TH - 0.05, 0.1e-9)
    fire = edge(time, 12e-9, 0, VDD)
    with pytest.raises(MeasureError):
        measure.step_delays(time, aout, fire, 0 * fire, 0 * fire, V_TH, VDD, [5e-9])


def test_latch_fit_recovers_its_delay():
    grid = np.arange(0, 20e-9, 2e-12)
    for tau_set in (0.2e-9, 0.6e-9):
        delay = measure.crossing(grid, measure.latch_rise(grid, np.ones_like(grid), tau_set), 0.5)
        assert 0.5 * tau_set < delay < tau_set
        found = measure.fit_latch([0.9 * delay, 1.1 * delay])
        assert found["tau_set"] == pytest.approx(tau_set, rel=0.02)


def test_latch_that_counts_before_fire_fails():
    with pytest.raises(MeasureError, match="after fire"):
        measure.fit_latch([-0.3e-9, -0.2e-9])


def test_ramp_time_from_width_and_blanking():
    tau_set = 0.3e-9
    reset = measure.reset_delay(tau_set)
    assert 0.1e-9 < reset < 0.3e-9
    assert measure.ramp_time([6e-9, 6e-9], [5e-9, 5e-9], tau_set) == pytest.approx(0.5 * (11e-9 - reset))
    with pytest.raises(MeasureError):
        measure.ramp_time([0.0], [0.0], tau_set)


def test_pad_at_a_time():
    time = np.linspace(0, 100e-9, 1001)
    pad = edge(time, 20e-9, 0, 0.03, 10e-9)
    assert measure.value_at(time, pad, 25e-9) == pytest.approx(0.015)
    assert measure.value_at(time, pad, 10e-9) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(time, pad, 200e-9)


# ---------------------------------------------------------------- shunt edges
PAD = {"c_det": 100e-15, "g_leg": 1 / 220}


def test_shunt_fit_recovers_both_edges():
    r_read, current = 10e3, 15e-6
    v_open = current * r_read
    v_closed = current / (1 / r_read + PAD["g_leg"])
    close = measure.shunt_delay(True, 0.25e-9, PAD["c_det"], r_read, PAD["g_leg"], current)
    opened = measure.shunt_delay(False, 3e-9, PAD["c_det"], r_read, PAD["g_leg"], current)
    assert opened > 5 * close
    found = measure.fit_shunt([close], [opened], PAD["c_det"], PAD["g_leg"], v_open, v_closed)
    assert found["tau_close"] == pytest.approx(0.25e-9, rel=0.02)
    assert found["tau_open"] == pytest.approx(3e-9, rel=0.02)


def test_shunt_edge_faster_than_its_rc_fails():
    with pytest.raises(MeasureError, match="faster"):
        measure.fit_shunt([1e-12], [1e-12], PAD["c_det"], PAD["g_leg"], 0.15, 0.003)
    with pytest.raises(MeasureError, match="out of order"):
        measure.fit_shunt([0.2e-9], [3e-9], PAD["c_det"], PAD["g_leg"], 0.003, 0.15)


def test_shunt_edges_of_a_known_pad():
    time = np.arange(0, 60e-9, 5e-12)
    count = edge(time, 10e-9, 0, VDD) - edge(time, 16e-9, 0, VDD)
    pad = 0.15 - edge(time, 10.2e-9, 0, 0.147, 0.1e-9) + edge(time, 18e-9, 0, 0.147, 1e-9)
    found = measure.shunt_edges(time, count, pad, VDD, [5e-9])[0]
    assert found["close"] == pytest.approx(0.2e-9, abs=5e-12)
    assert found["open"] == pytest.approx(2.45e-9, abs=5e-12)
    assert found["v_closed"] == pytest.approx(0.003)


def test_shunt_that_does_not_pull_the_pad_fails():
    time = np.arange(0, 60e-9, 5e-12)
    count = edge(time, 10e-9, 0, VDD) - edge(time, 16e-9, 0, VDD)
    with pytest.raises(MeasureError, match="falls only"):
        measure.shunt_edges(time, count, np.full_like(time, 0.15), VDD, [5e-9])


# ---------------------------------------------------------------- swing
def test_swing_in_either_order():
    low_first = np.array([V_BASE, 0.02, V_BASE, 1.15, V_BASE])
    high_first = low_first[::-1].copy()
    assert measure.swing(low_first, V_BASE) == (0.02, 1.15)
    assert measure.swing(high_first, V_BASE) == (0.02, 1.15)
    with pytest.raises(MeasureError, match="not across"):
        measure.swing(np.array([V_BASE, 0.6, 0.7]), V_BASE)
