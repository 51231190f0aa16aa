# ------------------------------------------------------------------
# test_train_events.py  known answers for the event counter
# ------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import train_events  # noqa: E402

VDD = 1.2
STEP = 0.05e-9
TIME = np.arange(0.0, 1.2e-6, STEP)


def pulse(start, width, height=VDD, edge=0.1e-9):
    """A trapezoid with linear edges."""
    rise = np.clip((TIME - start) / edge, 0.0, 1.0)
    fall = np.clip((TIME - start - width) / edge, 0.0, 1.0)
    return height * (rise - fall)


def events(photons=(200e-9, 280e-9, 360e-9), counts=None, latency=3e-9, width=4e-9,
           arm_at=100e-9, wire=None, en=None):
    counts = [photon + latency for photon in photons] if counts is None else counts
    found = {
        "time": TIME,
        "count": sum((pulse(at, width) for at in counts), np.zeros_like(TIME)),
        "photon": sum((pulse(at, 0.1e-9, 10e-6) for at in photons), np.zeros_like(TIME)),
        "wire": np.full_like(TIME, 15e-6) if wire is None else wire,
        "en": pulse(10e-9, 2e-6) if en is None else en,
        "arm": pulse(arm_at, 2e-6),
    }
    return found


def write(path, table):
    names = ["time", *train_events.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# train
def test_latency_is_the_rising_edge_after_the_photon():
    figures = train_events.score_train(events(latency=3e-9, width=4e-9), VDD)
    assert figures["photons"] == 3
    assert figures["errors"] == 0
    assert figures["latency_ns"] == pytest.approx(3.0, abs=0.1)


def test_latency_of_a_slower_channel():
    figures = train_events.score_train(events(latency=6.5e-9, width=2e-9), VDD)
    assert figures["latency_ns"] == pytest.approx(6.5, abs=0.1)
    assert figures["latency_max_ns"] == pytest.approx(6.5, abs=0.1)


def test_missed_photon():
    figures = train_events.score_train(events(counts=[203e-9, 363e-9]), VDD)
    assert (figures["missed"], figures["repeated"], figures["false"]) == (1, 0, 0)
    assert figures["errors"] == 1


def test_repeated_count():
    figures = train_events.score_train(events(counts=[203e-9, 215e-9, 283e-9, 363e-9]), VDD)
    assert (figures["missed"], figures["repeated"], figures["false"]) == (0, 1, 0)


def test_false_count_and_counts_before_arm_are_ignored():
    figures = train_events.score_train(events(counts=[50e-9, 203e-9, 283e-9, 363e-9, 700e-9]), VDD)
    assert (figures["missed"], figures["repeated"], figures["false"]) == (0, 0, 1)
    assert figures["counts"] == 4


def test_latched_wire_after_the_second_photon():
    wire = np.where(TIME < 285e-9, 15e-6, 0.5e-6)
    figures = train_events.score_train(events(wire=wire), VDD)
    assert figures["latched"] == 2
    assert figures["errors"] == 2


def test_recovered_wire_is_not_latched():
    dip = np.where((TIME > 200e-9) & (TIME < 215e-9), 1e-6, 15e-6)
    figures = train_events.score_train(events(wire=dip), VDD)
    assert figures["latched"] == 0


def test_ringing_count_is_one_edge():
    ring = events()
    ring["count"] = ring["count"] + pulse(204e-9, 0.3e-9, -0.2)
    figures = train_events.score_train(ring, VDD)
    assert figures["repeated"] == 0


# dark
def test_dark_counts_after_arm_only():
    table = events(photons=(), counts=[50e-9, 500e-9, 900e-9])
    figures = train_events.score_dark(table, VDD)
    assert figures["counts"] == 2


def test_dark_run_with_a_photon_fails():
    with pytest.raises(train_events.EventsError):
        train_events.score_dark(events(), VDD)


# wake
def wake_events(first_wait, second_wait):
    """Two enables, at 10 and 570 ns, and photons every 80 ns from 10 ns."""
    photons = list(np.arange(10e-9, 1.2e-6, 80e-9))
    en = pulse(10e-9, 540e-9) + pulse(570e-9, 580e-9)
    counts = [10e-9 + first_wait, 570e-9 + second_wait]
    return events(photons=photons, counts=counts, en=en)


@pytest.mark.parametrize("first, second", [(243e-9, 483e-9), (483e-9, 243e-9)])
def test_wake_takes_the_worst_enable(first, second):
    figures = train_events.score_wake(wake_events(first, second), VDD)
    assert figures["wakes"] == 2
    assert figures["wake_ns"] == pytest.approx(1e9 * max(first, second), abs=0.2)
    assert figures["wake_best_ns"] == pytest.approx(1e9 * min(first, second), abs=0.2)


def test_wake_ignores_a_count_with_no_photon():
    table = wake_events(323e-9, 323e-9)
    table["count"] = table["count"] + pulse(140e-9, 4e-9)
    figures = train_events.score_wake(table, VDD)
    assert figures["wake_best_ns"] == pytest.approx(323, abs=0.2)


def test_wake_without_a_count_scores_the_whole_enable():
    table = wake_events(0, 0)
    table["count"] = np.zeros_like(TIME)
    figures = train_events.score_wake(table, VDD)
    assert figures["wake_ns"] == pytest.approx(580, abs=0.5)


# bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(train_events.EventsError):
        train_events.read_events(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "events.txt"
    write(path, events())
    with open(path, "a") as handle:
        handle.write("1.0e-6 0.0 garbled 0 0 0\n")
    with pytest.raises(train_events.EventsError):
        train_events.read_events(path)


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "events.txt"
    table = events()
    with open(path, "w") as handle:
        handle.write("time count photon\n")
        for row in zip(table["time"], table["count"], table["photon"]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert train_events.main(["train_events.py", "train", str(path)]) == 2
    assert "lacks the columns" in capsys.readouterr().err


def test_whole_file_round_trip(tmp_path, monkeypatch, capsys):
    path = tmp_path / "events.txt"
    write(path, events(latency=4e-9))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert train_events.main(["train_events.py", "train", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed
    assert "latency_ns = 4" in printed


def test_unknown_mode_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert train_events.main(["train_events.py", "bright"]) == 2


# arrivals
def ns(*times):
    return np.array(times) * 1e-9


def test_counts_go_to_the_last_photon_before():
    owners = train_events.assign_counts(ns(100, 110, 200), ns(50, 103.5, 113.5, 150, 203.5))
    assert list(owners) == [-1, 0, 1, -1, 2]


def test_count_within_the_floor_belongs_to_the_photon_before():
    assert list(train_events.assign_counts(ns(100, 102.5), ns(103.0, 104.0))) == [0, 1]


def test_arrivals_closer_than_the_window():
    table = events(photons=ns(200, 220, 300), counts=ns(203.5, 223.5, 303.5))
    figures = train_events.score_arrivals(table, ns(200, 220, 300), VDD)
    assert (figures["counted"], figures["missed"], figures["repeated"], figures["false"]) == (3, 0, 0, 0)
    assert figures["latency_ns"] == pytest.approx(3.55, abs=0.05)


def test_photon_in_the_dead_time_is_missed_close():
    table = events(photons=ns(200, 210, 300, 500), counts=ns(203.5, 303.5))
    figures = train_events.score_arrivals(table, ns(200, 210, 300, 500), VDD, close_s=15e-9)
    assert (figures["counted"], figures["missed"], figures["missed_close"]) == (2, 2, 1)
    assert figures["latched"] == 0


def test_arrival_latency_worst_in_either_order():
    for counts in (ns(203, 306), ns(206, 303)):
        figures = train_events.score_arrivals(events(photons=ns(200, 300), counts=counts), ns(200, 300), VDD)
        assert figures["latency_max_ns"] == pytest.approx(6.05, abs=0.05)
        assert figures["latency_ns"] == pytest.approx(4.55, abs=0.05)


def test_arrival_repeat_and_false_count():
    table = events(photons=ns(200, 300), counts=ns(203.5, 215, 303.5, 700))
    figures = train_events.score_arrivals(table, ns(200, 300), VDD)
    assert (figures["counted"], figures["repeated"], figures["false"]) == (2, 1, 1)


def test_arrival_latching():
    stays = np.where(TIME < 285e-9, 15e-6, 0.5e-6)
    dips = np.where((TIME > 200e-9) & (TIME < 215e-9), 1e-6, 15e-6)
    ends = np.where(TIME > TIME[-1] - 5e-9, 1e-6, 15e-6)
    for wire, latched in ((stays, 1), (dips, 0), (ends, 1)):
        figures = train_events.score_arrivals(events(wire=wire), ns(200, 280, 360), VDD)
        assert figures["latched"] == latched


# pairs
def test_pair_counted_and_recovered():
    table = events(photons=ns(200, 211.25), counts=ns(203.5, 215.0))
    figures = train_events.score_pair(table, VDD)
    assert (figures["photons"], figures["counted"], figures["latched"]) == (2, 2, 0)
    assert figures["latency_max_ns"] == pytest.approx(3.8, abs=0.05)


def test_pair_latched_wire_in_either_order_of_the_dips():
    # The second photon is not counted and the wire stays low to the end,
    # or the wire dips after the first photon and recovers.
    latched = np.where(TIME > 211e-9, 4.6e-6, 15e-6)
    recovered = np.where((TIME > 200e-9) & (TIME < 230e-9), 4.6e-6, 15e-6)
    for wire, counts, expect in ((latched, ns(203.5), (1, 1)), (recovered, ns(203.5, 214.8), (2, 0))):
        figures = train_events.score_pair(events(photons=ns(200, 211.25), counts=counts, wire=wire), VDD)
        assert (figures["counted"], figures["latched"]) == expect


def test_pair_without_a_photon_fails():
    with pytest.raises(train_events.EventsError, match="no photon"):
        train_events.score_pair(events(photons=()), VDD)


def test_low_stretches_longer_than_a_limit():
    time = np.arange(0.0, 1000.0)
    signal = np.ones_like(time)
    signal[100:150] = signal[300:501] = signal[990:] = 0.0
    assert train_events.low_stretches(time, signal, 0.5, 100.0) == 2
    assert train_events.low_stretches(time, signal, 0.5, 30.0) == 3


@pytest.mark.parametrize("photons, message", [(ns(50, 200), "before arm"), (ns(300, 200), "order"),
                                              (ns(), "no photon"), (ns(200, 2000), "after the end")])
def test_bad_arrivals_fail(photons, message):
    with pytest.raises(train_events.EventsError, match=message):
        train_events.score_arrivals(events(), photons, VDD)
