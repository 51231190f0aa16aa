# ------------------------------------------------------------------
# record.py  datasheet records from signoff sim run folders
# ------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")

JITTER_COLUMNS = ["jitter_ps", "slope_v_per_ns", "sigma_mv", "share_input_pct", "share_cascode_pct", "share_load_pct",
                  "share_gatebias_pct", "share_rb_pct", "share_rl_pct", "share_fbamp_pct", "share_cmp_pct", "share_rest_pct"]
POWER_BLOCKS = ["bias", "dac", "refs", "amp", "fbamp", "cmp", "latch", "delay", "shunt"]
TRACE_COLUMNS = ["en", "en_bias", "replica", "preset", "hold", "arm", "aout", "vload", "det", "count", "photon", "wire"]


class RecordError(Exception):
    pass


def printed(log):
    """Every 'name = number' line of a run log; a name printed twice keeps its last value."""
    if not log.is_file():
        raise RecordError(f"no run log {log}")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                values[match[1]] = match[2]
    return values


def number(values, name, log):
    value = values.get(name)
    if not isinstance(value, float) or not np.isfinite(value):
        raise RecordError(f"{log} printed no number for {name} (got {value!r})")
    return value


def header(bench, corners, commit, note=""):
    return (f"# written by doc/record.py {bench} from signoff sim signoff/urbeam.toml {bench} --corner {corners} "
            f"at commit {commit}, view schematic{note}\n")


# ---------------------------------------------------------------- jitter
def record_jitter(folder, commit):
    lines = ["corner," + ",".join(JITTER_COLUMNS)]
    for corner in CORNERS:
        log = folder / "spec" / "jitter" / corner / "run.log"
        values = printed(log)
        lines.append(corner + "," + ",".join(f"{number(values, name, log):.5g}" for name in JITTER_COLUMNS))
    text = header("jitter", ",".join(CORNERS), commit) + "\n".join(lines) + "\n"
    return ROOT / "doc" / "jitter.csv", text


# ---------------------------------------------------------------- bias
def record_bias(folder, commit):
    lines = ["corner,samples,mean_ua,sigma_ua,low_3sigma_ua,high_3sigma_ua"]
    for corner in CORNERS:
        logs = sorted((folder / "spec" / "bias").glob(f"{corner}_sample_*/run.log"))
        if len(logs) < 2:
            raise RecordError(f"no mismatch samples of bias at {corner} in {folder}")
        currents = np.array([number(printed(log), "ibias_ua", log) for log in logs])
        mean, sigma = currents.mean(), currents.std(ddof=1)
        lines.append(f"{corner},{len(currents)},{mean:.5g},{sigma:.4g},{mean - 3 * sigma:.5g},{mean + 3 * sigma:.5g}")
    text = header("bias", ",".join(CORNERS), commit, ", mismatch samples of the bias row") + "\n".join(lines) + "\n"
    return ROOT / "doc" / "bias_spread.csv", text


# ---------------------------------------------------------------- power
def record_power(folder, commit):
    log = folder / "spec" / "power_split" / "tt" / "run.log"
    values = printed(log)
    vdd = 1.2
    lines = ["block,current_ua,power_uw"]
    for block in POWER_BLOCKS:
        current = number(values, f"i_{block}_ua", log)
        lines.append(f"{block},{current:.4g},{current * vdd:.4g}")
    wire = number(values, "i_wire_ua", log)
    if wire < 10:
        raise RecordError(f"{log}: the wire carries {wire:.3g} uA, so the operating point is latched")
    iref = number(values, "i_iref_ua", log)
    lines.append(f"iref,{iref:.4g},{iref * vdd:.4g}")
    text = header("power_split", "tt", commit, ", operating point armed and idle") + "\n".join(lines) + "\n"
    return ROOT / "doc" / "power_split.csv", text


# ---------------------------------------------------------------- wake waveform
def record_wake(folder, commit, step_ns=1.0):
    trace = folder / "spec" / "wake_trace" / "tt" / "trace.txt"
    if not trace.is_file():
        raise RecordError(f"no {trace}")
    data = np.genfromtxt(trace, names=True)
    missing = [name for name in ["time", *TRACE_COLUMNS] if name not in (data.dtype.names or ())]
    if missing or data.size < 100:
        raise RecordError(f"{trace} lacks {missing or 'rows'}")
    time = data["time"] * 1e9
    grid = np.arange(0.0, np.floor(time[-1]) + step_ns / 2, step_ns)

    # The 100 ps photon pulses fall between grid points, so the photon
    # column keeps the peak of each bin rather than a sample.
    bins = np.clip(np.searchsorted(grid, time, side="right") - 1, 0, grid.size - 1)
    photon = np.zeros(grid.size)
    np.maximum.at(photon, bins, data["photon"] * 1e6)

    scale = {"det": 1e3, "wire": 1e6}
    columns = [grid] + [photon if name == "photon" else np.interp(grid, time, data[name] * scale.get(name, 1.0))
                        for name in TRACE_COLUMNS]
    names = ["time_ns", "en", "en_bias", "replica", "preset", "hold", "arm", "aout", "vload", "det_mv", "count",
             "photon_ua", "wire_ua"]
    rows = [",".join(f"{value:.4g}" for value in row) for row in np.column_stack(columns)]
    text = header("wake_trace", "tt", commit, f", first wake, resampled to {step_ns:g} ns") + ",".join(names) + "\n"
    return ROOT / "doc" / "wake_trace.csv", text + "\n".join(rows) + "\n"


# ---------------------------------------------------------------- datasheet tables
def rst_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    return text + ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines] + [rule]


def csv_rows(text):
    lines = text.splitlines()[1:]
    names = lines[0].split(",")
    return [dict(zip(names, line.split(","))) for line in lines[1:]]


def jitter_table(text):
    rows = csv_rows(text)
    names = ["jitter_ps", "slope_v_per_ns", *(name for name in JITTER_COLUMNS if name.startswith("share_"))]
    header = ["Corner", "Jitter (ps)", "Slope (V/ns)", "Input", "Cascode", "Load", "Gate bias", "Rb", "R_L", "fbamp",
              "Comparator", "Other"]
    lines = [[row["corner"], *(f"{float(row[name]):.3f}" if name == "slope_v_per_ns" else f"{float(row[name]):.1f}"
                               for name in names)] for row in rows]
    return ["The shares are in % of the noise power."] + [""] + rst_table(header, lines)


# Budget of the plan by block, in uW at tt.
PLAN_UW = {"bias": "4", "dac": "18 (detector)", "refs": "5", "amp": "12", "fbamp": "1.5 (with delay)", "cmp": "5",
           "latch": "3 (logic, switching)", "delay": "", "shunt": "", "iref": "1.2"}
BLOCK_NAMES = {"cmp": "comparator", "iref": "iref (reference)"}


def small(value):
    return f"{value:.2f}" if value >= 0.005 else "under 0.01"


def power_table(text):
    rows = csv_rows(text)
    lines = [[BLOCK_NAMES.get(row["block"], row["block"]), small(float(row["current_ua"])), small(float(row["power_uw"])),
              PLAN_UW[row["block"]]] for row in rows]
    total = sum(float(row["power_uw"]) for row in rows)
    lines.append(["total, static", small(sum(float(row["current_ua"]) for row in rows)), small(total), "50"])
    return rst_table(["Block", "Current (uA)", "Power (uW)", "Plan (uW)"], lines)


def bias_table(text):
    rows = csv_rows(text)
    lines = [[row["corner"], row["samples"], f"{float(row['mean_ua']):.3f}", f"{float(row['sigma_ua']):.3f}",
              f"{float(row['low_3sigma_ua']):.2f}", f"{float(row['high_3sigma_ua']):.2f}"] for row in rows]
    return rst_table(["Corner", "Samples", "Mean (uA)", "Sigma (uA)", "-3 sigma (uA)", "+3 sigma (uA)"], lines)


TABLES = {"jitter": jitter_table, "power": power_table, "bias": bias_table}


def update_datasheet(key, block, path=ROOT / "doc" / "datasheet.rst"):
    begin, end = f".. {key} begin (written by doc/record.py)", f".. {key} end"
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RecordError(f"{path} needs one '{begin}' line and one '{end}' line")
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    path.write_text(head + begin + "\n\n" + "\n".join(block) + "\n\n" + end + tail)


RECORDS = {"jitter": record_jitter, "bias": record_bias, "power": record_power, "wake": record_wake}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record.py", description="Write a datasheet record from a signoff sim folder.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("folder", type=pathlib.Path, help="the --out folder of signoff sim")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise RecordError(f"commit {args.commit!r} is not a hash")
        path, text = RECORDS[args.record](args.folder, args.commit)
    except RecordError as error:
        print(f"record.py: error: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    print(f"wrote {path}")
    if args.record in TABLES:
        try:
            update_datasheet(args.record, TABLES[args.record](text))
        except RecordError as error:
            print(f"record.py: error: {error}", file=sys.stderr)
            return 1
        print(f"wrote the {args.record} table of doc/datasheet.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
