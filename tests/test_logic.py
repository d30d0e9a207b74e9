import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, run_module
from logic import bench
from logic.reports import ReportError, counts, drc_count, flow_figures

FAULTS = ROOT / "tests" / "faults"


def _case(name):
    return (CASES / name).read_text()


def _figures(**replaced):
    parts = {"slow": _case("flow_slow.log"), "fast": _case("flow_fast.log"),
             "typ": _case("flow_typ.log"), "drc": _case("flow_drc.rpt")}
    parts.update(replaced)
    return flow_figures({"slow": parts["slow"], "fast": parts["fast"]}, parts["typ"], parts["drc"])


def test_flow_figures_take_the_worse_corner():
    figures = _figures()
    assert figures["setup_slack_ns"] == pytest.approx(1.85)
    assert figures["hold_slack_ns"] == pytest.approx(0.12)
    assert figures["area_um2"] == pytest.approx(1350)
    assert figures["power_uw"] == pytest.approx(24.97)


def test_violations_add_drc_and_antenna_nets():
    assert _figures()["violations"] == 3
    assert _figures(drc="")["violations"] == 1


def test_garbled_drc_report_fails():
    text = _case("flow_drc.rpt").replace("bbox = (65.9050, 87.6750)", "box at 65.9")
    with pytest.raises(ReportError):
        drc_count(text)
    with pytest.raises(ReportError):
        drc_count(_case("flow_drc.rpt") + "violation type: Short\n")


def test_missing_or_repeated_slack_fails():
    slow = _case("flow_slow.log")
    with pytest.raises(ReportError):
        _figures(slow=slow.replace("worst slack min 0.4000\n", ""))
    with pytest.raises(ReportError):
        _figures(fast=_case("flow_fast.log") + "worst slack max 1.0000\n")
    with pytest.raises(ReportError):
        _figures(slow=slow.replace("1.8500", "INF?"))


def test_missing_power_area_or_antenna_fails():
    typ = _case("flow_typ.log")
    for line in ("Total                2.0600e-05", "Design area 1350", "[INFO ANT-0002]"):
        cut = "\n".join(row for row in typ.splitlines() if not row.startswith(line))
        with pytest.raises(ReportError):
            _figures(typ=cut)


def test_bench_counts():
    assert counts("failures = 0\nchecks = 12\n", ("failures", "checks")) == {"failures": 0, "checks": 12}
    for text in ("failures = 0\n", "failures = 0\nchecks = 1.5\n", "failures = 0\nfailures = 1\nchecks = 3\n",
                 "failures = none\nchecks = 3\n", "failures = -1\nchecks = 3\n"):
        with pytest.raises(ReportError):
            counts(text, ("failures", "checks"))


def test_missing_tool_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(["no-such-simulator"], tmp_path / "log", tmp_path)


def test_flow_without_flow_home_fails(tmp_path):
    environment = {"FLOW_HOME": str(tmp_path / "nowhere")}
    result = run_module("logic.flow", "--dir", tmp_path / "flow", env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def _patched_rtl(folder, patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = folder / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(bench.RTL, copy / "rtl" / "sar_trim.sv")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")
    run_folder = folder / "run"
    run_folder.mkdir()
    return copy / "rtl" / "sar_trim.sv", run_folder


def test_search_bench_fails_when_cal_toggles_in_receive(tmp_path):
    rtl, run_folder = _patched_rtl(tmp_path, CASES / "sar_cal_toggle.patch")
    figures = bench.search_bench(run_folder, rtl)
    assert figures["failures"] > 0
    assert "fail: outputs" in (run_folder / "search.log").read_text()


def test_search_bench_fails_when_the_synchroniser_is_bypassed(tmp_path):
    rtl, run_folder = _patched_rtl(tmp_path, FAULTS / "sar_sync_bypass.patch")
    assert bench.search_bench(run_folder, rtl)["failures"] > 0


def test_reset_test_counts_a_cal_flop_without_reset(tmp_path):
    rtl, run_folder = _patched_rtl(tmp_path, CASES / "sar_receive_no_reset.patch")
    assert bench.reset_test(run_folder, rtl)["unknown_outputs"] > 0
    assert "cal is x after the first reset, clock stopped" in (run_folder / "reset.log").read_text()


def test_bench_refuses_a_missing_rtl(tmp_path):
    result = run_module("logic.bench", "--dir", tmp_path / "run", "--rtl", tmp_path / "none.sv")
    assert result.returncode != 0
    assert "does not exist" in result.stderr
