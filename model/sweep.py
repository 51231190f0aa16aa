# ------------------------------------------------------------------
# sweep.py  rate and bias-code sweeps on the channel model
# ------------------------------------------------------------------
"""Sweeps of the fitted model, and the records that make sweeps keeps in doc/.

    python3 model/sweep.py rate            command of the sweep_rate bench
    python3 model/sweep.py code            command of the sweep_code bench
    python3 model/sweep.py record FOLDER   doc/sweep_rate.csv and doc/sweep_code.csv

The benches run under signoff and take the card of a model run from
URBEAM_PARAMETERS. FOLDER holds the --out folders of make sweeps.
"""

import csv
import io
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import fit  # noqa: E402
import poisson  # noqa: E402
import train_events  # noqa: E402
from fit import BenchError  # noqa: E402
from train_events import EventsError  # noqa: E402

# ---------------------------------------------------------------- rate sweep
RATES_HZ = (1e6, 2e6, 5e6, 10e6, 12.5e6, 15e6, 20e6, 25e6, 30e6)
PHOTONS_PER_RUN = 200
RUNS_PER_RATE = 5

# Arm crosses half supply at 846 ns. Photons come after FIRST_S, and a
# Poisson run goes on for TAIL_S after its last photon so that a wire that
# has not recovered by then is taken as latched.
FIRST_S = 880e-9
TAIL_S = 200e-9

# The dead-time budget of the quench cycle. A photon missed within it of
# the photon before is expected to be missed by an active-quench channel.
DEAD_TIME_S = 15e-9

# Regular trains of the transistor benches, run on the model beside them
TRAINS = {12.5e6: "train", 20e6: "train20"}
TRAIN_PHOTONS = 12

# ---------------------------------------------------------------- code sweep
CODES = range(64)
LSB_A = 0.5e-6
ISW_A = 18.5e-6
CODE_VALUES = "codes.txt"

RATE_COLUMNS = ("rate_mhz", "arrivals", "view", "photons", "counted", "counted_pct", "missed", "missed_close",
                "ideal_pct", "repeated", "false", "latched", "latency_mean_ns", "latency_worst_ns", "runs",
                "error")
CODE_COLUMNS = ("code", "model_ua", "model_step_lsb", "transistor_ua", "transistor_step_lsb", "wire", "error")


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- set-up
def card(env):
    path = os.environ.get("URBEAM_PARAMETERS")
    if not path:
        raise SweepError("URBEAM_PARAMETERS is not set; make sweeps names the card of its model run")
    corner, fitted = fit.read_parameters(path)
    if corner != env["CORNER"]:
        raise SweepError(f"the card in {path} was fitted at {corner}, not at {env['CORNER']}")
    return fitted


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.DEVNULL, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise SweepError("git does not name the commit of this tree")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc/sweep_rate.csv", ":!doc/sweep_code.csv"],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def model_text(env, fitted):
    parts = [f".include {env['HEADER']}", (ROOT / "benches" / "snspd.sp").read_text(),
             (ROOT / "benches" / "sweep_harness.sp").read_text(), fit.model_wrapper(fitted)]
    return "\n".join(parts)


# ---------------------------------------------------------------- rate decks
def arrivals_deck(common, osdi, photons, stop_s, label):
    return f"""* urbeam rate sweep, {label}, model
{common}
Vdd      vdd      0        pwl(0 0 5n {{vdd}})
{poisson.photon_source("Iph", "photon", photons)}
Xc       vdd 0 photon det count arm sweep_channel

* The step is held to 0.25 ns as in the train bench, since the pad rings
* near 560 MHz after the shunt opens.
.options method=gear reltol=1e-3
.save v(count) v(arm) i(v.xc.xdet.vphoton) i(v.xc.xdet.vwire)
.tran 1n {stop_s * 1e9:.5f}n 0 0.25n uic
.control
pre_osdi {osdi}
run
let count  = v(count)
let photon = i(v.xc.xdet.vphoton)
let wire   = i(v.xc.xdet.vwire)
let arm    = v(arm)
set wr_singlescale
set wr_vecnames
wrdata events.txt count photon wire arm
quit
.endc
.end
"""


def rate_jobs():
    """(rate, arrivals, run, photon times, stop) of every run of the sweep."""
    jobs = []
    for rate in RATES_HZ:
        for run in range(RUNS_PER_RATE):
            photons = poisson.arrivals(rate, PHOTONS_PER_RUN, FIRST_S, poisson.run_seed(rate, run))
            jobs.append((rate, "poisson", run, photons, photons[-1] + TAIL_S))
    for rate in TRAINS:
        photons = FIRST_S + np.arange(TRAIN_PHOTONS) / rate
        jobs.append((rate, "train", 0, photons, FIRST_S + TRAIN_PHOTONS / rate))
    return jobs


def pulses_match(time, current, photons):
    """Fails unless the photon current shows exactly the pulses that were asked for."""
    seen = train_events.crossings(time, current, 0.25 * poisson.PHOTON_A, 0.75 * poisson.PHOTON_A)
    length = 2 * poisson.PHOTON_EDGE_S + poisson.PHOTON_TOP_S
    photons = np.asarray(photons)
    separate = photons[np.concatenate([[True], np.diff(photons) > length])]
    if len(seen) != len(separate):
        raise SweepError(f"the photon current shows {len(seen)} pulses, not {len(separate)}")
    worst = float(np.max(np.abs(seen - separate)))
    if worst > poisson.PHOTON_EDGE_S:
        raise SweepError(f"a photon pulse lies {worst * 1e12:.0f} ps from its time")


def score_run(folder, photons, vdd):
    events = train_events.read_events(folder / "events.txt")
    missing = [name for name in ("count", "photon", "wire", "arm") if name not in events]
    if missing:
        raise SweepError(f"events.txt lacks the columns {' '.join(missing)}")
    pulses_match(events["time"], events["photon"], photons)
    figures = train_events.score_arrivals(events, photons, vdd, close_s=DEAD_TIME_S)
    figures["ideal"] = poisson.ideal_counts(photons, DEAD_TIME_S)
    return figures


def simulate(job, common, osdi, folder, vdd):
    rate, arrivals, run, photons, stop = job
    name = f"{arrivals}_{rate / 1e3:.0f}k_{run}"
    place = folder / name
    place.mkdir(exist_ok=True)
    try:
        fit.run(arrivals_deck(common, osdi, photons, stop, name), place, "run")
        figures = score_run(place, photons, vdd)
    except (BenchError, EventsError, SweepError, poisson.ArrivalsError, OSError) as error:
        return {"error": f"{name}: {error}"}
    # Some ten megabytes a Poisson run, and nothing reads them again.
    if arrivals == "poisson":
        (place / "events.txt").unlink()
    return figures


def merge(results):
    """One row of figures from the runs of one rate, or the first error among them."""
    errors = [result["error"] for result in results if "error" in result]
    if errors:
        return {"runs": len(results), "error": errors[0] + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else "")}
    photons = sum(result["photons"] for result in results)
    counted = sum(result["counted"] for result in results)
    row = {name: sum(result[name] for result in results)
           for name in ("photons", "counted", "missed", "missed_close", "repeated", "false", "latched", "ideal")}
    row["counted_pct"] = 100.0 * counted / photons
    row["ideal_pct"] = 100.0 * row.pop("ideal") / photons
    row["latency_mean_ns"] = (sum(result["latency_ns"] * result["counted"] for result in results if result["counted"])
                              / counted if counted else float("nan"))
    row["latency_worst_ns"] = max((result["latency_max_ns"] for result in results if result["counted"]),
                                  default=float("nan"))
    row["runs"] = len(results)
    row["error"] = ""
    return row


def rate_bench():
    env = fit.environment()
    folder = Path(env["DIR"])
    vdd = float(env["VDD"])
    fitted = card(env)
    fit.compile_model(ROOT, folder)
    osdi = folder / "urbeam.osdi"
    common = model_text(env, fitted)
    jobs = rate_jobs()
    workers = int(os.environ.get("URBEAM_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(job, common, osdi, folder, vdd), jobs))

    rows = []
    for rate in RATES_HZ:
        found = [result for job, result in zip(jobs, results) if job[0] == rate and job[1] == "poisson"]
        rows.append({"rate_mhz": rate / 1e6, "arrivals": "poisson", "view": "model", **merge(found)})
    for rate in TRAINS:
        found = [result for job, result in zip(jobs, results) if job[0] == rate and job[1] == "train"]
        rows.append({"rate_mhz": rate / 1e6, "arrivals": "train", "view": "model", **merge(found)})
    record = {"bench": "sweep_rate", "commit": commit(), "corner": env["CORNER"], "vdd": vdd,
              "card": os.environ["URBEAM_PARAMETERS"], "seed": poisson.SEED_POISSON, "rows": rows}
    (folder / "rate.json").write_text(json.dumps(record, indent=1) + "\n")

    for row in rows:
        key = f"{row['arrivals']}_{row['rate_mhz']:g}mhz".replace(".", "p")
        if row["error"]:
            print(f"{key}: {row['error']}", file=sys.stderr)
            continue
        print(f"{key}_counted_pct = {row['counted_pct']:.6g}")
        print(f"{key}_false = {row['false']}")
        print(f"{key}_latched = {row['latched']}")
        print(f"{key}_latency_worst_ns = {row['latency_worst_ns']:.6g}")
    return 1 if any(row["error"] for row in rows) else 0


# ---------------------------------------------------------------- code decks
# ngspice's notes on stderr land inside its buffered stdout, so the values
# go to a file of their own.
def code_lines(values, probe, vdd):
    lines = []
    for code in CODES:
        lines += [f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(6)]
        lines += ["op", f"let i_code = {probe}", f'echo "{code} $&i_code" >> {values}']
    return lines


def code_sources():
    lines = []
    for bit in range(6):
        lines += [f"Vd{bit}      b{bit}       0        0", f"Rd{bit}      b{bit}       d{bit}       1k"]
    return "\n".join(lines)


def model_code_deck(common, osdi, vdd):
    body = "\n".join(code_lines(CODE_VALUES, "i(v.xwire.vwire)", vdd))
    return f"""* urbeam code sweep, model DAC into the superconducting wire
{common}
Vdd      vdd      0        {{vdd}}
Vhigh    high     0        {{vdd}}
Ren      high     en_bias  1k
Rrep     replica  0        1k
Rpre     preset   0        1k
Rhold    hold     0        1k
Rarm     arm      0        1k
Rqw1     qw1      0        1k
Rqw0     high     qw0      1k
Rref     high     iref     600k
{code_sources()}
Xdut     vdd 0 det iref d5 d4 d3 d2 d1 d0 qw1 qw0 en_bias replica preset hold arm count urbeam
Xw_cnt   count    0        cparasitic c=23f

* The hotspot state is held at zero at DC, so every code reaches the wire
* as if it stayed superconducting. Above Isw the clamp then carries the
* growth term, some amperes, and ngspice finds a few of these operating
* points only by its transient fallback. The model's DAC current and its
* latch, held in reset, each have one solution there.
Xwire    det      photon   0        snspd
Rphoton  photon   0        1k
Lclamp   xwire.rhs 0       1k

.options method=gear reltol=1e-4
.control
pre_osdi {osdi}
{body}
quit
.endc
.end
"""


def transistor_code_deck(common, vdd):
    body = "\n".join(code_lines(CODE_VALUES, "i(v.xwire.vwire)", vdd))
    return f"""* urbeam code sweep, transistor DAC into the superconducting wire
{common}
{fit.BIASED}
{code_sources()}
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det           dac

* as in the model deck
Xwire    det      photon   0        snspd
Rphoton  photon   0        1k
Lclamp   xwire.rhs 0       1k

.options method=gear reltol=1e-4
.control
{body}
quit
.endc
.end
"""


def code_currents(path, view):
    """{code: current in A, or the error text} from the values file of one view's deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        return {code: f"{view} deck wrote no values ({error.strerror})" for code in CODES}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            code, current = int(words[0]), float(words[1])
            if len(words) != 2 or code not in CODES or not math.isfinite(current):
                raise ValueError
        except (ValueError, IndexError):
            raise SweepError(f"{path} line {number} is not a code and a current: {line!r}") from None
        if code in found:
            raise SweepError(f"{path} gives code {code} twice")
        found[code] = current
    return {code: found.get(code, f"the {view} deck gave no current for code {code}") for code in CODES}


def code_rows(model, transistor):
    """Rows of the code table from {code: current or error text} of each view."""
    rows = []
    for code in CODES:
        row = {"code": code, "error": ""}
        errors = []
        for view, currents in (("model", model), ("transistor", transistor)):
            current = currents.get(code, f"{view} current of code {code} is missing")
            before = currents.get(code - 1)
            if isinstance(current, str):
                errors.append(current)
                row[f"{view}_ua"] = row[f"{view}_step_lsb"] = ""
                continue
            row[f"{view}_ua"] = current * 1e6
            row[f"{view}_step_lsb"] = ((current - before) / LSB_A if isinstance(before, float) else "")
        row["wire"] = "at or over Isw" if code * LSB_A >= ISW_A else "under Isw"
        row["error"] = "; ".join(errors)
        rows.append(row)
    return rows


def step_summary(rows, view):
    """Least and greatest step of one view, with their codes, over the codes that have one."""
    steps = [(row[f"{view}_step_lsb"], row["code"]) for row in rows if isinstance(row[f"{view}_step_lsb"], float)]
    if not steps:
        raise SweepError(f"no {view} code has a step")
    return min(steps), max(steps)


def code_bench():
    env = fit.environment()
    folder = Path(env["DIR"])
    vdd = float(env["VDD"])
    fitted = card(env)
    fit.compile_model(ROOT, folder)

    found = {}
    for view in ("model", "transistor"):
        place = folder / view
        place.mkdir(exist_ok=True)
        (place / CODE_VALUES).unlink(missing_ok=True)
        if view == "model":
            deck = model_code_deck(model_text(env, fitted), folder / "urbeam.osdi", vdd)
        else:
            deck = transistor_code_deck(fit.shared(env, ROOT, place), vdd)
        try:
            fit.run(deck, place, "dac")
            found[view] = code_currents(place / CODE_VALUES, view)
        except (BenchError, SweepError, OSError) as error:
            found[view] = {code: str(error) for code in CODES}
    model, transistor = found["model"], found["transistor"]

    rows = code_rows(model, transistor)
    record = {"bench": "sweep_code", "commit": commit(), "corner": env["CORNER"], "vdd": vdd,
              "card": os.environ["URBEAM_PARAMETERS"], "rows": rows}
    (folder / "code.json").write_text(json.dumps(record, indent=1) + "\n")

    failed = [row for row in rows if row["error"]]
    for row in failed:
        print(f"code {row['code']}: {row['error']}", file=sys.stderr)
    for view in ("model", "transistor"):
        try:
            (least, least_code), (most, most_code) = step_summary(rows, view)
        except SweepError as error:
            print(str(error), file=sys.stderr)
            return 1
        print(f"{view}_step_min_lsb = {least:.6g}")
        print(f"{view}_step_min_code = {least_code}")
        print(f"{view}_step_max_lsb = {most:.6g}")
        print(f"{view}_step_max_code = {most_code}")
    for code in (30, 36, 37, 63):
        for view in ("model", "transistor"):
            if isinstance(rows[code][f"{view}_ua"], float):
                print(f"{view}_code{code}_ua = {rows[code][f'{view}_ua']:.6g}")
    return 1 if failed else 0


# ---------------------------------------------------------------- records
def read_record(path, bench):
    try:
        record = json.loads(Path(path).read_text())
        rows = record["rows"]
        [record[name] for name in ("commit", "corner", "vdd")]
    except OSError as error:
        raise SweepError(f"the {bench} bench left no record ({path}: {error.strerror})") from None
    except (ValueError, KeyError, TypeError):
        raise SweepError(f"{path} is not a record of the {bench} bench") from None
    if not isinstance(rows, list) or not rows:
        raise SweepError(f"{path} holds no rows")
    return record


def one_folder(pattern_root, pattern):
    found = sorted(Path(pattern_root).glob(pattern))
    if len(found) != 1:
        raise SweepError(f"{len(found)} folders match {Path(pattern_root) / pattern}, not one")
    return found[0]


def transistor_row(folder, bench, rate, vdd):
    row = {"rate_mhz": rate / 1e6, "arrivals": "train", "view": "schematic", "runs": 1, "error": ""}
    try:
        events = train_events.read_events(one_folder(folder, f"spec/{bench}/*") / "events.txt")
        missing = [name for name in ("count", "photon", "wire", "arm") if name not in events]
        if missing:
            raise SweepError(f"events.txt lacks the columns {' '.join(missing)}")
        photons = train_events.crossings(events["time"], events["photon"], 0.25 * poisson.PHOTON_A,
                                         0.75 * poisson.PHOTON_A)
        if len(photons) != TRAIN_PHOTONS:
            raise SweepError(f"the {bench} run shows {len(photons)} photons, not {TRAIN_PHOTONS}")
        figures = train_events.score_arrivals(events, photons, vdd, close_s=DEAD_TIME_S)
    except (SweepError, EventsError) as error:
        row["error"] = f"{bench}: {error}"
        return row
    row.update({name: figures[name] for name in ("photons", "counted", "missed", "missed_close", "repeated",
                                                 "false", "latched")})
    row["counted_pct"] = 100.0 * figures["counted"] / figures["photons"]
    row["ideal_pct"] = 100.0 * poisson.ideal_counts(photons, DEAD_TIME_S) / figures["photons"]
    row["latency_mean_ns"] = figures["latency_ns"]
    row["latency_worst_ns"] = figures["latency_max_ns"]
    return row


def cell(value):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.5g}"
    return str(value)


def write_csv(path, first_line, columns, rows):
    buffer = io.StringIO()
    buffer.write(f"# {first_line}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([cell(row.get(name, "")) for name in columns])
    Path(path).write_text(buffer.getvalue())
    return buffer.getvalue()


def provenance(record, bench):
    return (f"written by model/sweep.py record from signoff sim signoff/urbeam.toml {bench} "
            f"at commit {record['commit']}, corner {record['corner']}, view model")


def record_rates(folder, doc):
    try:
        record = read_record(one_folder(folder, "sweeps/spec/sweep_rate/*") / "rate.json", "sweep_rate")
        rows = record["rows"]
        first = provenance(record, "sweep_rate") + (
            "; rows of view schematic are the train and train20 benches of the same make sweeps")
        vdd = float(record["vdd"])
    except SweepError as error:
        rows = [{"rate_mhz": rate / 1e6, "arrivals": "poisson", "view": "model", "error": str(error)}
                for rate in RATES_HZ]
        first = f"written by model/sweep.py record; the sweep_rate bench failed at commit {commit()}"
        vdd = None
    by_rate = []
    for rate, bench in TRAINS.items():
        if vdd is None:
            by_rate.append({"rate_mhz": rate / 1e6, "arrivals": "train", "view": "schematic",
                            "error": "no supply known without the sweep_rate record"})
        else:
            by_rate.append(transistor_row(folder / "transistors", bench, rate, vdd))
    rows = sorted(rows + by_rate, key=lambda row: (row["arrivals"] != "poisson", row["rate_mhz"], row["view"]))
    text = write_csv(doc / "sweep_rate.csv", first, RATE_COLUMNS, rows)
    return text, any(row.get("error") for row in rows)


def record_codes(folder, doc):
    try:
        record = read_record(one_folder(folder, "sweeps/spec/sweep_code/*") / "code.json", "sweep_code")
        rows = record["rows"]
        first = provenance(record, "sweep_code") + "; the transistor columns are the schematic"
    except SweepError as error:
        rows = [{"code": code, "error": str(error)} for code in CODES]
        first = f"written by model/sweep.py record; the sweep_code bench failed at commit {commit()}"
    text = write_csv(doc / "sweep_code.csv", first, CODE_COLUMNS, rows)
    return text, any(row.get("error") for row in rows)


def record(folder):
    doc = ROOT / "doc"
    failed = False
    for write in (record_rates, record_codes):
        text, bad = write(Path(folder), doc)
        print(text)
        failed = failed or bad
    return 1 if failed else 0


# ---------------------------------------------------------------- entry
def main(argv):
    modes = {"rate": rate_bench, "code": code_bench}
    try:
        if len(argv) == 2 and argv[1] in modes:
            return modes[argv[1]]()
        if len(argv) == 3 and argv[1] == "record":
            return record(argv[2])
    except (BenchError, SweepError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"usage: {argv[0]} rate | code | record FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
