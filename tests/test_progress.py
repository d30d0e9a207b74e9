import os
import re
import sys
import time

from conftest import ROOT, run_module
from meas.progress import PROGRESS, Follower

WRITER = """
import sys, time
log = open(sys.argv[1], "w", buffering=1)
for percent in (5, 10):
    log.write(f"calibrate: {percent * 740 // 100} of 740 ns ({percent} %)\\n")
    time.sleep(0.3)
log.write("residual_mv = -3.0\\n")
print("finished")
sys.exit(3)
"""


def test_follower_skips_a_stale_log_and_waits_for_whole_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("calibrate: 37 of 740 ns (5 %)\n")
    earlier = time.time() - 60
    os.utime(log, (earlier, earlier))
    follower = Follower(log, time.time() - 1)
    assert follower.lines() == []

    log.unlink()
    assert follower.lines() == []
    log.write_text("Circuit: calibrate\ncalibrate: 185 of 7")
    assert follower.lines() == ["Circuit: calibrate"]
    with open(log, "a") as handle:
        handle.write("40 ns (25 %)\r\n")
    assert follower.lines() == ["calibrate: 185 of 740 ns (25 %)"]
    assert follower.lines() == []


def test_progress_lines_are_no_figures():
    assert PROGRESS.match("calibrate: 185 of 740 ns (25 %)")
    assert not PROGRESS.match("cal_ns = 444.37")
    assert not PROGRESS.match("calibrate: 185 of 740 ns (25 %) = 1")

    # the deck's echo, with numbers in place of its vectors, is what the watcher looks for
    deck = (ROOT / "benches" / "calibrate.sp").read_text()
    echoes = re.findall(r"^\s*echo (.*)$", deck, re.MULTILINE)
    assert len(echoes) == 1 and "=" not in echoes[0]
    assert PROGRESS.match(re.sub(r"\$&\w+", "185", echoes[0]))


def test_command_status_and_lines(tmp_path):
    log = tmp_path / "run.log"
    result = run_module("meas.progress", "--log", log, "--every", "0.1", "--", sys.executable, "-c", WRITER, log)
    assert result.returncode == 3
    lines = result.stdout.splitlines()
    assert [line for line in lines if line != "finished"] == ["calibrate: 37 of 740 ns (5 %)",
                                                             "calibrate: 74 of 740 ns (10 %)"]
    assert "finished" in lines


def test_no_command_or_no_log_fails(tmp_path):
    log = tmp_path / "run.log"
    assert run_module("meas.progress", "--log", log).returncode != 0
    assert run_module("meas.progress", "--log", log, "--", tmp_path / "missing").returncode == 1
    result = run_module("meas.progress", "--log", log, "--every", "0.1", "--", sys.executable, "-c", "pass")
    assert result.returncode == 0
    assert "no progress lines" in result.stderr
