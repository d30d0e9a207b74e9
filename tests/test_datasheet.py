import shutil

import pytest

from conftest import CASES
from datasheet import tables
from datasheet.values import DatasheetError, Values

RUN = CASES / "datasheet"


def spec(**fields):
    return dict({"name": "row", "project": False}, **fields)


def test_rows_corners_and_samples():
    values = Values(RUN)
    assert values.corners("gain") == {"typ": 21.8, "slow_hot": 21.6, "slow_cold": 21.7, "fast_cold": 21.4}
    assert values.samples("offset_mismatch") == {1: -2.5, 2: 3.5}
    assert values.at("idd", "typ") == 4.05
    with pytest.raises(DatasheetError, match="no value at slow_hot"):
        values.at("idd", "slow_hot")
    with pytest.raises(DatasheetError, match="no row"):
        values.row("hd3")


def test_printed_figures_from_the_run_log():
    values = Values(RUN)
    assert values.printed("flow", "typ", "area_um2") == 1344.2
    assert values.at("flow.power_uw", "typ") == 28.5
    with pytest.raises(DatasheetError, match="no figure"):
        values.printed("flow", "typ", "x")
    with pytest.raises(DatasheetError, match="no run folder"):
        values.printed("loop", "typ", "pm_rx_deg")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        Values(tmp_path)
    shutil.copytree(RUN, tmp_path / "run")
    path = tmp_path / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("21.6", "nan"))
    with pytest.raises(DatasheetError, match="not finite"):
        Values(tmp_path / "run")
    path.write_text("row,where,value,unit,netlist\ngain,typ,21.x,dB,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        Values(tmp_path / "run")


def test_limit_text():
    assert tables.limit_text(spec(min=18, max=24)) == "18 to 24"
    assert tables.limit_text(spec(min=-25, max=25)) == "-25 to 25"
    assert tables.limit_text(spec(min=0, max=25, project=True)) == "at most 25 (project)"
    assert tables.limit_text(spec(min=0, max=0, project=True)) == "exactly 0 (project)"
    assert tables.limit_text(spec(max=5.5, corners=["typ"])) == "at most 5.5 at typ"
    assert tables.limit_text(spec(max=0.3, stretch=True)) == "at most 0.3, stretch"
    assert tables.limit_text(spec()) == "printed"


def test_status_in_both_orders():
    row = spec(min=50)
    assert tables.status(row, [77.6, 86.4]) == "met"
    assert tables.status(row, [49.9, 86.4]) == "missed"
    assert tables.status(row, [86.4, 49.9]) == "missed"
    stretch = spec(max=0.3, stretch=True)
    assert tables.status(stretch, [0.36, 0.29]) == "stretch, missed"
    assert tables.status(stretch, [0.29, 0.36]) == "stretch, missed"
    assert tables.status(None, [1.0]) == "printed"


def test_cell_uses_a_true_minus():
    assert tables.cell(-3.123, 2) == "\u22123.12"
    assert tables.cell(16632.4, 0) == "16,632"


def test_whole_run_end_to_end(tmp_path):
    from conftest import ROOT, run_module
    from datasheet import readme
    from whole_run import build

    signoff_run, integration = build(tmp_path / "build")
    doc = tmp_path / "doc"
    doc.mkdir()
    original = (ROOT / "README.md").read_text()
    readme_path = tmp_path / "README.md"
    readme_path.write_text(original)
    supply = tmp_path / "supply.csv"
    supply.write_text("block,instances,current_ma\nlo_buf,xlop xlon,1.33\nota,xota,2.05\n")
    area = tmp_path / "area.csv"
    area.write_text("cell,instances,low_each_um2,high_each_um2,low_um2,high_um2,source,method\n"
                    "ota,1,16632.4,16632.4,16632.4,16632.4,drawn,its run\n"
                    "bias,1,9000,19000,9000,19000,estimated,from the schematic\n")
    arguments = ["--build", signoff_run.parents[1], "--label", "CI run on abc1234", "--supply", supply,
                 "--area", area, "--integration", integration, "--integration-label", "run on def5678",
                 "--doc", doc, "--readme", readme_path]
    result = run_module("datasheet", *arguments)
    assert result.returncode == 0, result.stderr

    written = (doc / "datasheet_tables.rst").read_text()
    for name in ("characteristics", "integration", "logic", "supply", "area"):
        assert f".. start {name}" in written and f".. end {name}" in written
    assert "``make integration`` (run on def5678)" in written
    assert "16,632" in written and "9,000 to 19,000" in written and "26,000 to 36,000" in written
    for plot in ("calibration", "gain_hd3", "loop", "model"):
        assert (doc / f"datasheet_{plot}.png").stat().st_size > 1000

    new = readme_path.read_text()
    head, tail = original.split(readme.BEGIN)[0], original.split(readme.END)[1]
    assert new.startswith(head) and new.endswith(tail)
    assert "from the CI run on abc1234" in new
    assert "| residual offset after trim | -25 to 25 mV | -3.12 mV (slow_hot) |" in new

    # a missing integration run leaves every file as it was
    shutil.rmtree(integration / "spec" / "baseband" / "slow_cold")
    readme_path.write_text(original)
    (doc / "datasheet_tables.rst").write_text("kept\n")
    result = run_module("datasheet", *arguments)
    assert result.returncode == 1
    assert "no run folder" in result.stderr
    assert readme_path.read_text() == original
    assert (doc / "datasheet_tables.rst").read_text() == "kept\n"


def test_integration_figures(tmp_path):
    import math

    from datasheet import integration

    assert integration.series_capacitance(-50.0) == pytest.approx(1e12 / (2 * math.pi * 2.44e9 * 50), rel=1e-9)
    assert integration.series_capacitance(-100.0) == pytest.approx(integration.series_capacitance(-50.0) / 2)
    with pytest.raises(DatasheetError, match="not capacitive"):
        integration.series_capacitance(12.0)

    line = integration.LINES[5]
    assert line.figures == ("lop_c_ff", "lon_c_ff")
    for first, second in ((38.3, 41.7), (41.7, 38.3)):
        folder = tmp_path / f"{first}" / "spec" / "rf_pins" / "typ"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"lop_c_ff = {first}\nlon_c_ff = {second}\n")
        assert integration.figure(Values(tmp_path / f"{first}", table=False), line, "typ") == 41.7

    (folder / "post.log").write_text("lop_c_ff = 38.3\n")
    with pytest.raises(DatasheetError, match="no figure lon_c_ff"):
        integration.figure(Values(tmp_path / "41.7", table=False), line, "typ")
    with pytest.raises(DatasheetError, match="no run folder"):
        Values(tmp_path / "none", table=False)


def test_output_common_mode_needs_its_raw_file(tmp_path):
    from datasheet import integration

    (tmp_path / "spec" / "calibrate" / "typ").mkdir(parents=True)
    (tmp_path / "spec" / "calibrate" / "typ" / "calibrate.raw").write_text("Title: cut short\n")
    with pytest.raises(DatasheetError, match="output common mode"):
        integration.common_mode(Values(tmp_path, table=False), "typ")
