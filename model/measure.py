# ------------------------------------------------------------------
# measure.py  block measurements and parameter fits of the model
# ------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import least_squares, minimize_scalar
from scipy.signal import lfilter


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- tables
def read_table(path, names):
    """{column: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header:
        raise MeasureError(f"{path} has no header line")
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of another width than its header")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not all numbers") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    found = dict(zip((name.lower() for name in header), table.T))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


# ---------------------------------------------------------------- crossings
def crossing(time, signal, level, rising=True, after=None):
    """First time after `after` at which signal passes level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float) - level
    if not rising:
        value = -value
    start = 0 if after is None else int(np.searchsorted(time, after))
    below = value[start:-1] < 0
    above = value[start + 1:] >= 0
    hits = np.flatnonzero(below & above)
    if len(hits) == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"the signal does not {edge} through {level:.4g}"
                           + ("" if after is None else f" after {after:.4g} s"))
    index = start + hits[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def latency(time, photon, count, vdd, after=0.0):
    """Photon to count: half height of the photon pulse to count at vdd/2, both rising."""
    peak = float(np.max(photon))
    if not peak > 0:
        raise MeasureError("the run holds no photon")
    start = crossing(time, photon, 0.5 * peak, True, after)
    try:
        end = crossing(time, count, 0.5 * vdd, True, start)
    except MeasureError:
        raise MeasureError("count never rose after the photon") from None
    return end - start


def value_at(time, signal, at):
    """signal at time at, interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, np.asarray(signal, dtype=float)))


def error_pct(model, transistor):
    if not transistor > 0 or not model > 0:
        raise MeasureError(f"latencies must be positive, not {model} and {transistor}")
    return 100.0 * abs(model - transistor) / transistor


# ---------------------------------------------------------------- amplifier
def amplifier_response(freq, gain, tau_1, tau_2, tau_loop):
    """Gate to aout of the model, loop closed by its integrator."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return -gain / ((1 + s * tau_1) * (1 + s * tau_2) + 1 / (s * tau_loop))


def fit_amplifier(freq, response):
    """gain, tau_1, tau_2 and tau_loop from the closed-loop gate-to-aout .ac table."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 8 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the amplifier table needs eight or more rising frequencies")
    peak = int(np.argmax(np.abs(response)))
    if response[peak].real >= 0:
        raise MeasureError("the amplifier does not invert at its peak gain")
    gain_mid = abs(response[peak])
    upper = np.flatnonzero((np.arange(len(freq)) > peak) & (np.abs(response) < gain_mid / math.sqrt(2)))
    lower = np.flatnonzero((np.arange(len(freq)) < peak) & (np.abs(response) < gain_mid / math.sqrt(2)))
    if len(upper) == 0 or len(lower) == 0:
        raise MeasureError("the amplifier table does not span both corners of the band")
    f_high = freq[upper[0]]
    f_low = freq[lower[-1]]

    def residual(log_params):
        model = amplifier_response(freq, *np.exp(log_params))
        ratio = np.log(model / response)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([gain_mid * 2, 1 / (2 * np.pi * f_high), 1 / (2 * np.pi * freq[-1]) * 3,
                    1 / (2 * np.pi * f_low)])
    found = least_squares(residual, start, method="lm", max_nfev=4000)
    gain, tau_1, tau_2, tau_loop = np.exp(found.x)
    if tau_2 > tau_1:
        tau_1, tau_2 = tau_2, tau_1
    rms = float(np.sqrt(np.mean(residual(np.log([gain, tau_1, tau_2, tau_loop])) ** 2)))
    return {"gain": gain, "tau_1": tau_1, "tau_2": tau_2, "tau_loop": tau_loop, "fit_rms": rms}


def band(freq, response):
    """Peak gain in dB and the upper -3 dB frequency."""
    magnitude = np.abs(np.asarray(response))
    peak = int(np.argmax(magnitude))
    above = np.flatnonzero((np.arange(len(freq)) > peak) & (magnitude < magnitude[peak] / math.sqrt(2)))
    if len(above) == 0:
        raise MeasureError("the gain does not fall 3 dB above its peak within the table")
    index = above[0]
    # interpolate in log frequency
    low, high = magnitude[index - 1], magnitude[index]
    share = (magnitude[peak] / math.sqrt(2) - low) / (high - low)
    f_corner = math.exp(math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1])))
    return 20 * math.log10(magnitude[peak]), f_corner


def gain_db_at(freq, response, at):
    magnitude = np.abs(np.asarray(response))
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the table")
    return 20 * math.log10(float(np.interp(math.log(at), np.log(freq), magnitude)))


# ---------------------------------------------------------------- coupling and pad
def gate_impedance(freq, c_gate, r_b, c_f, r_f):
    """From the gate to ground: Cg beside Rb into the gfilt node, which Cf and Rf hold."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    filter_node = 1 / (s * c_f + 1 / r_f)
    return 1 / (s * c_gate + 1 / (r_b + filter_node))


def coupling_response(freq, c_c, c_gate, r_b, c_f, r_f):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gate = gate_impedance(freq, c_gate, r_b, c_f, r_f)
    return gate / (gate + 1 / (s * c_c))


def fit_coupling(freq, response, c_c, start=(30e-15, 15e3, 0.5e-12, 200e3)):
    """c_gate, r_b, c_f and r_f of the Cc network from the det-to-gate .ac table."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 8:
        raise MeasureError("the coupling table needs eight or more frequencies")
    if response[-1].real <= 0 or abs(response[-1]) > 1:
        raise MeasureError("the gate does not follow det in phase and below it at high frequency")

    def residual(log_params):
        ratio = np.log(coupling_response(freq, c_c, *np.exp(log_params)) / response)
        return np.concatenate([ratio.real, ratio.imag])

    found = least_squares(residual, np.log(start), method="lm", max_nfev=4000)
    c_gate, r_b, c_f, r_f = np.exp(found.x)
    rms = float(np.sqrt(np.mean(residual(found.x) ** 2)))
    return {"c_gate": c_gate, "r_b": r_b, "c_f": c_f, "r_f": r_f, "fit_rms": rms}


def det_capacitance(freq, admittance, c_c, c_gate, r_b, c_f, r_f):
    """Capacitance at det less the Cc network, as the median over the table."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    network = 1 / (1 / (s * c_c) + gate_impedance(freq, c_gate, r_b, c_f, r_f))
    rest = (np.asarray(admittance) - network).imag / (2 * np.pi * np.asarray(freq))
    value = float(np.median(rest))
    if not value > 0:
        raise MeasureError(f"det shows a capacitance of {value:.3g} F")
    return value


# ---------------------------------------------------------------- DAC and shunt
def fit_dac(codes, currents):
    """Current at code 0 as measured, and of each of the six bits by least squares."""
    codes = np.asarray(codes, dtype=int)
    currents = np.asarray(currents, dtype=float)
    if len(codes) != len(currents):
        raise MeasureError("the DAC table has codes and currents of different lengths")
    if np.any((codes < 0) | (codes > 63)):
        raise MeasureError("a DAC code lies outside 0 to 63")
    if np.count_nonzero(codes == 0) != 1:
        raise MeasureError("the DAC table needs code 0 once")
    zero = float(currents[codes == 0][0])
    bits = ((codes[:, None] >> np.arange(6)) & 1).astype(float)
    if np.linalg.matrix_rank(bits) < 6:
        raise MeasureError("the DAC codes do not set every bit apart")
    solution, *_ = np.linalg.lstsq(bits, currents - zero, rcond=None)
    worst = float(np.max(np.abs(bits @ solution + zero - currents)))
    return {"i_zero": max(zero, 0.0), "i_bits": [float(value) for value in solution], "worst_a": worst}


def shunt_conductances(r_open, r_closed):
    """Conductance of the closed legs by code, from R_L alone and R_sh in parallel with R_L."""
    if not r_open > 0:
        raise MeasureError(f"the open shunt reads {r_open} Ohm")
    found = []
    for code, value in enumerate(r_closed):
        if not 0 < value < r_open:
            raise MeasureError(f"the shunt at qw = {code} reads {value} Ohm against {r_open} Ohm open")
        found.append(1 / value - 1 / r_open)
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise MeasureError("the shunt conductance does not rise with qw")
    return found


# ---------------------------------------------------------------- comparator and latch
def step(x, width):
    return 0.5 * (1 + np.tanh(np.asarray(x) / width))


def lag(samples, tau, dt, start):
    """First-order lag of a sampled target on a uniform grid, exact for a held input."""
    decay = math.exp(-dt / tau)
    out, _ = lfilter([1 - decay], [1, -decay], samples, zi=[decay * start])
    return np.concatenate([[start], out[:-1]])


def comparator_state(grid, aout, v_th, v_od, tau_cmp):
    """cmp state of the model driven by aout. fire rises as it passes one half."""
    target = step(v_th - aout, v_od)
    return lag(target, tau_cmp, grid[1] - grid[0], target[0])


def latch_rise(grid, drive, tau_set):
    """Latch state from 0 with arm high and no reset, as the model integrates it."""
    dt = grid[1] - grid[0]
    q = np.empty_like(drive)
    value = 0.0
    for index, set_now in enumerate(drive):
        q[index] = value
        value += dt / tau_set * (set_now * (1 - value) + 4 * value * (1 - value) * (value - 0.5))
        value = min(max(value, 0.0), 1.0)
    return q


def step_delays(time, aout, fire, count, rst, v_th, vdd, starts):
    """Per aout step: crossing of v_th, fire and count rising, count and rst falling."""
    found = []
    for start in starts:
        cross = crossing(time, aout, v_th, False, start)
        fire_at = crossing(time, fire, 0.5 * vdd, True, cross)
        count_at = crossing(time, count, 0.5 * vdd, True, cross)
        count_fall = crossing(time, count, 0.5 * vdd, False, count_at)
        rst_rise = crossing(time, rst, 0.5 * vdd, True, count_at)
        rst_fall = crossing(time, rst, 0.5 * vdd, False, rst_rise)
        found.append({"start": start, "cross": cross, "fire": fire_at - cross, "count": count_at - cross,
                      "width": count_fall - count_at, "blank": rst_fall - count_fall})
    return found


def fit_comparator(time, aout, v_th, starts, fire_delays, window=25e-9, dt=5e-12):
    """v_od and tau_cmp from the fire delays of aout steps through v_th."""
    if len(starts) != len(fire_delays) or len(starts) < 3:
        raise MeasureError("the comparator fit needs three or more steps, each with its delay")
    time, aout = np.asarray(time, dtype=float), np.asarray(aout, dtype=float)
    pieces = []
    for start in starts:
        grid = np.arange(start - 1e-9, start + window, dt)
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise MeasureError(f"the step at {start:.4g} s runs outside the waveform")
        sampled = np.interp(grid, time, aout)
        pieces.append((grid, sampled, crossing(grid, sampled, v_th, False, start)))
    measured = np.asarray(fire_delays, dtype=float)
    if np.any(measured <= 0):
        raise MeasureError("a fire delay is not positive")

    def delays(params):
        v_od, tau_cmp = np.exp(params)
        found = []
        for grid, sampled, cross in pieces:
            state = comparator_state(grid, sampled, v_th, v_od, tau_cmp)
            try:
                found.append(crossing(grid, state, 0.5, True, cross) - cross)
            except MeasureError:
                found.append(grid[-1] - cross)
        return np.asarray(found)

    def residual(params):
        return (delays(params) - measured) / measured

    start = np.log([10e-3, 0.5 * np.min(measured)])
    found = least_squares(residual, start, bounds=(np.log([1e-4, 1e-12]), np.log([0.5, 1e-7])), diff_step=0.02)
    v_od, tau_cmp = np.exp(found.x)
    return {"v_od": v_od, "tau_cmp": tau_cmp, "delays": delays(found.x)}


def fit_latch(latch_delays, dt=2e-12):
    """tau_set from fire-to-count delays, with the set drive stepping at fire."""
    target = float(np.mean(latch_delays))
    if not target > 0:
        raise MeasureError(f"count rose {target:.3g} s after fire")
    grid = np.arange(0, 20 * target, dt)
    drive = np.ones_like(grid)

    def delay(tau_set):
        return crossing(grid, latch_rise(grid, drive, tau_set), 0.5)

    found = minimize_scalar(lambda log_tau: (delay(math.exp(log_tau)) - target) ** 2,
                            bounds=(math.log(target / 50), math.log(5 * target)), method="bounded")
    tau_set = math.exp(found.x)
    return {"tau_set": tau_set, "delay": delay(tau_set)}


def reset_delay(tau_set, dt=2e-12):
    """Latch from 1 to 0.5 with reset asserted, as the model integrates it."""
    value, elapsed = 1.0, 0.0
    while value > 0.5:
        value += dt / tau_set * (-value + 4 * value * (1 - value) * (value - 0.5))
        elapsed += dt
        if elapsed > 100 * tau_set:
            raise MeasureError("the latch does not reset")
    return elapsed


def ramp_time(widths, blanks, tau_set):
    """t_ramp that gives the measured count width plus blanking."""
    dead = float(np.mean(widths) + np.mean(blanks))
    value = 0.5 * (dead - reset_delay(tau_set))
    if not value > 0:
        raise MeasureError(f"count width and blanking add up to {dead:.3g} s")
    return value


# ---------------------------------------------------------------- shunt edges
def shunt_edges(time, count, pad, vdd, starts):
    """Per step: count rising to the pad's fall through mid swing, and count falling to its rise."""
    found = []
    for start in starts:
        count_rise = crossing(time, count, 0.5 * vdd, True, start)
        count_fall = crossing(time, count, 0.5 * vdd, False, count_rise)
        before = (time >= count_rise - 3e-9) & (time <= count_rise - 1e-9)
        during = (time >= count_rise) & (time <= count_fall)
        if not np.any(before) or not np.any(during):
            raise MeasureError(f"no pad samples around the count at {count_rise:.4g} s")
        v_open, v_closed = float(np.median(pad[before])), float(np.min(pad[during]))
        if not v_open > 2 * v_closed:
            raise MeasureError(f"the pad falls only from {v_open:.3g} to {v_closed:.3g} V while the shunt is closed")
        middle = 0.5 * (v_open + v_closed)
        closed_at = crossing(time, pad, middle, False, count_rise - 1e-9)
        opened_at = crossing(time, pad, middle, True, count_fall - 1e-9)
        found.append({"close": closed_at - count_rise, "open": opened_at - count_fall,
                      "v_open": v_open, "v_closed": v_closed})
    return found


def switch_on(closed, width=0.1):
    """Share of the leg conductance at a shunt state; the switch conducts past one half."""
    return step(np.asarray(closed) - 0.5, width)


def shunt_delay(closing, tau, c_det, r_read, g_leg, current, dt=2e-12, span=20e-9):
    """Time from the quench edge to the pad's mid swing, as the model integrates it."""
    closed = 0.0 if closing else 1.0
    target = 1.0 - closed
    pad = current / (1 / r_read + g_leg * switch_on(closed))
    final = current / (1 / r_read + g_leg * switch_on(target))
    middle = 0.5 * (pad + final)
    elapsed = 0.0
    decay = math.exp(-dt / tau)
    while (pad - middle) * (final - middle) < 0:
        closed = target + (closed - target) * decay
        pad += dt * (current - pad * (1 / r_read + g_leg * switch_on(closed))) / c_det
        elapsed += dt
        if elapsed > span:
            raise MeasureError("the modelled pad does not reach mid swing")
    return elapsed


def fit_shunt(close_delays, open_delays, c_det, g_leg, v_open, v_closed):
    """tau_close and tau_open that give the measured pad edges.

    The pad's source and load are taken as one current into one resistor,
    both found from its open and closed levels and the leg conductance.
    """
    if not v_open > v_closed > 0:
        raise MeasureError(f"the pad levels {v_open:.3g} V open and {v_closed:.3g} V closed are out of order")
    r_read = (v_open / v_closed - 1) / g_leg
    current = v_open / r_read
    found = {}
    for name, closing, delays in (("tau_close", True, close_delays), ("tau_open", False, open_delays)):
        target = float(np.mean(delays))
        floor = shunt_delay(closing, 1e-13, c_det, r_read, g_leg, current)
        if not target > floor:
            raise MeasureError(f"the pad edge of {target:.3g} s is faster than its own RC allows ({floor:.3g} s)")
        result = minimize_scalar(
            lambda log_tau: (shunt_delay(closing, math.exp(log_tau), c_det, r_read, g_leg, current) - target) ** 2,
            bounds=(math.log(1e-12), math.log(10 * target)), method="bounded")
        found[name] = math.exp(result.x)
    return found


# ---------------------------------------------------------------- swing
def swing(aout, v_base):
    low, high = float(np.min(aout)), float(np.max(aout))
    if not low < v_base < high:
        raise MeasureError(f"aout swings from {low:.3g} to {high:.3g} V, not across its {v_base:.3g} V baseline")
    return low, high
