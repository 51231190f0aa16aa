# ------------------------------------------------------------------
# test_results.py  results tables from a fixture report
# ------------------------------------------------------------------

import json
import pathlib
import shutil
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "doc"))

import results  # noqa: E402

CASE = HERE / "cases" / "results"


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASE, tmp_path / "project")
    return tmp_path / "project"


def run(project, *extra):
    return results.main([str(project / "report"), "--commit", "2ca40e9", "--root", str(project), *extra])


def rows_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line.split()[0] in
            ("jitter", "bias", "sequencer_bench", "startup", "jitter_25ps")}


# ---------------------------------------------------------------- worst and margin
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_both_orders(order):
    values = [(27.9, "tt"), (35.5, "ss_hot"), (23.5, "ff_cold")][::order]
    (value, where), least = results.worst(values, None, 40)
    assert (value, where) == (35.5, "ss_hot")
    assert least == pytest.approx(4.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_row_takes_the_nearer_edge(order):
    values = [(14.6, "tt"), (15.83, "ff_cold"), (14.21, "ss_cold")][::order]
    (value, where), least = results.worst(values, 14, 16)
    assert (value, where) == (15.83, "ff_cold")
    assert least == pytest.approx(0.17)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_lowest(order):
    values = [(50.3, "ss_cold"), (96.9, "tt")][::order]
    (value, where), least = results.worst(values, 45, None)
    assert where == "ss_cold"
    assert least == pytest.approx(5.3)


def test_a_value_outside_gives_a_negative_margin():
    _, least = results.worst([(-40.478, "tt"), (25.144, "tt")], -31.8, 31.8)
    assert least == pytest.approx(-8.678)


# ---------------------------------------------------------------- tables
def test_fixture_tables(project):
    assert run(project) == 0
    sheet = (project / "doc" / "datasheet.rst").read_text()
    table = rows_of(sheet)
    assert "ss_hot" in table["jitter"] and "35.5 ps" in table["jitter"] and "+4.5 ps" in table["jitter"]
    assert "ff_cold" in table["bias"] and "+0.17 uA" in table["bias"] and "3sigma of 20 samples" in table["bias"]
    assert "logic" in table["sequencer_bench"] and "none (logic)" in table["sequencer_bench"]
    assert "not measured" in table["startup"]
    assert "-10.5 ps" in table["jitter_25ps"] and "not met, stretch" in table["jitter_25ps"]
    assert "the loop does not settle at ss_cold" in sheet
    assert "13910" in sheet and "2ca40e9" in sheet
    assert sheet.endswith("Tail text stays.\n")

    readme = (project / "README.md").read_text()
    assert "| Count jitter | max 40 ps | 35.5 ps at ss_hot | +4.5 ps | schematic | met |" in readme
    assert readme.endswith("Tail text stays.\n")


def test_tables_are_rewritten_in_place(project):
    assert run(project) == 0
    first = (project / "README.md").read_text()
    assert run(project) == 0
    assert (project / "README.md").read_text() == first


# ---------------------------------------------------------------- bad input
def expect_error(project, capsys, words, *extra):
    before = (project / "README.md").read_text()
    assert run(project, *extra) == 1
    assert words in capsys.readouterr().err
    assert (project / "README.md").read_text() == before


def test_missing_report_fails(project, capsys):
    (project / "report" / "report.json").unlink()
    expect_error(project, capsys, "no report at")


def test_garbled_report_fails(project, capsys):
    (project / "report" / "report.json").write_text('{"name": "fixture", "checks": ')
    expect_error(project, capsys, "is not JSON")


def test_missing_row_fails(project, capsys):
    path = project / "report" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "bias"]
    path.write_text(json.dumps(report))
    expect_error(project, capsys, "row bias is not in the report")


def test_unparsed_figure_fails(project, capsys):
    path = project / "report" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("35.5,ps", "n/a,ps", 1))
    expect_error(project, capsys, "is not a number")


def test_figure_that_disagrees_with_the_report_fails(project, capsys):
    path = project / "report" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("ss_hot,35.5,ps", "ss_hot,53.5,ps", 1))
    expect_error(project, capsys, "the report's figure is 35.5")


def test_missing_values_fail(project, capsys):
    path = project / "report" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("jitter,")))
    expect_error(project, capsys, "none in spec/values.csv")


def test_missing_configuration_report_fails_unless_partial(project, capsys):
    shutil.copy(project / "signoff" / "fixture.toml", project / "signoff" / "other.toml")
    expect_error(project, capsys, "no report of other")
    assert run(project, "--partial") == 0
    sheet = (project / "doc" / "datasheet.rst").read_text()
    assert "No report of other was read" in sheet
    assert sheet.count("no report read") == 5 and sheet.count("not run") >= 5


def test_missing_markers_fail(project, capsys):
    (project / "README.md").write_text("# fixture\n")
    assert run(project) == 1
    assert "needs exactly one" in capsys.readouterr().err


def test_bad_commit_fails(project, capsys):
    assert results.main([str(project / "report"), "--commit", "HEAD", "--root", str(project)]) == 1
    assert "is not a hash" in capsys.readouterr().err
