import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "extract"))
import merge  # noqa: E402


def _devices(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X")}


def test_fingers_merge_with_their_junctions():
    lines = (CASES / "fingers.spice").read_text().splitlines(keepends=True)
    devices = _devices(merge.merge(lines))
    fields = devices["X0"]
    params = dict(field.split("=") for field in fields[6:])
    assert fields[1:6] == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert params["w"] == "8u" and params["ng"] == "2" and params["l"] == "0.13u"
    # X1 is flipped, so its source areas add to the drain side of X0
    assert merge.number(params["ad"]) == pytest.approx(2.12e-12)
    assert merge.number(params["as"]) == pytest.approx(2.12e-12)
    assert merge.number(params["pd"]) == pytest.approx(13.06e-6)


def test_other_length_dummy_and_capacitors():
    lines = (CASES / "fingers.spice").read_text().splitlines(keepends=True)
    text = merge.merge(lines)
    devices = _devices(text)
    assert set(devices) == {"X0", "X2", "X4"}
    assert devices["X2"][6] == "w=4u"
    assert any(line.startswith("Cw0 a g") for line in text)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge.number("4x")


def test_continuation_lines_refused(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("X0 a g s b sg13_lv_nmos w=1u\n+ l=0.13u\n")
    result = subprocess.run([sys.executable, str(ROOT / "extract" / "merge.py"), str(source), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "continuation" in result.stderr
