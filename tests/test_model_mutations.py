import os
import shutil
import subprocess
import sys
import warnings

import pytest

from conftest import CASES, ROOT

MUTATIONS = CASES / "model_mutations"
MODEL_TESTS = ["tests/test_model_blocks.py", "tests/test_model.py"]
REQUIRED = ["dac_zero_sign", "half_unit_sign", "noise_gain_twice", "mismatch_outp_outn", "gbw_doubled",
            "noise_bandwidth_doubled", "draw_sigma_doubled", "settling_tau_doubled", "shift_sign",
            "trip_mean_sign"]

# cases that no model test catches yet, printed at every run and kept
MISSES = []


def model_copy(folder):
    shutil.copytree(ROOT / "model", folder / "model", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("meas", "benches", "spice"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "tests").mkdir()
    for name in ["tests/conftest.py", *MODEL_TESTS]:
        shutil.copy(ROOT / name, folder / name)
    (folder / "tests" / "cases").symlink_to(CASES)
    return folder


def model_tests_fail(folder):
    environment = dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *MODEL_TESTS],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    # 1 is a failed test; anything else means the copy or pytest broke, which proves nothing
    if result.returncode not in (0, 1):
        pytest.fail(f"model tests did not run in {folder} (exit {result.returncode}):\n{result.stdout[-3000:]}")
    return result.returncode == 1


def test_every_required_case_is_kept():
    kept = {path.stem for path in MUTATIONS.glob("*.patch")}
    assert set(REQUIRED) <= kept
    assert set(MISSES) <= kept


def test_unchanged_copy_passes(tmp_path):
    assert not model_tests_fail(model_copy(tmp_path))


@pytest.mark.parametrize("patch", sorted(MUTATIONS.glob("*.patch")), ids=lambda path: path.stem)
def test_model_tests_catch_the_change(tmp_path, patch):
    assert patch.read_text().startswith("Deliberate test bug")
    folder = model_copy(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}")
    caught = model_tests_fail(folder)
    if patch.stem in MISSES:
        message = f"listed miss {patch.stem}: {'now caught' if caught else 'no model test fails'}"
        print(message)
        warnings.warn(message)
        return
    assert caught, f"{patch.stem}: every model test passes with this change"
