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
