import csv
import shutil

import pytest

from conftest import CASES, run_module
from datasheet import area
from datasheet.area import AreaError

CASE = CASES / "area"
NETLISTS = sorted((CASE / "spice").glob("*.spice"))


def run(build=CASE / "run", netlists=NETLISTS):
    return area.estimate(build, netlists, CASE / "cells.lef", CASE / "cells.toml", top="top", drawn=("drawn",))


def test_known_areas_and_counts():
    rows, notes = run()
    table = {cell: (instances, low, source) for cell, instances, low, high, source, _ in rows}
    assert all(low == high for _, _, low, high, _, _ in rows)

    # drawn: 166.64 um2 less a 10 um mim with 0.6 um around it, over 2 fingers of 2 um by 0.5 um
    # with 0.34 um at each end and 0.38 um between them, gives 41.2 / 4.12 = 10
    assert table["drawn"] == (1, 166.64, "drawn")
    assert "drawn 10.00" in notes[0]

    # est: 10 x (4 um x 1.18 um x 2 + 1 um x 10 um x 2 segments) plus two mim devices of 5000 um2
    # and one of 400 um2, each 0.6 um larger on every side
    instances, each, source = table["est"]
    assert (instances, source) == (2, "estimated")
    assert each == pytest.approx(294.4 + 2 * (5000 ** 0.5 + 1.2) ** 2 + 21.2 ** 2, rel=1e-9)
    assert each == pytest.approx(11086.13, abs=0.01)

    assert table["sg13g2_buf_1"] == (3, pytest.approx(1.92 * 3.78), "kit")
    assert table["sar_trim"] == (1, 50.0, "flow")
    assert "sg13g2_inv_1" not in table
    assert area.table(rows)[1] == pytest.approx((22410.68, 22410.68), abs=0.01)


def test_csv_and_command(tmp_path):
    out = tmp_path / "area.csv"
    result = run_module("datasheet.area", "--build", tmp_path, "--out", out, "--lef", CASE / "cells.lef")
    assert result.returncode == 1
    assert "signoff run signoff/mixer_quad.toml" in result.stderr
    assert not out.exists()

    rows, _ = run()
    area.write_csv(out, rows)
    with open(out, newline="") as handle:
        written = list(csv.DictReader(handle))
    assert [row["cell"] for row in written] == ["drawn", "est", "sg13g2_buf_1", "sar_trim"]
    est = written[1]
    assert float(est["low_um2"]) == pytest.approx(2 * float(est["low_each_um2"]), abs=0.1)
    assert float(est["high_um2"]) == pytest.approx(2 * float(est["high_each_um2"]), abs=0.1)
    assert est["method"].startswith("estimate from the schematic")


def test_missing_runs_fail(tmp_path):
    build = tmp_path / "run"
    shutil.copytree(CASE / "run", build)
    (build / "signoff" / "drawn" / "report.json").unlink()
    with pytest.raises(AreaError, match="signoff run signoff/drawn.toml"):
        run(build)

    shutil.rmtree(build)
    shutil.copytree(CASE / "run", build)
    shutil.rmtree(build / "signoff" / "tune_null" / "spec" / "flow")
    with pytest.raises(AreaError, match="no flow area .* no run folder"):
        run(build)

    (build / "signoff" / "drawn" / "report.json").write_text('{"figures": {"drawn.wiring_fF": 3.1}}')
    with pytest.raises(AreaError, match="no figure drawn.area_um2"):
        run(build)


def test_garbled_netlists_fail(tmp_path):
    def netlists(old, new, name="est.spice"):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        shutil.copytree(CASE / "spice", folder)
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
        return sorted(folder.glob("*.spice"))

    cases = [
        ("w={wn*2}", "w={wm*2}", "not a parameter"),
        ("w={wn*2}", "w={wn*}", "cannot read"),
        ("rppd", "rfancy", "no area for 'rfancy'"),
        ("xr1 a b vss", "r1 a b 1k\nxr1 a b vss", "only subcircuit instances"),
        ("+ w=20u l=20u", "+ l=20u", "no w"),
        (".ends est", "", "has no .ends"),
    ]
    for old, new, message in cases:
        with pytest.raises(AreaError, match=message):
            run(netlists=netlists(old, new))
    with pytest.raises(AreaError, match="not instantiated under top: est"):
        run(netlists=netlists("xe a b vdd vss est", "", "top.spice"))


def test_two_drawn_cells_give_a_range(tmp_path):
    # drawn2 holds the same nmos as drawn and no mim in 82.4 um2, a ratio of 20 against drawn's 10
    shutil.copytree(CASE, tmp_path / "case")
    case = tmp_path / "case"
    (case / "spice" / "drawn2.spice").write_text(
        ".subckt drawn2 a b vss\nxm1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2\n.ends drawn2\n")
    top = case / "spice" / "top.spice"
    top.write_text(top.read_text().replace("xd a b vss drawn\n", "xd a b vss drawn\nxd2 a b vss drawn2\n"))
    (case / "cells.toml").write_text('[library]\ncells = ["drawn", "drawn2", "est"]\n')
    report = case / "run" / "signoff" / "drawn2" / "report.json"
    report.parent.mkdir()
    report.write_text('{"verdict": "PASS", "figures": {"drawn2.area_um2": 82.4}}')

    for order in (("drawn", "drawn2"), ("drawn2", "drawn")):
        rows, notes = area.estimate(case / "run", sorted((case / "spice").glob("*.spice")), case / "cells.lef",
                                    case / "cells.toml", top="top", drawn=order)
        table = {cell: (low, high) for cell, _, low, high, _, _ in rows}
        fixed = 2 * (5000 ** 0.5 + 1.2) ** 2 + 21.2 ** 2
        assert table["est"] == (pytest.approx(10 * 29.44 + fixed), pytest.approx(20 * 29.44 + fixed))
        assert table["drawn2"] == (82.4, 82.4)
        assert "10.00 to 20.00 x 29.4 um2" in dict((row[0], row[5]) for row in rows)["est"]
        low, high = area.table(rows)[1]
        assert high - low == pytest.approx(2 * 10 * 29.44)
