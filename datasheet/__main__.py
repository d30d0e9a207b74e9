import argparse
import csv
import math
import sys
from pathlib import Path

from datasheet import integration, plots, readme, tables
from datasheet.values import CORNERS, DatasheetError, Values, number

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def read_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    if not rows or not set(columns) <= set(rows[0]):
        raise DatasheetError(f"{path}: no rows, or columns other than {', '.join(columns)}")
    return rows


def supply_table(path, values):
    rows = read_csv(path, ["block", "instances", "current_ma"])
    body = []
    total = 0.0
    for row in rows:
        current = number(row["current_ma"], f"{path}: {row['block']}")
        total += current
        body.append([row["block"], str(len(row["instances"].split())), tables.cell(current, 4)])
    idd = values.at("idd", "typ")
    power = values.printed("flow", "typ", "power_uw")
    logic_ma = power * 1e-3 / VDD
    body.append(["sar_trim, from the flow", "1", tables.cell(logic_ma, 4)])
    body.append(["total", "", tables.cell(total + logic_ma, 4)])
    notes = [f"The blocks add up to {total:.3f} mA, against {idd:.3f} mA of supply current in the calibrate run "
             f"at typ, and the logic's {power:.1f} uW from the flow is {logic_ma:.3f} mA at {VDD} V.", ""]
    return tables.rst_table(["block", "instances", "current (mA)"], body, widths=[40, 15, 15]) + notes


def significant(value, digits=2):
    if value <= 0:
        raise DatasheetError(f"area of {value} um2")
    return round(value, digits - 1 - math.floor(math.log10(value)))


def span(low, high):
    low, high = significant(low), significant(high)
    if low == high:
        return tables.cell(low, 0)
    return f"{tables.cell(low, 0)} to {tables.cell(high, 0)}"


def area_table(path):
    rows = read_csv(path, ["cell", "instances", "low_um2", "high_um2", "source", "method"])
    body = []
    low_total = high_total = 0.0
    for row in rows:
        low = number(row["low_um2"], f"{path}: {row['cell']}")
        high = number(row["high_um2"], f"{path}: {row['cell']}")
        if high < low:
            raise DatasheetError(f"{path}: {row['cell']} has its high estimate under its low one")
        low_total += low
        high_total += high
        shown = span(low, high) if row["source"] == "estimated" else tables.cell(low, 0)
        body.append([row["cell"], row["instances"], shown, row["source"], row["method"]])
    body.append(["total", "", span(low_total, high_total), "", ""])
    return tables.rst_table(["cell", "instances", "area (um2)", "source", "how"], body, widths=[15, 10, 16, 10, 49])


def logic_table(values, root):
    body = [[row["parameter"], row["conditions"], row["value"], row["unit"], row["limit"], row["status"]]
            for row in tables.logic(values, root)]
    for figure, parameter, unit in (("area_um2", "standard-cell area", "um2"),
                                    ("power_uw", "power at the tools' default activity", "uW")):
        body.append([parameter, "routed, typ Liberty", tables.cell(values.printed("flow", "typ", figure), 1),
                     unit, "printed", "printed"])
    return tables.rst_table(["parameter", "conditions", "value", "unit", "limit", "status"], body,
                            widths=[30, 30, 10, 8, 14, 10])


def pending_list(root):
    path = root / "signoff" / "pending"
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description="datasheet plots and tables from one signoff run")
    parser.add_argument("--build", required=True, type=Path, help="build folder that holds signoff/tune_null")
    parser.add_argument("--label", required=True, help="the run, as the plots and tables name it")
    parser.add_argument("--supply", required=True, type=Path, help="supply.csv of datasheet.supply")
    parser.add_argument("--area", required=True, type=Path, help="area csv of datasheet.area")
    parser.add_argument("--integration", required=True, type=Path, help="output folder of make integration")
    parser.add_argument("--integration-label", required=True, help="the integration run, as the tables name it")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with the limits files")
    args = parser.parse_args(argv)
    try:
        values = Values(args.build / "signoff" / "tune_null")
        runs = Values(args.integration, table=False)
        specs = tables.limits(args.root)
        loop_folders = {corner: values.folder("loop", corner) for corner in CORNERS}
        transistors = f"{args.label}, extracted core"
        try:
            readme_text = args.readme.read_text()
        except OSError as error:
            raise DatasheetError(f"{args.readme}: {error.strerror or error}") from None

        out = [f".. generated by make datasheet (python3 -m datasheet) from the {args.label}; edit the generator",
               "", ".. start characteristics", ""]
        out += tables.write_characteristics(values, args.root)
        out += [".. end characteristics", "", ".. start integration", ""]
        out += integration.table(runs, values, specs, args.integration_label, args.label)
        out += [".. end integration", "", ".. start logic", ""] + logic_table(values, args.root)
        out += [".. end logic", "", ".. start supply", ""] + supply_table(args.supply, values)
        out += [".. end supply", "", ".. start area", ""] + area_table(args.area) + [".. end area"]
        results = readme.Results(values, specs, pending_list(args.root))
        readme_text = readme.replace(readme_text, readme.block(results.rows(), args.label))

        plots.calibration(args.doc / "datasheet_calibration.png", values.folder("calibrate", "typ"),
                          f"{transistors}, typ")
        plots.gain_hd3(args.doc / "datasheet_gain_hd3.png", values, f"{transistors}; model from the same run", specs)
        plots.loops(args.doc / "datasheet_loop.png", loop_folders, transistors)
        plots.histogram(args.doc / "datasheet_model.png", values, f"{args.label}, model", specs)
        (args.doc / "datasheet_tables.rst").write_text("\n".join(out).rstrip() + "\n")
        args.readme.write_text(readme_text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: plots and tables written to {args.doc}, results table to {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
