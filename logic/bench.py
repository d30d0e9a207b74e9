import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from logic.reports import ReportError, counts

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_trim.sv"
SEARCH_BENCH = ROOT / "logic" / "sar_trim_tb.sv"
RESET_BENCH = ROOT / "logic" / "sar_trim_reset_tb.sv"


class BenchError(Exception):
    pass


def run(command, log, cwd):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd)
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(("fail:", "unknown:")):
            print(line, file=sys.stderr)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")
    return text


def search_bench(folder, rtl=RTL):
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--top-module", "sar_trim_tb",
         "--Mdir", str(build), "-j", "2", str(SEARCH_BENCH), str(rtl)], folder / "verilator.log", folder)
    text = run([str(build / "Vsar_trim_tb")], folder / "search.log", folder)
    figures = counts(text, ("failures", "checks"))
    if figures["checks"] == 0:
        raise BenchError("the search bench made no checks")
    return figures


def reset_test(folder, rtl=RTL):
    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH), str(rtl)], folder / "iverilog.log", folder)
    text = run(["vvp", "-n", str(image)], folder / "reset.log", folder)
    return counts(text, ("unknown_outputs",))


def main():
    parser = argparse.ArgumentParser(prog="logic.bench", description="search bench and reset test of sar_trim")
    parser.add_argument("--dir", help="work folder, emptied first (default $SIGNOFF_DIR/logic, else build/logic_bench)")
    parser.add_argument("--rtl", default=str(RTL), help="the module under test (default rtl/sar_trim.sv)")
    args = parser.parse_args()
    if args.dir is None:
        run_folder = os.environ.get("SIGNOFF_DIR")
        args.dir = str(Path(run_folder) / "logic") if run_folder else "build/logic_bench"
    folder = Path(args.dir).resolve()
    rtl = Path(args.rtl).resolve()
    try:
        if not rtl.is_file():
            raise BenchError(f"{rtl} does not exist")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        figures = search_bench(folder, rtl)
        figures.update(reset_test(folder, rtl))
    except (BenchError, ReportError, OSError) as error:
        print(f"logic.bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
