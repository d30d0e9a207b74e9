import argparse
import math
import os
import sys
from pathlib import Path

from meas.raw import RawError
from meas.signals import MeasureError

LO_HZ = 2.44e9


def parser(program, description):
    result = argparse.ArgumentParser(prog=program, description=description)
    result.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR)")
    return result


def add_vdd(parser):
    parser.add_argument("--vdd", type=float, help="supply when v(vdd) is not saved (default $SIGNOFF_VDD)")


def vdd(args):
    if args.vdd is not None:
        return args.vdd
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else None


def folder(args):
    name = args.dir or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no raw folder, give --dir or set SIGNOFF_DIR")
    path = Path(name)
    if not path.is_dir():
        raise MeasureError(f"raw folder {path} does not exist")
    return path


def run(program, measure):
    try:
        figures, remarks = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, RawError, OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for remark in remarks:
        print(f"{program}: {remark}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
