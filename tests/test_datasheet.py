import math
import shutil
from pathlib import Path

import pytest

from joist_tally import datasheet as ds

CASE = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def rows_by_name(case):
    return {row[0]: row for row in ds.results(case / "runs", case / "project")}


def fake_layout(gds, out, python=None):
    (Path(out) / ds.FILES["layout"]).write_bytes(b"not a picture")
    return "the drawn slice"


# results table

def test_results_table_takes_the_worst_figure_and_its_corner():
    rows = rows_by_name(CASE)
    assert rows["count_step"][1:5] == ("at least 6 codes", "8", "slow", "10 (tt), 8 (slow)")
    assert rows["integrator_inl"][2:4] == ("0.4", "slow")
    assert rows["opamp_phase_margin"][2:4] == ("45", "tt")
    assert rows["opamp_phase_margin"][6] == "not met"
    assert rows["window_edge"][1:4] == ("at least 0.265 and at most 0.465 ns", "0.45", "slow")
    assert rows["vce_tie"][2:4] == ("1.1", "tt, slow")
    assert rows["interleave_match"][2:4] == ("1.5", "tt sample 2")
    assert rows["interleave_match"][6] == "not met, pending"


def test_results_table_names_what_each_bench_simulated():
    rows = rows_by_name(CASE)
    assert rows["count_step"][5] == "extracted slice, other blocks schematic"
    assert rows["comparator_resolve"][5] == "schematic"
    assert rows["slice_phase_margin"][5] == "extracted slice"
    assert rows["enob"][5] == "model"
    assert rows["logic_bench"][5] == "RTL in Icarus"
    assert rows["model_agreement"][2] == "none"
    assert rows["model_agreement"][6] == "not measured, pending"


@pytest.mark.parametrize("spec, values, expected", [
    ({"name": "r", "min": 6}, [("tt", 10.0), ("slow", 8.0)], (8.0, ["slow"])),
    ({"name": "r", "min": 6}, [("slow", 8.0), ("tt", 10.0)], (8.0, ["slow"])),
    ({"name": "r", "max": 2}, [("tt", 0.1), ("cold", 0.4)], (0.4, ["cold"])),
    ({"name": "r", "max": 2}, [("cold", 0.4), ("tt", 0.1)], (0.4, ["cold"])),
    ({"name": "r", "min": 0.265, "max": 0.465}, [("tt", 0.30), ("slow", 0.45)], (0.45, ["slow"])),
    ({"name": "r", "min": 0.265, "max": 0.465}, [("fast", 0.27), ("slow", 0.45)], (0.27, ["fast"])),
    ({"name": "r", "max": 1.5}, [("tt", 1.1), ("slow", 1.1)], (1.1, ["tt", "slow"])),
])
def test_worst_is_nearest_the_limit_in_either_order(spec, values, expected):
    assert ds.worst_of(spec, values) == expected


def test_a_row_without_figures_must_be_pending(case):
    pending = case / "project" / "signoff" / "pending"
    pending.write_text("".join(line + "\n" for line in pending.read_text().splitlines() if "model_agreement" not in line))
    with pytest.raises(ds.DatasheetError, match="model_agreement"):
        ds.results(case / "runs", case / "project")


def test_a_missing_values_file_fails(case):
    (case / "runs" / "joist_tally" / "spec" / "values.csv").unlink()
    with pytest.raises(ds.DatasheetError, match="values.csv is missing"):
        ds.results(case / "runs", case / "project")


@pytest.mark.parametrize("line, message", [
    ("count_step,tt,ten,codes,schematic", "not a number"),
    ("count_step,tt,nan,codes,schematic", "not a finite number"),
    ("count_step,tt,10,codes", "4 fields"),
])
def test_a_garbled_values_line_fails(case, line, message):
    path = case / "runs" / "joist_tally" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ds.DatasheetError, match=message):
        ds.results(case / "runs", case / "project")


def test_a_values_file_with_another_header_fails(case):
    path = case / "runs" / "joist_tally" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,value,where", 1))
    with pytest.raises(ds.DatasheetError, match="first line"):
        ds.results(case / "runs", case / "project")


def test_a_row_missing_from_the_sign_off_table_fails(case):
    path = case / "runs" / "joist_tally" / "spec" / "table.md"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "window edge" not in line))
    with pytest.raises(ds.DatasheetError, match="no row window_edge"):
        ds.results(case / "runs", case / "project")


# curve data

def test_codes_of_every_count_on_both_integrators():
    codes = ds.count_codes(ds.read_codes(CASE / "runs/joist_tally/spec/digitizer/slow/post.log"), "slow")
    assert codes["A", 0] == [25]
    assert codes["A", 8] == [25 + 9 * 8]
    assert codes["B", 8] == [25 + 9 * 8 - 1]
    assert codes["B", 3] == [25 + 9 * 3 - 1]


def test_a_count_that_disagrees_with_the_pattern_fails(case):
    path = case / "runs/joist_tally/spec/digitizer/tt/post.log"
    path.write_text(path.read_text().replace("window 4 integrator A count 1:", "window 4 integrator A count 2:"))
    with pytest.raises(ds.DatasheetError, match="window 4 reads count 2"):
        ds.count_codes(ds.read_codes(path), "tt")


def test_a_garbled_window_line_fails(case):
    path = case / "runs/joist_tally/spec/digitizer/tt/post.log"
    path.write_text(path.read_text().replace("count 1: code 28 (valid)", "count 1: code ? (valid)", 1))
    with pytest.raises(ds.DatasheetError, match="can't read"):
        ds.read_codes(path)


def test_linearity_in_percent_of_one_volt():
    points, inl = ds.read_linearity(CASE / "runs/joist_tally/spec/integrator_linearity/slow/run.log")
    assert inl == pytest.approx(0.8)
    assert points[4] == (pytest.approx(0.0, abs=1e-9), pytest.approx(0.8))
    assert points[0][0] == pytest.approx(-0.5)
    assert points[8][0] == pytest.approx(0.5)
    assert points[1][1] == pytest.approx(0.2)


def test_linearity_that_disagrees_with_its_inl_fails(case):
    path = case / "runs/joist_tally/spec/integrator_linearity/tt/run.log"
    path.write_text(path.read_text().replace("inl_pct = 4.0", "inl_pct = 8.0"))
    with pytest.raises(ds.DatasheetError, match="inl_pct"):
        ds.read_linearity(path)


def test_linearity_without_a_level_fails(case):
    path = case / "runs/joist_tally/spec/integrator_linearity/tt/run.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("deviation_5")))
    with pytest.raises(ds.DatasheetError, match="deviation_5_mv not printed"):
        ds.read_linearity(path)


def test_loop_unity_gain_and_margin():
    loops = ds.read_loop(CASE / "runs/joist_tally/spec/opamp_loop/tt")
    unity, margin = loops["integrating"][3:]
    assert unity == pytest.approx(1e8, rel=1e-3)
    assert margin == pytest.approx(45, abs=0.05)
    unity, margin = loops["reset"][3:]
    assert unity == pytest.approx(1e9, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(5)), abs=0.05)


def test_a_loop_whose_printed_margin_disagrees_fails(case):
    path = case / "runs/joist_tally/spec/opamp_loop/tt/run.log"
    path.write_text("phase_margin_deg = 45.0\n")
    with pytest.raises(ds.DatasheetError, match="phase_margin_deg = 45"):
        ds.read_loop(path.parent)


def test_a_loop_file_without_its_phase_fails(case):
    path = case / "runs/joist_tally/spec/opamp_loop/tt/loop_reset.txt"
    path.write_text(path.read_text().replace("tph", "tdb2", 1))
    with pytest.raises(ds.DatasheetError, match="no column tph"):
        ds.read_loop(path.parent)


def test_comparator_delays_from_the_falling_edge_with_their_input():
    decisions = ds.read_comparator(CASE / "runs/joist_tally/spec/comparator/slow", 1.14)
    found = [(volts, round(delay * 1e12)) for volts, delay, _ in decisions]
    assert found == [(pytest.approx(0.5), 250), (pytest.approx(-0.004), 350), (pytest.approx(0.004), 300), (pytest.approx(-0.5), 250)]


def test_comparator_waveforms_with_a_garbled_number_fail(case):
    path = case / "runs/joist_tally/spec/comparator/slow/comparator_waveforms.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-10", "e-1O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.read_comparator(path.parent, 1.14)


def test_enob_curve_from_the_model_runs():
    curves = ds.read_enob(CASE / "runs", ["tt", "slow"])
    assert curves["tt"] == [(3.9, 6.1), (15.6, 6.0), (31.2, 5.8)]
    assert curves["slow"][-1] == (31.2, 5.6)


def test_missing_model_enob_names_the_bench(case):
    shutil.rmtree(case / "runs/joist_tally/spec/model_enob")
    with pytest.raises(ds.DatasheetError, match="no run of the model_enob bench"):
        ds.read_enob(case / "runs", ["tt", "slow"])


def test_enob_from_the_log_of_a_command_bench(case):
    folder = case / "runs/joist_tally/spec/model_enob/slow"
    (folder / "run.log").rename(folder / "command.log")
    assert ds.read_enob(case / "runs", ["tt", "slow"])["slow"][0] == (3.9, 5.9)


def test_model_enob_without_a_log_fails(case):
    (case / "runs/joist_tally/spec/model_enob/slow/run.log").unlink()
    with pytest.raises(ds.DatasheetError, match="neither run.log nor command.log"):
        ds.read_enob(case / "runs", ["tt", "slow"])


def test_model_enob_missing_at_a_corner_fails(case):
    shutil.rmtree(case / "runs/joist_tally/spec/model_enob/slow")
    with pytest.raises(ds.DatasheetError, match="model_enob bench has no run at slow"):
        ds.read_enob(case / "runs", ["tt", "slow"])


@pytest.mark.parametrize("line", ["enob_15.6mhz_bits = 6.0", "enob_15p6mhz_bits = six", "enob_15p6mhz_bits = nan"])
def test_a_garbled_enob_line_fails(case, line):
    path = case / "runs/joist_tally/spec/model_enob/tt/run.log"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ds.DatasheetError, match="enob|not a"):
        ds.read_enob(case / "runs", ["tt", "slow"])


# ports

def test_ports_from_the_subcircuit_and_the_conversion_control():
    names = [row[0] for row in ds.port_rows(CASE / "project")]
    assert names == ["in_p", "in_n", "clk", "rst_n", "vbg", "vdda", "vddd", "vss", "code[6:0]", "code_valid", "code_src"]


def test_a_port_without_a_description_fails(case):
    path = case / "project/cells/digitizer.sp"
    path.write_text(path.read_text().replace("vss", "vss test_out"))
    with pytest.raises(ds.DatasheetError, match="test_out"):
        ds.port_rows(case / "project")


def test_a_code_of_another_width_fails(case):
    path = case / "project/rtl/sar_control.sv"
    path.write_text(path.read_text().replace("[6:0] code", "[5:0] code"))
    with pytest.raises(ds.DatasheetError, match="code is not an output of 7 bits"):
        ds.port_rows(case / "project")


# layout picture

def layout_rows():
    rows, bottom = {}, 0.0
    for _, group in ds.BLOCKS:
        for row in group:
            rows[row] = [0.0, bottom, 50.0 + bottom, bottom + 5.0]
            bottom += 10.0
    return rows


def test_blocks_span_their_rows():
    blocks = ds.block_boxes(layout_rows(), "slice.gds")
    assert blocks["C_int array, 2 x 4 units of 0.5 pF"] == (0.0, 10.0, 70.0, 25.0)
    assert blocks["collector cascodes"] == (0.0, 70.0, 120.0, 75.0)


def test_a_row_the_picture_does_not_name_fails():
    rows = layout_rows()
    rows["dummies"] = [0.0, 0.0, 1.0, 1.0]
    with pytest.raises(ds.DatasheetError, match="rows dummies are not named"):
        ds.block_boxes(rows, "slice.gds")


def test_a_named_row_missing_from_the_layout_fails():
    rows = layout_rows()
    del rows["cascodes"]
    with pytest.raises(ds.DatasheetError, match="cascodes are not in the layout"):
        ds.block_boxes(rows, "slice.gds")


# whole datasheet

def test_datasheet_text_and_curves(case, monkeypatch):
    monkeypatch.setattr(ds, "layout_curve", fake_layout)
    out = case / "out"
    ds.build(case / "runs", out, case / "none.gds", root=case / "project")
    text = (out / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by joist_tally.datasheet")
    assert "$" not in text
    assert "Steering crossing after the clock edge, typical\n     - 0.300 ns" in text
    assert "0.30 to 0.90 ns (0.50 ns typical)" in text
    assert "5.60 bit at 31.2 MHz at slow" in text
    assert "20.2 mW at tt" in text
    for name in ds.FILES:
        assert (out / ds.FILES[name]).stat().st_size < 100_000
        assert f".. figure:: {ds.FILES[name]}" in text


def test_a_missing_input_writes_nothing(case, monkeypatch):
    monkeypatch.setattr(ds, "layout_curve", fake_layout)
    shutil.rmtree(case / "runs/joist_tally/spec/model_enob")
    out = case / "out"
    assert ds.main(["--runs", str(case / "runs"), "--out", str(out)]) == 1
    assert list(out.iterdir()) == []


def test_an_unknown_curve_fails(case):
    with pytest.raises(ds.DatasheetError, match="no curve named"):
        ds.build(case / "runs", case / "out", case / "none.gds", root=case / "project", only=["bode"])
