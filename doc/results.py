# ------------------------------------------------------------------
# results.py  results tables of the datasheet from signoff reports
# ------------------------------------------------------------------

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import textwrap
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

VIEWS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
LIMIT_WORDS = re.compile(r"\((?P<limits>at (?:least|most) [^()]*|no limit)\) at ")

MARKERS = {
    ".rst": ("results", ".. {} begin (written by doc/results.py)", ".. {} end"),
    ".md": ("results", "<!-- {} begin (written by doc/results.py) -->", "<!-- {} end -->"),
}


class ResultsError(Exception):
    pass


# ---------------------------------------------------------------- configuration
def load_configuration(path, root):
    """Rows, benches and library of a configuration with its includes."""
    if not path.is_file():
        raise ResultsError(f"no configuration {path} for this report")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    rows, benches, library = [], {}, dict(data.get("library", {}))
    if "include" in data:
        included = load_configuration(root / data["include"], root)
        rows += included["rows"]
        benches.update(included["benches"])
        library.update(included["library"])
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return {"rows": rows, "benches": benches, "library": library}


# ---------------------------------------------------------------- report
def read_report(folder):
    folder = pathlib.Path(folder)
    if folder.name == "report.json":
        folder = folder.parent
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    if not report_path.is_file():
        raise ResultsError(f"no report at {report_path}: run signoff run signoff/NAME.toml first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{report_path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise ResultsError(f"{report_path} names no configuration")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultsError(f"{report_path} holds no spec check")
    if not values_path.is_file():
        raise ResultsError(f"no {values_path} beside the report: the spec check wrote no values")

    values = {}
    with open(values_path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{values_path} has the columns {table.fieldnames}")
        for line, entry in enumerate(table, start=2):
            try:
                number = float(entry["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{values_path} line {line}: figure {entry['value']!r} of row {entry['row']} is not a number") from None
            if not math.isfinite(number):
                raise ResultsError(f"{values_path} line {line}: figure of row {entry['row']} is not finite")
            if entry["netlist"] not in VIEWS:
                raise ResultsError(f"{values_path} line {line}: unknown netlist {entry['netlist']!r}")
            values.setdefault(entry["row"], []).append((number, entry["where"], entry["netlist"], entry["unit"]))
    return report, values


# ---------------------------------------------------------------- judging
def margin(value, low, high):
    """Distance inside the limit, negative when outside; the tighter side counts."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise ResultsError("a row with neither min nor max has no margin")
    return min(sides)


def worst(values, low, high):
    """The value with the least margin; the first of equals, in input order."""
    margins = np.array([margin(value, low, high) for value, *_ in values])
    return values[int(np.argmin(margins))], float(margins.min())


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"{'min' if high is None else 'max'} {low if high is None else high:g} {unit}"


def stretch_note(spec, name):
    prefix = f"stretch row {name}, "
    for note in spec.get("notes", []):
        if note.startswith(prefix):
            status, _, text = note[len(prefix):].partition(": ")
            return status, text
    return None


def find_item(spec, name):
    # A drawn block simulated from its schematic gets a failed item NAME
    # and its figure under NAME/schematic.
    items = {item.get("name"): item for item in spec["items"]}
    return items.get(f"{name}/schematic", items.get(name))


def judge_row(row, report, values, configuration, commit):
    name, spec = row["name"], report["checks"]["spec"]
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    stretch = bool(row.get("stretch"))
    found = values.get(name, [])
    entry = {"config": report["name"], "name": name, "about": row.get("about", name), "limit": limit_text(low, high, unit),
             "stretch": stretch, "run": f"signoff run signoff/{report['name']}.toml at {commit}", "pending": ""}

    if stretch:
        note = stretch_note(spec, name)
        if note is None:
            raise ResultsError(f"stretch row {name} is not in the report of {report['name']}")
        status, text = note
    else:
        item = find_item(spec, name)
        if item is None:
            raise ResultsError(f"row {name} is not in the report of {report['name']}")
        status, text = item.get("status"), item.get("text", "")
        entry["pending"] = item.get("pending", "")

    if not found:
        if not text or LIMIT_WORDS.search(text):
            raise ResultsError(f"row {name} of {report['name']} has a figure in the report but none in spec/values.csv")
        entry.update(view="none", corner="none", figure="not measured", margin="none", status="not measured", reason=text)
        return entry

    for number, _, _, printed in found:
        if printed != unit:
            raise ResultsError(f"row {name} of {report['name']} is printed in {printed!r}, the row's unit is {unit!r}")
    (value, where, netlist, _), least = worst(found, low, high)
    recorded = report.get("figures", {})
    figure = recorded.get(f"spec.{name}", recorded.get(f"spec.{name}.schematic"))
    if not isinstance(figure, (int, float)) or not math.isclose(figure, value, rel_tol=1e-9, abs_tol=1e-12):
        raise ResultsError(f"row {name} of {report['name']}: worst of spec/values.csv is {value:.7g}, the report's figure is {figure!r}")
    if not stretch and (status == "pass") != (least >= 0):
        raise ResultsError(f"row {name} of {report['name']}: the report says {status}, the margin is {least:.5g}")

    bench = configuration["benches"].get(row["figure"].rpartition(".")[0], {})
    logic = "command" in bench and not bench.get("cell")
    corner, _, statistic = where.partition(", ")
    views = {VIEWS[net] for _, _, net, _ in found}
    entry.update(
        view="logic" if logic else "/".join(sorted(views)),
        corner="none (logic)" if bench.get("no_corners") else corner,
        figure=f"{value:.5g} {unit}".strip() + (f" ({statistic})" if statistic else ""),
        margin=f"{least:+.4g} {unit}".strip(),
        status=("met" if least >= 0 else "not met") + (", stretch" if stretch else ""),
        reason="",
    )
    return entry


def collect(folders, commit, root):
    entries, areas, read = [], [], []
    for folder in folders:
        report, values = read_report(folder)
        configuration = load_configuration(root / "signoff" / f"{report['name']}.toml", root)
        if not configuration["rows"]:
            raise ResultsError(f"configuration {report['name']} has no [[spec]] row")
        known = {row["name"] for row in configuration["rows"]}
        unknown = sorted(set(values) - known)
        if unknown:
            raise ResultsError(f"the report of {report['name']} holds rows {unknown} that its configuration lacks")
        for row in configuration["rows"]:
            entries.append(judge_row(row, report, values, configuration, commit))
        for cell in configuration["library"].get("cells", []) if "layout" in configuration["library"] else []:
            area = report.get("figures", {}).get(f"{cell}.area_um2")
            if not isinstance(area, (int, float)) or not area > 0:
                raise ResultsError(f"the report of {report['name']} has no figure {cell}.area_um2")
            areas.append((cell, float(area), report["name"]))
        read.append(report["name"])
    return entries, areas, read


def not_run(names, root):
    """Rows of configurations whose report was not given, printed as not run."""
    entries = []
    for name in names:
        for row in load_configuration(root / "signoff" / f"{name}.toml", root)["rows"]:
            stretch = bool(row.get("stretch"))
            entries.append({"config": name, "name": row["name"], "about": row.get("about", row["name"]),
                            "limit": limit_text(row.get("min"), row.get("max"), row.get("unit", "")), "stretch": stretch,
                            "pending": "", "reason": "", "view": "none", "corner": "none", "figure": "no report read",
                            "margin": "none", "status": "not run" + (", stretch" if stretch else "")})
    return entries


# ---------------------------------------------------------------- tables
def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule]


def md_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]


def missing_sentence(read, expected):
    absent = [name for name in expected if name not in read]
    if not absent:
        return []
    return ["", f"No report of {', '.join(absent)} was read for this table, so "
                f"{'its rows are' if len(absent) == 1 else 'their rows are'} listed with their limits as not run."]


def datasheet_block(entries, areas, read, expected, commit):
    header = ["Row", "Limit", "View", "Worst corner", "Figure", "Margin", "Status", "Configuration"]
    lines = [[f"{entry['name']}", entry["limit"], entry["view"], entry["corner"], entry["figure"], entry["margin"],
              entry["status"], entry["config"]] for entry in entries]
    text = [f"The table below is written by ``doc/results.py`` from the reports of ``signoff run`` at commit {commit}.", ""]
    text += rst_table(header, lines)
    text += missing_sentence(read, expected)
    unmet = [entry for entry in entries if not entry["status"].startswith(("met", "not run"))]
    if unmet:
        text += ["", "The rows below are not met, or gave no figure, with the reason that the report gives.", ""]
        for entry in unmet:
            reason = entry["pending"] or entry["reason"] or ("a stretch row, printed only" if entry["stretch"] else "no reason is recorded")
            text += textwrap.wrap(f"{entry['name']} ({entry['config']}): {reason}", 76, initial_indent="* ", subsequent_indent="  ")
    if areas:
        text += ["", f"The drawn blocks have the areas below, from the layout check of the same reports.", ""]
        rows = [[cell, f"{area:.0f}", config] for cell, area, config in areas]
        rows.append(["total", f"{sum(area for _, area, _ in areas):.0f}", ""])
        text += rst_table(["Block", "Area (um2)", "Configuration"], rows)
    return text


def readme_block(entries, read, expected, commit):
    header = ["Row", "Limit", "Worst figure", "Margin", "View", "Status"]
    lines = [[entry["about"], entry["limit"], entry["figure"] if entry["corner"].startswith("none") else f"{entry['figure']} at {entry['corner']}",
              entry["margin"], entry["view"], entry["status"]] for entry in entries]
    text = [f"Figures from `signoff run` of each configuration at commit {commit}, written by `doc/results.py`.", ""]
    return text + md_table(header, lines) + missing_sentence(read, expected)


def replace_between(path, block):
    key, begin, end = MARKERS[path.suffix]
    begin, end = begin.format(key), end.format(key)
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{path} needs exactly one '{begin}' line followed by one '{end}' line")
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    return head + begin + "\n\n" + "\n".join(block) + "\n\n" + end + tail


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="results.py", description="Write the results tables from signoff reports.")
    parser.add_argument("reports", nargs="+", help="build/signoff/NAME folders of signoff run, one a configuration")
    parser.add_argument("--commit", required=True, help="commit that the reports were run at")
    parser.add_argument("--partial", action="store_true", help="allow configurations of signoff/ with no report")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="project folder holding signoff/, doc/ and README.md")
    args = parser.parse_args(argv)
    datasheet, readme = args.root / "doc" / "datasheet.rst", args.root / "README.md"

    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
            raise ResultsError(f"commit {args.commit!r} is not a hash")
        entries, areas, read = collect(args.reports, args.commit, args.root)
        if len(set(read)) != len(read):
            raise ResultsError(f"a configuration was given twice: {read}")
        expected = sorted(path.stem for path in (args.root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
        absent = [name for name in expected if name not in read]
        if absent and not args.partial:
            raise ResultsError(f"no report of {', '.join(absent)}; give every configuration, or --partial")
        entries = [*not_run(absent, args.root), *entries]
        texts = {
            datasheet: replace_between(datasheet, datasheet_block(entries, areas, read, expected, args.commit)),
            readme: replace_between(readme, readme_block(entries, read, expected, args.commit)),
        }
    except ResultsError as error:
        print(f"results.py: error: {error}", file=sys.stderr)
        return 1

    for path, text in texts.items():
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
