# ------------------------------------------------------------------
# train_events.py  count events of a photon-train transient
# ------------------------------------------------------------------
"""Reads events.txt that a bench writes with wrdata and prints its figures.

    python3 tools/train_events.py MODE [FILE]

MODE is train, pair, dark or wake. FILE defaults to $SIGNOFF_DIR/events.txt.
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

# Random arrivals come closer than the window, so a count there is given to
# the last photon at least this long before it. A photon that arrives while
# the count is blanked is counted as the blanking ends, as little as 1.8 ns
# after it, so the floor sits below that. Two photons closer than about
# 2.5 ns share one count, which goes to the later one.
LATENCY_FLOOR_S = 1e-9

# Under random arrivals the wire may still be low at the next photon. It is
# latched where it stays below its recovered share for longer than this,
# or where the run ends with it low.
LATCHED_S = 100e-9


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


def bias_before(time, wire, first_photon):
    """Median wire current in the 18 ns that end 2 ns before the first photon."""
    before = (time > first_photon - 20e-9) & (time < first_photon - 2e-9)
    if not np.any(before):
        raise EventsError("no samples of the wire current just before the first photon")
    bias = float(np.median(wire[before]))
    if bias <= 0:
        raise EventsError("the wire carries no bias before the first photon")
    return bias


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
    bias = bias_before(time, wire, photons[0])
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


def assign_counts(photons, counts, floor=LATENCY_FLOOR_S, window=WINDOW_S):
    """Index of the photon that each count belongs to, or -1 for a count of no photon.

    A count belongs to the last photon that arrived at least floor and less
    than window before it.
    """
    photons = np.asarray(photons, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if np.any(np.diff(photons) < 0):
        raise EventsError("the photon times are not in order")
    owners = np.searchsorted(photons, counts - floor, side="right") - 1
    found = owners >= 0
    found[found] = counts[found] - photons[owners[found]] < window
    return np.where(found, owners, -1)


def low_stretches(time, signal, level, longest):
    """Stretches below level that last longer than longest, or that reach the end."""
    low = np.concatenate([[False], np.asarray(signal) < level, [False]])
    edges = np.flatnonzero(np.diff(low.astype(int)))
    falls, rises = edges[0::2], edges[1::2]
    found = 0
    for fall, rise in zip(falls, rises):
        if rise == len(time) or time[rise - 1] - time[fall] > longest:
            found += 1
    return found


def score_arrivals(events, photons, vdd, close_s=None):
    """Counts of photons at given times, which may come closer than the window.

    close_s, if given, also splits off the missed photons that arrived
    within close_s of the photon before them.
    """
    time = events["time"]
    photons = np.asarray(photons, dtype=float)
    if len(photons) == 0:
        raise EventsError("the run holds no photon")
    if np.any(np.diff(photons) < 0):
        raise EventsError("the photon times are not in order")
    if photons[-1] > time[-1]:
        raise EventsError("a photon arrives after the end of the run")
    armed_at = logic_edges(time, events["arm"], vdd)
    if len(armed_at) == 0:
        raise EventsError("arm never rose, so no count can be judged")
    if photons[0] < armed_at[0]:
        raise EventsError("a photon arrives before arm")
    counts = logic_edges(time, events["count"], vdd)
    counts = counts[counts >= armed_at[0]]

    owners = assign_counts(photons, counts)
    per_photon = np.bincount(owners[owners >= 0], minlength=len(photons))
    counted = int(np.count_nonzero(per_photon))
    owned, first = np.unique(owners, return_index=True)
    first, owned = first[owned >= 0], owned[owned >= 0]
    latency = counts[first] - photons[owned]

    wire = events["wire"]
    bias = bias_before(time, wire, photons[0])
    watched = int(np.searchsorted(time, photons[0] - 2e-9))

    figures = {
        "photons": len(photons),
        "counts": len(counts),
        "counted": counted,
        "missed": len(photons) - counted,
        "repeated": int(np.sum(np.maximum(per_photon - 1, 0))),
        "false": int(np.count_nonzero(owners < 0)),
        "latched": low_stretches(time[watched:], wire[watched:], RECOVERED_SHARE * bias, LATCHED_S),
        "latency_ns": 1e9 * float(np.mean(latency)) if counted else float("nan"),
        "latency_max_ns": 1e9 * float(np.max(latency)) if counted else float("nan"),
        "bias_ua": 1e6 * bias,
    }
    if close_s is not None:
        gaps = np.diff(np.concatenate([[-np.inf], photons]))
        figures["missed_close"] = int(np.count_nonzero((per_photon == 0) & (gaps < close_s)))
    return figures


def score_pair(events, vdd):
    """Counts and latching of a few photons that may come closer than the window.

    The photons are read from the run itself. A wire is latched where it
    stays below its recovered share for longer than LATCHED_S, or where the
    run ends with it low.
    """
    return score_arrivals(events, photon_times(events["time"], events["photon"]), vdd)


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


SCORES = {"train": score_train, "pair": score_pair, "dark": score_dark, "wake": score_wake}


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
