import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from model import search

BEFORE_ROW = "offset_before_mismatch"
RESIDUAL_ROW = "offset_mismatch"
SAMPLE = re.compile(r"^\S+ sample (\d+)$")


class CompareError(ValueError):
    pass


def read_values(path):
    # the mismatch samples' offsets before and after trim, from a signoff values.csv
    before, residual = {}, {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror or error}") from None
    for row in rows:
        if row.get("row") not in (BEFORE_ROW, RESIDUAL_ROW):
            continue
        match = SAMPLE.match(row.get("where") or "")
        if not match:
            raise CompareError(f"{path}: row {row.get('row')} has no sample in '{row.get('where')}'")
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}: row {row.get('row')} {row.get('where')} has no number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}: row {row.get('row')} {row.get('where')} is not finite")
        (before if row["row"] == BEFORE_ROW else residual)[int(match.group(1))] = value
    if not before:
        raise CompareError(f"{path}: no {BEFORE_ROW} rows")
    if set(before) != set(residual):
        raise CompareError(f"{path}: samples before and after trim differ")
    return before, residual


def read_parameters(path):
    try:
        data = json.loads(Path(path).read_text())
        dac = search.Dac(
            zero={int(sign): float(value) for sign, value in data["dac"]["zero"].items()},
            bits={int(sign): [float(step) for step in steps] for sign, steps in data["dac"]["bits"].items()},
            half={int(sign): float(value) for sign, value in data["dac"]["half"].items()},
        ).check()
        settling = search.Settling(**{key: float(value) for key, value in data["settling"].items()}).check()
        trip = float(data["trip"]["mean"])
        shift = float(data["shift"]["mean"])
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror or error}") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CompareError(f"{path}: missing or garbled parameter ({error})") from None
    return dac, settling, trip, shift


def predict(before, dac, settling, trip, shift):
    # each sample's printed offset before trim, searched with the corner's mean trip point and shift
    result = {}
    for sample, offset in sorted(before.items()):
        draw = search.Draw(offset_mv=offset, trip_mv=trip, shift_mv=shift, seed=sample)
        result[sample] = search.run(draw, dac, settling)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.compare",
                                     description="model residuals of the mismatch samples beside the transistors'")
    parser.add_argument("values", help="values.csv of a signoff run with the mismatch samples")
    parser.add_argument("parameters", help="model.json written by the model bench at typ")
    args = parser.parse_args(argv)
    try:
        before, residual = read_values(args.values)
        dac, settling, trip, shift = read_parameters(args.parameters)
        predicted = predict(before, dac, settling, trip, shift)
    except (CompareError, search.SearchError) as error:
        print(f"model.compare: {error}", file=sys.stderr)
        return 1

    print("| sample | before trim, mV | model code | model residual, mV | transistor residual, mV |")
    print("|---|---|---|---|---|")
    worst = 0.0
    for sample, result in predicted.items():
        worst = max(worst, abs(result.residual_mv - residual[sample]))
        print(f"| {sample} | {before[sample]:.2f} | {result.label} | {result.residual_mv:.2f} | {residual[sample]:.2f} |")
    print(f"worst_difference_mv = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
