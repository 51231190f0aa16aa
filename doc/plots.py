# ------------------------------------------------------------------
# plots.py  datasheet figures from the records in doc/
# ------------------------------------------------------------------

import csv
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_BYTES = 100_000


class PlotError(Exception):
    pass


def read(name):
    path = DOC / name
    if not path.is_file():
        raise PlotError(f"no record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by"):
        raise PlotError(f"{path} does not name its generator in its first line")
    rows = list(csv.DictReader(lines[1:]))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return lines[0][2:], rows


def column(rows, name, where=lambda row: True):
    try:
        return np.array([float(row[name]) for row in rows if where(row)])
    except (KeyError, ValueError) as error:
        raise PlotError(f"column {name}: {error}") from None


def note(figure, sources):
    lines = [line for source in sources for line in textwrap.wrap(source, 160)]
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=5, color="0.4", va="bottom")


def save(figure, name, *sources):
    note(figure, sources)
    path = DOC / name
    figure.savefig(path, dpi=110)
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {LIMIT_BYTES}")
    print(f"wrote {path} ({size} bytes)")


# ---------------------------------------------------------------- photon rate
def plot_rate():
    source, rows = read("sweep_rate.csv")
    poisson = [row for row in rows if row["arrivals"] == "poisson" and not row["error"]]
    rate = column(poisson, "rate_mhz")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)

    top.plot(rate, column(poisson, "counted_pct"), "o-", label="counted, model (Poisson)")
    top.plot(rate, column(poisson, "ideal_pct"), "s--", color="0.5", label="15 ns dead-time counter")
    for view, marker in (("model", "^"), ("schematic", "v")):
        trains = [row for row in rows if row["arrivals"] == "train" and row["view"] == view]
        top.plot(column(trains, "rate_mhz"), column(trains, "counted_pct"), marker, ms=8, ls="none",
                 label=f"regular train, {view}")
    top.set_ylabel("photons counted (%)")
    top.legend(fontsize=7, loc="lower left")
    top.grid(alpha=0.3)

    bottom.plot(rate, column(poisson, "latency_mean_ns"), "o-", label="mean")
    bottom.plot(rate, column(poisson, "latency_worst_ns"), "s--", label="worst")
    trains = [row for row in rows if row["arrivals"] == "train" and row["view"] == "schematic"]
    bottom.plot(column(trains, "rate_mhz"), column(trains, "latency_mean_ns"), "v", ms=8, ls="none",
                label="regular train, schematic, mean")
    bottom.set_xlabel("photon rate (MHz)")
    bottom.set_ylabel("photon to count (ns)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_rate.png", source)


# ---------------------------------------------------------------- bias code
def plot_code():
    source, rows = read("sweep_code.csv")
    spread_source, spread = read("bias_spread.csv")
    code = column(rows, "code")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, height_ratios=(2, 1))

    top.plot(code, column(rows, "transistor_ua"), "-", label="schematic, tt")
    top.plot(code, column(rows, "model_ua"), "--", label="model, tt")
    top.axhline(18.5, color="r", lw=0.8, label="switching current 18.5 uA")
    low = column(spread, "low_3sigma_ua")
    high = column(spread, "high_3sigma_ua")
    top.errorbar([30], [(low.min() + high.max()) / 2], yerr=[[(high.max() - low.min()) / 2]], fmt="none", ecolor="k",
                 capsize=4, label="code 30, 3 sigma of mismatch, five corners")
    top.set_ylabel("detector bias (uA)")
    top.legend(fontsize=7, loc="upper left")
    top.grid(alpha=0.3)

    inset = top.inset_axes((0.62, 0.08, 0.35, 0.38))
    mean, sigma = column(spread, "mean_ua"), column(spread, "sigma_ua")
    inset.errorbar(range(len(spread)), mean, yerr=3 * sigma, fmt="o", ms=3, capsize=3)
    inset.axhspan(14, 16, color="g", alpha=0.1)
    inset.set_xticks(range(len(spread)), [row["corner"] for row in spread], fontsize=5, rotation=30)
    inset.tick_params(labelsize=5)
    inset.set_title("code 30, mean and 3 sigma (uA)", fontsize=6)

    step = [(row["code"], row["transistor_step_lsb"], row["model_step_lsb"]) for row in rows if row["transistor_step_lsb"]]
    bottom.plot([float(c) for c, _, _ in step], [float(t) for _, t, _ in step], ".-", label="schematic")
    bottom.plot([float(c) for c, _, _ in step], [float(m) for _, _, m in step], ".", label="model")
    bottom.set_xlabel("dac code")
    bottom.set_ylabel("step (LSB)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "plot_code.png", source, spread_source)


# ---------------------------------------------------------------- jitter
SHARES = [("share_input_pct", "input device"), ("share_cascode_pct", "cascode"), ("share_load_pct", "load"),
          ("share_gatebias_pct", "gate bias"), ("share_rb_pct", "Rb"), ("share_rl_pct", "R_L"),
          ("share_fbamp_pct", "fbamp"), ("share_cmp_pct", "comparator"), ("share_rest_pct", "other")]


def plot_jitter():
    source, rows = read("jitter.csv")
    if [row["corner"] for row in rows] != CORNERS:
        raise PlotError(f"jitter.csv holds corners {[row['corner'] for row in rows]}")
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6), width_ratios=(1, 1.4))
    place = np.arange(len(rows))

    jitter = column(rows, "jitter_ps")
    left.bar(place, jitter, color="C0")
    left.axhline(40, color="r", lw=0.8, label="limit 40 ps")
    left.axhline(25, color="orange", lw=0.8, ls="--", label="stretch 25 ps")
    for x, value in zip(place, jitter):
        left.text(x, value + 0.5, f"{value:.1f}", ha="center", fontsize=7)
    left.set_xticks(place, CORNERS, fontsize=7, rotation=30)
    left.set_ylabel("jitter, rms (ps)")
    left.legend(fontsize=6, loc="lower right")

    bottom = np.zeros(len(rows))
    for index, (name, label) in enumerate(SHARES):
        share = column(rows, name)
        right.bar(place, share, bottom=bottom, label=label, color=plt.cm.tab10(index))
        bottom += share
    right.set_xticks(place, CORNERS, fontsize=7, rotation=30)
    right.set_ylabel("share of noise power (%)")
    right.set_ylim(0, 100)
    right.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_jitter.png", source)


# ---------------------------------------------------------------- wake
DIGITAL = ["en", "en_bias", "replica", "preset", "hold", "arm", "count"]


def plot_wake():
    source, rows = read("wake_trace.csv")
    time = column(rows, "time_ns")
    figure, (logic, analog, wire) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True, height_ratios=(2.2, 1.2, 1))

    vdd = column(rows, "en").max()
    for index, name in enumerate(DIGITAL):
        level = column(rows, name) / vdd
        logic.plot(time, level * 0.8 + (len(DIGITAL) - 1 - index), lw=1)
    logic.set_yticks([len(DIGITAL) - 1 - index + 0.4 for index in range(len(DIGITAL))], DIGITAL, fontsize=7)
    logic.set_ylim(-0.2, len(DIGITAL))
    logic.grid(axis="x", alpha=0.3)

    photon = column(rows, "photon_ua")
    for when in time[photon > 0.1]:
        for axis in (logic, analog, wire):
            axis.axvline(when, color="0.8", lw=0.6, zorder=0)

    analog.plot(time, column(rows, "aout"), label="aout")
    analog.plot(time, column(rows, "vload"), label="vload")
    analog.set_ylabel("V")
    analog.legend(fontsize=7, loc="upper left")
    analog.grid(alpha=0.3)

    wire.plot(time, column(rows, "wire_ua"), color="C3")
    wire.set_ylabel("wire (uA)")
    wire.set_xlabel("time (ns); grey lines are photons")
    wire.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "plot_wake.png", source)


def main():
    try:
        for plot in (plot_rate, plot_code, plot_jitter, plot_wake):
            plot()
    except PlotError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
