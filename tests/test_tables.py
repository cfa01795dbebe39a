"""Tests of the results tables and datasheet plots"""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tables = load("tables")


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def demo(project):
    configuration = tables.load_configuration(project / "signoff" / "demo.toml", project)
    return configuration, project / "doc" / "results" / "demo.values.csv"


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def readme_lines(project):
    return {line.split(" | ")[0].strip("| "): line for line in (project / "README.md").read_text().splitlines()
            if line.startswith("| ")}


def datasheet_lines(project):
    return {line.split(" | ")[0].strip("| "): line for line in (project / "doc" / "datasheet.md").read_text().splitlines()
            if line.startswith("| ")}


# Whole documents

def test_writes_both_blocks(project):
    assert tables.main(["--root", str(project)]) == 0
    readme = (project / "README.md").read_text()
    assert "from the test run of the results tables:" in readme
    assert readme.endswith("<!-- end results -->\n\nText after the block stays.\n")
    rows = readme_lines(project)
    assert rows["gain"] == "| gain | -1 to 1 dB | +0.2 | -0.35 | schematic | met |"
    assert rows["f0_trimmed"] == "| f0_trimmed | -0.5 to 0.5 % | -0.26 to +0.31 | -0.4 to +0.94 | schematic | open, missed |"
    assert rows["offset"] == "| offset | -15 to 15 mV | -1.77 to +1.91 |  | schematic | met |"
    assert rows["noise"] == "| noise | at most 300 uVrms | 583.2 | 659 | schematic | missed, stretch |"
    assert rows["integrate_window (own)"].endswith("| 31.4 | 29.6 | schematic | missed |")

    sheet = datasheet_lines(project)
    assert "| +0.94 % | ss_cold, 1.62 V, -40 C | -0.4 to +0.94 | schematic | open, missed |" in sheet["f0_trimmed"]
    assert "| +1.91 mV | tt, 3 sigma of 30 samples | -1.77 to +1.91 |" in sheet["offset"]
    assert "| 91.9 deg | tt | 91.9 to 95.4 |" in sheet["ota_pm"]
    assert "## Area\n\nText after the block stays." in (project / "doc" / "datasheet.md").read_text()


def test_check_passes_only_when_up_to_date(project, capsys):
    assert tables.main(["--root", str(project), "--check"]) == 1
    assert "README.md differs" in capsys.readouterr().err
    assert tables.main(["--root", str(project)]) == 0
    assert tables.main(["--root", str(project), "--check"]) == 0

    # a figure typed over the generated table is caught
    readme = project / "README.md"
    readme.write_text(readme.read_text().replace("| +0.2 |", "| +0.3 |"))
    assert tables.main(["--root", str(project), "--check"]) == 1
    assert tables.main(["--root", str(project)]) == 0
    assert "| +0.2 |" in readme.read_text()


def test_second_write_changes_nothing(project):
    assert tables.main(["--root", str(project)]) == 0
    first = (project / "README.md").read_text(), (project / "doc" / "datasheet.md").read_text()
    assert tables.main(["--root", str(project)]) == 0
    assert ((project / "README.md").read_text(), (project / "doc" / "datasheet.md").read_text()) == first


def test_missing_results_fail(project, capsys):
    shutil.rmtree(project / "doc" / "results")
    assert tables.main(["--root", str(project)]) == 2
    assert "doc/results is missing" in capsys.readouterr().err


def test_missing_values_file_fails(project, capsys):
    (project / "doc" / "results" / "demo.values.csv").unlink()
    assert tables.main(["--root", str(project), "--check"]) == 2
    assert "demo.values.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [("", "is missing"), ("one run\nanother run\n", "one line, found 2")])
def test_run_label_is_one_line(project, capsys, text, words):
    label = project / "doc" / "results" / "RUN"
    label.unlink()
    if text:
        label.write_text(text)
    assert tables.main(["--root", str(project)]) == 2
    assert words in capsys.readouterr().err


def test_run_label_of_one_configuration(project):
    (project / "doc" / "results" / "demo.RUN").write_text("the slice run\n")
    assert tables.main(["--root", str(project)]) == 0
    assert "from the slice run:" in (project / "README.md").read_text()


@pytest.mark.parametrize("document, block", [("README.md", "results"), ("doc/datasheet.md", "performance")])
def test_missing_markers_fail(project, capsys, document, block):
    path = project / document
    path.write_text(path.read_text().replace(f"<!-- end {block} -->\n", ""))
    assert tables.main(["--root", str(project)]) == 2
    assert f"<!-- end {block} -->" in capsys.readouterr().err


def test_block_replaced_between_markers():
    text = "a\n<!-- results: generated by doc/tables.py; do not edit -->\nold\n<!-- end results -->\nb\n"
    assert tables.replace_block(text, "results", "new") == \
        "a\n<!-- results: generated by doc/tables.py; do not edit -->\nnew\n<!-- end results -->\nb\n"
    with pytest.raises(tables.TableError, match="exactly one"):
        tables.replace_block(text + text, "results", "new")


# Reading the values

def test_garbled_values_fail(project, capsys):
    shutil.copy(CASES / "garbled.values.csv", project / "doc" / "results" / "demo.values.csv")
    assert tables.main(["--root", str(project)]) == 2
    assert "demo.values.csv:3: value '-0.35 dB' is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("lines, words", [
    (["gain,tt,nan,dB,schematic"], "not finite"),
    (["gain,tt,,dB,schematic"], "is not a number"),
    (["gain,tt,0.2,dB"], "4 fields, expected 5"),
    (["gain,tt,0.2,dB,schematic,extra"], "6 fields, expected 5"),
    (["gains,tt,0.2,dB,schematic"], "row 'gains' is not in demo"),
    (["gain,tt,0.2,mV,schematic"], "unit 'mV', the row's is 'dB'"),
    (["gain,tt,0.2,dB,drawn"], "netlist 'drawn'"),
    (["gain,ff_hot,0.2,dB,schematic"], "corner 'ff_hot'"),
    (["power,ss_cold,7,mW,schematic"], "not run at ss_cold"),
    (["gain,tt vdd=1.62,0.2,dB,schematic"], "conditions ['vdd'] differ"),
    (["f0_trimmed,tt vdd=1.62,0.2,%,schematic"], "differ from the row's ['temp', 'vdd']"),
    (["f0_trimmed,tt temp=-40 vdd=1.7,0.2,%,schematic"], "vdd=1.7 is not one of"),
    (["offset,tt,1.0,mV,schematic"], "takes 30 mismatch samples"),
    (["offset,\"tt, 3sigma of 20 samples\",1.0,mV,schematic"], "does not match"),
    (["gain,\"tt, 3sigma of 30 samples\",0.2,dB,schematic"], "does not match"),
    (["gain,tt sample 3,0.2,dB,schematic"], "a mismatch sample"),
    (["gain,tt;ss_cold,0.2,dB,schematic"], "corner 'tt;ss_cold'"),
    (["f0_trimmed,tt vdd 1.62 temp 85,0.2,%,schematic"], "is not a corner with its conditions"),
])
def test_each_fault_in_a_line_fails(project, lines, words):
    configuration, path = demo(project)
    write_values(path, lines)
    with pytest.raises(tables.TableError) as error:
        tables.read_values(path, configuration)
    assert words in str(error.value)


@pytest.mark.parametrize("header", ["row,where,value,unit", "row,value,where,unit,netlist", "", "# values\n"])
def test_unknown_column_layout_fails(project, header):
    configuration, path = demo(project)
    path.write_text(header + ("\n" if header else "") + "gain,tt,0.2,dB,schematic\n")
    with pytest.raises(tables.TableError, match="the first line must be"):
        tables.read_values(path, configuration)


def test_values_of_held_points_and_samples(project):
    configuration, path = demo(project)
    write_values(path, ["f0_trimmed,ss_cold temp=85 vdd=1.98,-0.1,%,schematic",
                        "offset,\"tt, 3sigma of 30 samples\",-1.5,mV,schematic"])
    values = tables.read_values(path, configuration)
    assert [(value.corner, value.number) for value in values["f0_trimmed"]] == [("ss_cold", -0.1)]
    assert tables.where_text(values["f0_trimmed"][0].where) == "ss_cold, 1.98 V, 85 C"
    assert tables.where_text(values["offset"][0].where) == "tt, 3 sigma of 30 samples"


def test_mismatch_samples_of_a_worst_row(project):
    limits = project / "signoff" / "demo.limits.toml"
    limits.write_text(limits.read_text().replace('samples = 30\nstatistic = "3sigma"', "samples = 3"))
    configuration, path = demo(project)
    write_values(path, ["offset,tt sample 10001,-1.5,mV,schematic", "offset,tt sample 10002,2.5,mV,schematic"])
    values = tables.read_values(path, configuration)
    row = next(row for row in configuration.rows if row.name == "offset")
    assert tables.where_text(tables.worst(row, values["offset"]).where) == "tt, sample 10002"


def test_model_rows_name_the_model(project):
    configuration, path = demo(project)
    write_values(path, ["model_f0,tt,0.1,%,configured", "gain,tt,0.2,dB,configured"])
    values = tables.read_values(path, configuration)
    assert values["model_f0"][0].source == "model"
    assert values["gain"][0].source == "configured netlist"


def test_size_row(project):
    with open(project / "signoff" / "demo.toml", "a") as stream:
        stream.write('\n[[spec]]\nname = "slice_area"\nfigure = "integ1.area_um2"\nmax = 120000\nunit = "um2"\n')
    configuration, path = demo(project)
    write_values(path, ["slice_area,the bounding box of integ1,96989,um2,layout"])
    values = tables.read_values(path, configuration)
    assert values["slice_area"][0].corner == "tt"
    assert tables.where_text(values["slice_area"][0].where) == "bounding box of integ1"
    write_values(path, ["slice_area,tt,96989,um2,layout"])
    with pytest.raises(tables.TableError, match="not the bounding box of integ1"):
        tables.read_values(path, configuration)


# Statuses

def test_row_missing_from_values_reads_not_measured(project):
    assert tables.main(["--root", str(project)]) == 0
    assert readme_lines(project)["power"] == "| power | at most 8 mW |  |  |  | not measured |"
    assert datasheet_lines(project)["power"].endswith("|  |  |  |  | not measured |")


def test_pending_rows_read_as_open(project):
    assert tables.main(["--root", str(project)]) == 0
    rows = readme_lines(project)
    assert rows["model_f0"].endswith("| open, not built |")
    assert rows["f0_trimmed"].endswith("| open, missed |")
    assert rows["gain"].endswith("| met |")


def test_pending_row_that_is_met_still_reads_open(project):
    with open(project / "signoff" / "pending", "a") as stream:
        stream.write("demo:spec:gain          first attempt\n")
    assert tables.main(["--root", str(project)]) == 0
    assert readme_lines(project)["gain"].endswith("| open, met |")


def test_pending_keys():
    pending = tables.read_pending(CASES / "signoff" / "pending")
    assert tables.pending_reason(pending, "demo", "f0_trimmed") == "ss_cold misses at 1.62 V"
    assert tables.pending_reason(pending, "demo", "gain") is None
    assert tables.pending_reason(pending, "other", "f0_trimmed") is None
    assert tables.pending_reason({"demo:spec:f0_*": "x"}, "demo", "f0_trimmed") == "x"
    assert tables.pending_reason({"demo:spec:f0_trimmed/schematic": "x"}, "demo", "f0_trimmed") == "x"
    assert tables.pending_reason({"*:spec": "x"}, "demo", "gain") == "x"
    assert tables.pending_reason({"demo:drc": "x"}, "demo", "gain") is None


def test_garbled_pending_key_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("demo:spec:gain  fine\n(demo) spec gain\n")
    with pytest.raises(tables.TableError, match="pending:2"):
        tables.read_pending(path)


# Worst and range

@pytest.mark.parametrize("minimum, maximum, first, second, expected", [
    (-0.5, 0.5, -0.4, 0.94, 0.94),      # two-sided, the value past the upper limit
    (-0.5, 0.5, -0.45, 0.3, -0.45),     # two-sided, the value nearer the lower limit
    (60, None, 91.9, 95.4, 91.9),       # lower limit alone, the least
    (None, 8, 7.7, 6.9, 7.7),           # upper limit alone, the greatest
])
def test_worst_in_both_orders(minimum, maximum, first, second, expected):
    row = tables.Row("row", minimum=minimum, maximum=maximum)
    values = [tables.Value(first, "tt", "tt", "schematic"), tables.Value(second, "ss_cold", "ss_cold", "schematic")]
    assert tables.worst(row, values).number == expected
    assert tables.worst(row, values[::-1]).number == expected
    assert tables.span_text(row, values) == tables.span_text(row, values[::-1])


def test_equal_margins_in_both_orders():
    row = tables.Row("row", minimum=-0.5, maximum=0.5)
    values = [tables.Value(-0.4, "tt", "tt", "schematic"), tables.Value(0.4, "ss_cold", "ss_cold", "schematic")]
    assert tables.worst(row, values) == tables.worst(row, values[::-1])


def test_tables_alike_for_values_in_either_order(project):
    assert tables.main(["--root", str(project)]) == 0
    forward = (project / "README.md").read_text(), (project / "doc" / "datasheet.md").read_text()
    path = project / "doc" / "results" / "demo.values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *lines[:0:-1]]) + "\n")
    assert tables.main(["--root", str(project)]) == 0
    assert ((project / "README.md").read_text(), (project / "doc" / "datasheet.md").read_text()) == forward


def test_range_of_unequal_values(project):
    configuration, path = demo(project)
    row = next(row for row in configuration.rows if row.name == "ota_pm")
    for order in ([95.4, 91.9], [91.9, 95.4]):
        write_values(path, [f"ota_pm,tt,{order[0]},deg,schematic", f"ota_pm,ss_cold,{order[1]},deg,schematic"])
        values = tables.read_values(path, configuration)["ota_pm"]
        assert tables.span_text(row, values) == "91.9 to 95.4"
        assert tables.worst(row, values).number == 91.9


def test_numbers_and_limits():
    assert tables.number_text(19.3531) == "19.353"
    assert tables.number_text(0.94, signed=True) == "+0.94"
    assert tables.number_text(-0.2471, signed=True) == "-0.2471"
    assert tables.number_text(96989.0) == "96989"
    assert tables.number_text(1e-5) == "0.00001"
    assert tables.limit_text(tables.Row("a", minimum=-3, maximum=3, unit="%")) == "-3 to 3 %"
    assert tables.limit_text(tables.Row("a", minimum=60, unit="deg")) == "at least 60 deg"
    assert tables.limit_text(tables.Row("a", maximum=0)) == "at most 0"


# The project's own configurations

def test_project_configurations_read():
    loaded = tables.load_results(ROOT, CASES / "project")
    names = [results.configuration.name for results in loaded]
    assert names == ["chibiq", "integ1"]
    chibiq, integ1 = loaded
    assert chibiq.configuration.corners == ["tt", "ss_cold", "ff_hot"]
    assert chibiq.configuration.typical == "tt"
    assert {row.name for row in chibiq.configuration.rows if not row.own} >= {"f0_trimmed", "q", "model_f0", "hd3"}
    assert integ1.values["c_gain"][0].source == "extracted layout"
    assert chibiq.values["f0_untrimmed"][0].source == "schematic"

    # every row is written, and an open row says so
    block = tables.readme_block(loaded)
    for results in loaded:
        for row in results.configuration.rows:
            assert f"| {row.name}" in block
            state = tables.status(results, row)
            assert state.startswith("open") == (tables.pending_reason(results.pending, results.configuration.name, row.name)
                                                is not None)
    assert "| f0_trimmed | -0.5 to 0.5 % | -0.25 to +0.3 | -0.4 to +0.9 | -0.1 to +0.2 | schematic, integ1 extracted |" in block


# Datasheet plots

plots = load("plots")


def bandpass_db(frequency, f0=2.5e6, q=20.0):
    ratio = frequency / f0
    return -10 * np.log10(1 + q * q * (ratio - 1 / ratio) ** 2)


def test_tone_response_plot(tmp_path):
    frequency = np.linspace(2.3e6, 2.7e6, 21)
    path = tmp_path / "tone_response.txt"
    np.savetxt(path, np.column_stack([frequency, bandpass_db(frequency)]), header="frequency_hz gain_db")
    read_frequency, gain = plots.load_tone_response(path)
    assert read_frequency.size == 21
    assert gain.max() == pytest.approx(0.0, abs=1e-9)
    assert read_frequency[np.argmax(gain)] == pytest.approx(2.5e6)

    png = plots.tone_response(path, tmp_path, "a synthetic response")
    assert png.exists() and png.stat().st_size > 1000


@pytest.mark.parametrize("text, words", [
    ("2.4e6 -6.1\n2.5e6 x\n2.6e6 -6.0\n", ":2: not a number"),
    ("2.4e6 -6.1\n2.5e6\n2.6e6 -6.0\n", ":2: expected 2 columns"),
    ("2.4e6 -6.1 0\n2.5e6 0 0\n2.6e6 -6.0 0\n", ":1: expected 2 columns"),
    ("2.4e6 -6.1\n2.6e6 0\n2.5e6 -6.0\n", "frequency does not rise"),
    ("2.4e6 -6.1\n2.5e6 nan\n2.6e6 -6.0\n", "not finite"),
    ("2.6e6 -6.1\n2.7e6 -9\n2.8e6 -12\n", "does not span"),
    ("2.4e6 -6.1\n2.6e6 -6.0\n", "2 points"),
    ("# frequency_hz gain_db\n", "2 columns of numbers"),
])
def test_garbled_tone_response_fails(tmp_path, text, words):
    path = tmp_path / "tone_response.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError) as error:
        plots.load_tone_response(path)
    assert words in str(error.value)


def test_missing_tone_response_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.load_tone_response(tmp_path / "absent.txt")


def test_extracted_cells_by_bench(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ring.sp").write_text("CHIBIQ ring\n.include $ROOT/ip/integ1.spice\n.include $ROOT/ip/integ2.spice\n")
    (tmp_path / "benches" / "clock.sp").write_text("CHIBIQ clock\n.include $ROOT/ip/clkgen.spice\n")
    entries = [{"name": "ring", "deck": "benches/ring.sp"}, {"name": "clock", "deck": "benches/clock.sp"},
               {"name": "trim", "command": "python3 benches/trim.py", "cell": ["integ1", "ota_fc"]},
               {"name": "loop", "command": "python3 benches/loop.py", "cell": ["ota_fc"]}]
    assert tables.extracted_by_bench(entries, ["integ1"], tmp_path) == {"ring": ["integ1"], "trim": ["integ1"]}
    entries.append({"name": "gone", "deck": "benches/gone.sp"})
    with pytest.raises(tables.TableError, match="gone.sp: cannot read"):
        tables.extracted_by_bench(entries, ["integ1"], tmp_path)
