import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, run_module, write_raw

from datasheet import supply
from meas import raw

CASE = "supply_levels.sp"
LEVELS = ("outer", "inner")
PERIOD = 1 / 2.44e9


def _rewrite(files=None):
    files = files or supply.read_deck(CASES, CASE)
    return supply.rewrite(files, Path(CASE), levels=LEVELS, top="outer")


def _case_lines():
    return (CASES / CASE).read_text().splitlines(keepends=True)


def test_leaf_supplies_move_to_own_nodes():
    output, blocks, unsupplied = _rewrite()
    text = output[Path(CASE)]
    assert [block.path for block in blocks] == ["xdut.xin.xfirst", "xdut.xsecond"]
    assert [block.cell for block in blocks] == ["load", "load"]
    assert [block.path for block in unsupplied] == ["xdut.xin.xpad"]
    assert text[1] == ".global supply_xdut_xin_xfirst supply_xdut_xsecond\n"
    assert "xfirst a b supply_xdut_xin_xfirst vss load ; first load\n" in text
    assert "xsecond b a supply_xdut_xsecond vss load\n" in text
    assert "vsupply_xdut_xsecond vdd supply_xdut_xsecond 0\n" in text
    assert "xin a b vdd vss inner\n" in text


def test_rest_of_deck_unchanged():
    output, blocks, _ = _rewrite()
    added = {line for line in output[Path(CASE)] if line.startswith((".global", "vsupply_", "save i(vsupply", "write supply.raw"))}
    kept = [line for line in output[Path(CASE)] if line not in added]
    original = _case_lines()
    assert len(added) == 1 + len(blocks) + 2
    assert len(kept) == len(original) - 1
    changed = [line for line in original if line not in kept]
    assert changed == ["xfirst a b vdd vss load ; first load\n", "xsecond b a\n", "+ vdd vss load\n"]


def test_level_used_twice_fails():
    lines = _case_lines()
    index = lines.index("xin a b vdd vss inner\n")
    lines.insert(index + 1, "xin2 b a vdd vss inner\n")
    with pytest.raises(supply.SupplyError, match="more than once"):
        _rewrite({Path(CASE): lines})


def test_device_on_level_rail_fails():
    lines = _case_lines()
    lines.insert(lines.index("cw a vss 10f\n"), "cd vdd vss 1p\n")
    with pytest.raises(supply.SupplyError, match="outside any block"):
        _rewrite({Path(CASE): lines})


def test_rewritten_case_balances(tmp_path):
    output, blocks, _ = _rewrite()
    deck = tmp_path / CASE
    deck.write_text("".join(output[Path(CASE)]))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", CASE], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    currents, total = supply.measure(tmp_path, blocks)
    assert currents["vsupply_xdut_xin_xfirst"] == pytest.approx(0.3e-3, rel=1e-6)
    assert sum(currents.values()) == pytest.approx(total, rel=1e-9)


def _window_run(tmp_path, scale=1.0):
    time = np.linspace(0, 200 * PERIOD, 20001)
    window = time >= time[-1] - 40 * PERIOD
    first = np.where(window, 1.0e-3, 5.0e-3) + 0.2e-3 * np.sin(2 * np.pi * time / PERIOD)
    second = np.full_like(time, 0.5e-3)
    vectors = {
        "time": time,
        "i(vdd)": -(first + second) * scale,
        "i(vsupply_xdut_xin_xfirst)": first,
        "i(vsupply_xdut_xsecond)": second,
    }
    write_raw(tmp_path / supply.RAW_OUT, [("Transient Analysis", vectors)])


def test_window_is_the_last_40_lo_periods(tmp_path):
    _window_run(tmp_path)
    _, blocks, _ = _rewrite()
    currents, total = supply.measure(tmp_path, blocks)
    assert currents["vsupply_xdut_xin_xfirst"] == pytest.approx(1.0e-3, rel=1e-3)
    assert total == pytest.approx(1.5e-3, rel=1e-3)
    supply.check_balance(sum(currents.values()), total, 1.52e-3)


def test_blocks_against_total_fail(tmp_path):
    _window_run(tmp_path, scale=1.015)
    _, blocks, _ = _rewrite()
    currents, total = supply.measure(tmp_path, blocks)
    with pytest.raises(supply.SupplyError, match="i\\(vdd\\)"):
        supply.check_balance(sum(currents.values()), total, 1.5e-3)


def test_blocks_against_reference_fail():
    with pytest.raises(supply.SupplyError, match="idd_ma"):
        supply.check_balance(1.5e-3, 1.5e-3, 1.55e-3)
    with pytest.raises(supply.SupplyError, match="must flow out"):
        supply.check_balance(1.5e-3, -1.5e-3, 1.5e-3)


def test_missing_run_folder_fails(tmp_path):
    result = run_module("datasheet.supply", "--run", tmp_path / "none", "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_run_folder_without_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("idd_ma = \n")
    with pytest.raises(supply.SupplyError, match="idd_ma in 0 logs"):
        supply.reference_idd(tmp_path)


def test_missing_raw_fails(tmp_path):
    _, blocks, _ = _rewrite()
    with pytest.raises(raw.RawError):
        supply.measure(tmp_path, blocks)
