# ------------------------------------------------------------------
# train_events.py  count events of a photon-train transient
# ------------------------------------------------------------------
"""Reads events.txt that a bench writes with wrdata and prints its figures.

    python3 tools/train_events.py MODE [FILE]

MODE is train, dark or wake. FILE defaults to $SIGNOFF_DIR/events.txt.
"""

import os
import sys

import numpy as np

COLUMNS = ("count", "photon", "wire", "en", "arm")

# A count edge later than this after its photon belongs to no photon.
WINDOW_S = 40e-9

# A wire that carries less than this share of its bias just before the next
# photon, or at the end of the run, has not recovered: it is latched.
RECOVERED_SHARE = 0.8


class EventsError(Exception):
    pass


def read_events(path):
    """{column: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise EventsError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0].lower() != "time":
        raise EventsError(f"{path} has no header line starting with 'time'")
    if not rows:
        raise EventsError(f"{path} holds no samples")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise EventsError(f"{path} holds a line that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise EventsError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(table)):
        raise EventsError(f"{path} holds a value that is not finite")
    names = [name.lower() for name in header]
    found = dict(zip(names, table.T))
    if np.any(np.diff(found["time"]) < 0):
        raise EventsError(f"{path} has time running backwards")
    return found


def crossings(time, signal, low, high, rising=True):
    """Times at which signal passes from below low to above high (or the reverse).

    The crossing time is interpolated at the mid level, so the two thresholds
    only give hysteresis against ringing.
    """
    if not low < high:
        raise EventsError("crossing thresholds must satisfy low < high")
    level = 0.5 * (low + high)
    value = signal if rising else -signal
    arm_level, fire_level, mid = (low, high, level) if rising else (-high, -low, -level)
    found, armed = [], value[0] < arm_level
    for index in range(1, len(value)):
        if not armed:
            armed = value[index] < arm_level
            continue
        if value[index] > fire_level:
            # last sample at or below mid before this one
            start = index
            while start > 0 and value[start - 1] > mid:
                start -= 1
            before, after = value[start - 1], value[start]
            share = (mid - before) / (after - before) if after != before else 0.0
            found.append(time[start - 1] + share * (time[start] - time[start - 1]))
            armed = False
    return np.array(found)


def logic_edges(time, signal, vdd, rising=True):
    return crossings(time, signal, 0.3 * vdd, 0.7 * vdd, rising)


def photon_times(time, photon):
    peak = float(np.max(photon))
    if peak <= 0:
        return np.array([])
    return crossings(time, photon, 0.25 * peak, 0.5 * peak)


def score_train(events, vdd):
    """Missed, repeated and false counts, latching and latency of a photon train."""
    time = events["time"]
    photons = photon_times(time, events["photon"])
    if len(photons) == 0:
        raise EventsError("the train holds no photon")
    counts = logic_edges(time, events["count"], vdd)
    armed_at = logic_edges(time, events["arm"], vdd)
    if len(armed_at) == 0:
        raise EventsError("arm never rose, so no count can be judged")
    counts = counts[counts >= armed_at[0]]

    missed = repeated = 0
    latency, claimed = [], np.zeros(len(counts), dtype=bool)
    for photon in photons:
        inside = (counts >= photon) & (counts < photon + WINDOW_S) & ~claimed
        hits = np.flatnonzero(inside)
        if len(hits) == 0:
            missed += 1
            continue
        latency.append(counts[hits[0]] - photon)
        repeated += len(hits) - 1
        claimed |= inside
    false = int(np.count_nonzero(~claimed))

    wire = events["wire"]
    before = (time > photons[0] - 20e-9) & (time < photons[0] - 2e-9)
    if not np.any(before):
        raise EventsError("no samples of the wire current just before the first photon")
    bias = float(np.median(wire[before]))
    if bias <= 0:
        raise EventsError("the wire carries no bias before the first photon")
    checks = list(photons[1:] - 1e-9) + [time[-1]]
    latched = sum(np.interp(at, time, wire) < RECOVERED_SHARE * bias for at in checks)

    return {
        "photons": len(photons),
        "counts": len(counts),
        "missed": missed,
        "repeated": repeated,
        "false": false,
        "latched": int(latched),
        "errors": missed + repeated + false + int(latched),
        "latency_ns": 1e9 * float(np.mean(latency)) if latency else float("nan"),
        "latency_max_ns": 1e9 * float(np.max(latency)) if latency else float("nan"),
        "bias_ua": 1e6 * bias,
    }


def score_dark(events, vdd):
    """Counts after arm in a run with no photon."""
    time = events["time"]
    if len(photon_times(time, events["photon"])):
        raise EventsError("a dark run holds a photon")
    armed_at = logic_edges(time, events["arm"], vdd)
    if len(armed_at) == 0:
        raise EventsError("arm never rose, so the dark time was never judged")
    counts = logic_edges(time, events["count"], vdd)
    dark = 1e9 * float(time[-1] - armed_at[0])
    return {"counts": int(np.count_nonzero(counts >= armed_at[0])), "dark_ns": dark}


def score_wake(events, vdd):
    """Enable to the first valid count, worst over every rise of en.

    A valid count follows a photon within the window. An enable with no
    valid count before en falls again scores the whole time it was high.
    """
    time = events["time"]
    photons = photon_times(time, events["photon"])
    counts = logic_edges(time, events["count"], vdd)
    rises = logic_edges(time, events["en"], vdd)
    falls = logic_edges(time, events["en"], vdd, rising=False)
    if len(rises) == 0:
        raise EventsError("en never rose")
    waits = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        valid = [count for count in counts if rise < count < end
                 and np.any((photons <= count) & (count - photons < WINDOW_S) & (photons > rise))]
        waits.append((valid[0] if valid else end) - rise)
    return {"wake_ns": 1e9 * max(waits), "wakes": len(rises),
            "wake_best_ns": 1e9 * min(waits)}


SCORES = {"train": score_train, "dark": score_dark, "wake": score_wake}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in SCORES:
        print(f"usage: {argv[0]} {{{'|'.join(SCORES)}}} [FILE]", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("train_events: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "events.txt")
    try:
        events = read_events(path)
        missing = [name for name in COLUMNS if name not in events]
        if missing:
            raise EventsError(f"{path} lacks the columns {' '.join(missing)}")
        figures = SCORES[argv[1]](events, vdd)
    except EventsError as error:
        print(f"train_events: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
