import shutil

import pytest

from conftest import ROOT, run_module
from datasheet import readme, tables
from datasheet.values import DatasheetError, Values
from whole_run import build


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return build(tmp_path_factory.mktemp("whole"))


def results(run, pending=None):
    if pending is None:
        pending = (ROOT / "signoff" / "pending").read_text()
    return readme.Results(Values(run[0]), tables.limits(ROOT), pending)


def test_rows_in_the_readme_wording(run):
    rows = {row[0]: row[1:] for row in results(run).rows()}
    assert rows["residual offset after trim"] == [
        "-25 to 25 mV", "-3.12 mV (slow_hot)", "-3.12 to -2.75 mV, 1.72 to 3.07 mV before trim", "met"]
    assert rows["residual offset, 10 mismatch samples"] == [
        "-25 to 25 mV", "-6.24 mV (sample 2)", "-6.24 to 3.37 mV, -69.2 to 106.9 mV before trim", "met"]
    assert rows["offset 500 ns after a reset released just after a delayed clock edge, as a magnitude"] == [
        "25 mV (project rows)", "6.76 mV (sample 2)",
        "2.87 to 4.07 mV over corners, 0.10 to 6.76 mV in the samples", "met"]
    assert rows["residual at the MSB boundary, slow_cold, untrimmed +252.5 and -248.9 mV"] == [
        "-25 to 25 mV (project rows)", "+3.86 mV", "+3.86 and -0.48 mV, codes -28 and +28", "met"]
    assert rows["catch-up slot, `done` to the fall of `cal`"][1] == "24.3 ns (typ)"
    assert rows["MSB step, calibration mode, LO running"][1] == "279.2 mV (slow_hot)"
    assert rows["MSB trial error at the strobe, 40 ns after the step"] == [
        "2.5 mV (project row)", "3.19 mV (slow_hot)", "1.41 to 3.19 mV", "missed at slow_hot after three attempts, pending"]
    assert rows["supply current after calibration"] == [
        "5.5 mA", "4.05 mA (typ)", "judged at typ, 2.94 to 4.38 mA over corners", "met"]
    assert rows["HD3 at 600 mVpp, 1 MHz, extracted core"][1] == "-82.0 dBc (slow_hot)"
    assert rows["receive loop margin"] == ["50 deg", "77.6 deg (fast_cold)", "77.6 to 86.4 deg", "met"]
    assert rows["overshoot of the OTA's local common-mode loop after a common-mode step, worse mode"][2] == (
        "7.6 to 17.2 %, calibration the worse mode at every corner")
    assert rows["output shift between modes at a fixed code, 10 samples"][1:3] == ["0.0005 mV", "under 0.001 mV"]
    assert rows["start-up after a 10 us supply ramp"][1:3] == ["0 us", "settled as the ramp ends"]
    assert rows["output noise, 10 kHz to 1 MHz, .noise estimate with the switches biased on and the source "
                "at the quad"][0::3] == ["0.3 mVrms (stretch)", "missed, pending"]
    assert rows["model draws within 25 mV after trim, 200 draws a corner"][1:] == [
        "100 %", "100 % at every corner, no misses", "met"]
    assert rows["failed checks of the self-checking search bench, RTL in Verilator"] == [
        "0", "0 of 179,520", "one run", "met"]
    assert rows["setup slack, worse of the slow and fast Liberty corners, 5 % derate"][1:3] == [
        "2.095 ns (slow)", "2.095 and 2.580 ns"]
    assert rows["hold slack, worse of the two corners"][1:3] == ["0.131 ns (fast)", "0.131 and 0.311 ns"]


def test_worst_in_both_orders():
    window = {"min": 20, "max": 30}
    assert readme.worst(window, {"a": 24.3, "b": 24.6}) == ("a", 24.3)
    assert readme.worst(window, {"b": 24.6, "a": 24.3}) == ("a", 24.3)
    assert readme.worst({"min": -25, "max": 25}, {"a": 3.0, "b": -6.2}) == ("b", -6.2)
    assert readme.worst({"min": -25, "max": 25}, {"b": -6.2, "a": 3.0}) == ("b", -6.2)
    assert readme.worst({"max": 0.3}, {"a": 0.36, "b": 0.48}) == ("b", 0.48)
    assert readme.worst({"min": 50}, {"a": 86.4, "b": 77.6}) == ("b", 77.6)
    with pytest.raises(DatasheetError):
        readme.worst({"max": 1}, {})


def test_missed_row_off_the_pending_list(run):
    rows = {row[0]: row[4] for row in results(run, pending="").rows()}
    assert rows["MSB trial error at the strobe, 40 ns after the step"] == "missed at slow_hot"


def test_missing_figures_fail(tmp_path, run):
    shutil.copytree(run[0].parents[1], tmp_path / "whole")
    whole = tmp_path / "whole" / "signoff" / "tune_null" / "spec"
    shutil.rmtree(whole / "calibrate" / "slow_cold_rfamp_-0.0204_rfphase_94.3")
    with pytest.raises(DatasheetError, match="no run folder of calibrate at slow_cold"):
        results((whole.parent, None)).rows()

    shutil.copytree(run[0].parents[1], tmp_path / "again")
    flow = tmp_path / "again" / "signoff" / "tune_null" / "spec" / "flow" / "typ" / "command.log"
    flow.write_text(flow.read_text().replace("fast corner", "fast: corner"))
    with pytest.raises(DatasheetError, match="fewer than two Liberty corners"):
        results((flow.parents[3], None)).rows()


def test_block_replaced_and_the_rest_kept():
    text = f"# title\n\n## Results\n\nabove\n\n{readme.BEGIN}\nold table\n{readme.END}\n\nbelow\n"
    new = readme.replace(text, readme.block([["a", "b", "c", "d", "e"]], "CI run on abc1234"))
    assert new.startswith("# title\n\n## Results\n\nabove\n\n" + readme.BEGIN)
    assert new.endswith(readme.END + "\n\nbelow\n")
    assert "old table" not in new
    assert "| a | b | c | d | e |" in new
    assert "from the CI run on abc1234" in new
    assert readme.replace(new, readme.block([["a", "b", "c", "d", "e"]], "CI run on abc1234")) == new


@pytest.mark.parametrize("text", ["no markers\n", f"{readme.BEGIN}\n{readme.BEGIN}\n{readme.END}\n",
                                  f"{readme.END}\n{readme.BEGIN}\n"])
def test_bad_markers_fail(text):
    with pytest.raises(DatasheetError):
        readme.replace(text, ["x"])


def test_the_project_readme_has_one_block():
    text = (ROOT / "README.md").read_text()
    assert text.count(readme.BEGIN) == 1 and text.count(readme.END) == 1
    assert text.index(readme.BEGIN) > text.index("## Results") > 0
