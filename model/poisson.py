# ------------------------------------------------------------------
# poisson.py  seeded photon arrivals and their bench source
# ------------------------------------------------------------------

import numpy as np

# Every run of the rate sweep draws its arrivals from
# numpy.random.default_rng((SEED_POISSON, rate in kHz, run index)).
SEED_POISSON = 12345

# bench photon, as in the train bench
PHOTON_A = 1e-6
PHOTON_EDGE_S = 20e-12
PHOTON_TOP_S = 100e-12


class ArrivalsError(Exception):
    pass


# ---------------------------------------------------------------- arrivals
def run_seed(rate_hz, run):
    if not rate_hz > 0 or run < 0:
        raise ArrivalsError(f"no seed for a rate of {rate_hz} Hz and run {run}")
    return (SEED_POISSON, int(round(rate_hz / 1e3)), int(run))


def arrivals(rate_hz, photons, start_s, seed):
    """Photon times after start_s, with exponential gaps of mean 1/rate_hz.

    A time is the half-height point of the photon's rising edge.
    """
    if not rate_hz > 0:
        raise ArrivalsError(f"the photon rate must be positive, not {rate_hz}")
    if photons < 1:
        raise ArrivalsError(f"a run needs one photon or more, not {photons}")
    generator = np.random.default_rng(seed)
    gaps = generator.exponential(1.0 / rate_hz, int(photons))
    return start_s + np.cumsum(gaps)


def ideal_counts(photons, dead_s):
    """Photons an ideal counter keeps if it ignores any photon within dead_s of its last count."""
    photons = np.asarray(photons, dtype=float)
    if len(photons) and np.any(np.diff(photons) < 0):
        raise ArrivalsError("the photon times are not in order")
    kept, last = 0, -np.inf
    for photon in photons:
        if photon - last >= dead_s:
            kept += 1
            last = photon
    return kept


# ---------------------------------------------------------------- bench source
def photon_current(photons):
    """(time, current) corners of the summed photon pulses.

    Pulses closer than their own length overlap and add, as two photons on
    the photon port of the detector model would.
    """
    photons = np.sort(np.asarray(photons, dtype=float))
    if len(photons) == 0:
        raise ArrivalsError("the source holds no photon")
    if photons[0] < PHOTON_EDGE_S:
        raise ArrivalsError(f"a photon at {photons[0]:.4g} s starts before the run")
    starts = photons - PHOTON_EDGE_S / 2
    offsets = np.array([0.0, PHOTON_EDGE_S, PHOTON_EDGE_S + PHOTON_TOP_S, 2 * PHOTON_EDGE_S + PHOTON_TOP_S])
    corners = np.unique(np.round((starts[:, None] + offsets).ravel(), 15))

    current = np.zeros_like(corners)
    length = offsets[-1]
    for start in starts:
        inside = (corners > start) & (corners < start + length)
        elapsed = corners[inside] - start
        shape = np.minimum(np.minimum(elapsed / PHOTON_EDGE_S, 1.0), (length - elapsed) / PHOTON_EDGE_S)
        current[inside] += PHOTON_A * shape
    return corners, current


def photon_source(name, node, photons):
    """ngspice PWL current source into node, with continuation lines."""
    corners, current = photon_current(photons)
    points = [f"{time * 1e9:.5f}n {value * 1e6:.6g}u" for time, value in zip(corners, current)]
    lines = [f"{name} 0 {node} pwl(0 0"]
    for first in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)
