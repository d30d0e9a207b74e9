import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from logic.reports import ReportError, flow_figures, timing

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMED = ("slow", "fast")


class FlowError(Exception):
    pass


def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def report(folder, results, flow_home, corner, drc=None):
    environment = dict(os.environ, LOGIC_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/{LIBS[corner]}",
                       LOGIC_RESULTS=str(results))
    if drc:
        environment["LOGIC_DRC"] = str(drc)
    log = folder / f"report_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "logic" / "report.tcl")], log, environment)
    return log.read_text()


def flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/logic/config.mk",
         f"WORK_HOME={folder}", "NUM_CORES=2"], folder / "flow.log", environment)

    results = folder / "results" / PLATFORM / "sar_trim" / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    corners = {corner: report(folder, results, flow_home, corner) for corner in TIMED}
    drc = folder / "drc_final.rpt"
    layout = report(folder, results, flow_home, "typ", drc)
    if not drc.is_file():
        raise FlowError("the DRC check wrote no report")
    figures = flow_figures(corners, layout, drc.read_text())
    return figures, {corner: timing(text) for corner, text in corners.items()}


def main():
    parser = argparse.ArgumentParser(prog="logic.flow", description="sar_trim through the stock OpenROAD flow")
    parser.add_argument("--dir", help="work folder, emptied first (default $SIGNOFF_DIR/flow, else build/flow)")
    args = parser.parse_args()
    if args.dir is None:
        run_folder = os.environ.get("SIGNOFF_DIR")
        args.dir = str(Path(run_folder) / "flow") if run_folder else "build/flow"
    try:
        figures, slacks = flow(Path(args.dir).resolve())
    except (FlowError, ReportError, OSError) as error:
        print(f"logic.flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
