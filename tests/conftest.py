import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def _kind(name):
    if name in ("time", "frequency"):
        return name
    if name.lower().startswith("i("):
        return "current"
    return "voltage"


# plots are (plot name, {vector: values}) with the scale vector first
def write_raw(path, plots, binary=True):
    blob = b""
    for plot_name, vectors in plots:
        names = list(vectors)
        data = [np.asarray(vectors[name]) for name in names]
        is_complex = any(np.iscomplexobj(values) for values in data)
        points = len(data[0])
        header = [
            "Title: measurement test",
            "Date: none",
            f"Plotname: {plot_name}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        header += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
        header.append("Binary:" if binary else "Values:")
        blob += ("\n".join(header) + "\n").encode()
        table = np.array(data, dtype=complex if is_complex else float).T
        if binary:
            blob += table.astype("<c16" if is_complex else "<f8").tobytes()
        else:
            lines = []
            for index, row in enumerate(table):
                cells = [f"{x.real:.15e},{x.imag:.15e}" if is_complex else f"{x:.15e}" for x in row]
                lines.append(f" {index}\t" + "\n\t".join(cells))
            blob += ("\n".join(lines) + "\n\n").encode()
    Path(path).write_bytes(blob)
    return Path(path)


def run_module(module, *arguments, cwd=ROOT, env=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    environment.update(env or {})
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=120,
    )


def figures(output):
    result = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            result[name.strip()] = float(value)
    return result


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return folder


@pytest.fixture
def raw_writer():
    return write_raw


def binary_dac(lsb=10.0):
    from model import search

    return search.Dac(
        zero={0: 0.0, 1: 0.0},
        bits={0: [lsb * 2 ** k for k in range(6)], 1: [-lsb * 2 ** k for k in range(6)]},
        half={0: lsb / 2, 1: -lsb / 2},
    )


def still():
    from model import search

    return search.Settling(tau_ns=5.0, tail=0.0, tail_ns=90.0)
