# ------------------------------------------------------------------
# test_dark_run.py  checks of the dark bench's noise
# ------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import dark_run  # noqa: E402

SAMPLE = dark_run.SAMPLE_S
STOP = 2.9e-6


def events(held_from=None, step=0.5e-9):
    """Piecewise-constant seeded noise, held from held_from if given."""
    time = np.arange(0.0, STOP + step / 2, step)
    values = np.random.default_rng(1).normal(size=int(STOP / SAMPLE) + 1)
    index = np.floor(time / SAMPLE).astype(int)
    if held_from is not None:
        index = np.minimum(index, int(held_from / SAMPLE))
    return {"time": time, "noise": values[index]}


def test_live_noise_passes():
    assert dark_run.noise_held(events()) is None


def test_noise_held_midway_is_found():
    held = dark_run.noise_held(events(held_from=124e-9))
    assert held == pytest.approx(120e-9, abs=1e-12)


def test_noise_that_never_starts_is_found():
    found = events()
    found["noise"] = np.zeros_like(found["time"])
    assert dark_run.noise_held(found) == 0.0


def test_last_sample_before_the_end_passes():
    found = events(held_from=STOP - SAMPLE)
    assert dark_run.noise_held(found) is None


def test_missing_column_fails():
    found = events()
    del found["noise"]
    with pytest.raises(dark_run.DarkError):
        dark_run.noise_held(found)


def test_noise_band_covers_the_injected_band():
    assert dark_run.NOISE_HZ >= dark_run.BAND_HZ


def test_sequencer_clock_becomes_a_sine():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "harness.sp")) as handle:
        harness = handle.read()
    clocked = dark_run.sine_clocked(harness)
    sequencer = clocked[clocked.index(".subckt sequencer "):clocked.index(".ends sequencer\n")]
    cells = clocked[clocked.index(".subckt sequencer_cells"):]
    assert dark_run.SINE_CLOCK in sequencer
    assert "pulse" not in sequencer.split("Vclk")[1].split("\n")[0]
    assert dark_run.SINE_CLOCK not in cells


def test_harness_without_sequencer_fails():
    with pytest.raises(dark_run.DarkError):
        dark_run.sine_clocked("* no sequencer here\n")
