import argparse
import ast
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from datasheet import netlist
from datasheet.values import DatasheetError, Values, number

PROGRAM = "datasheet.area"
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tune_null.toml"
TOP = "tune_null"
DRAWN = ("mixer_quad", "ota", "cmfb")
LOGIC = "sar_trim"
LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR = "rppd"
MIM = "cap_cmim"

# diffusion beyond the outer gates and between fingers, the defaults of the kit's MOS subcircuits,
# which compute as and ad from them
END_DIFFUSION = 0.34
INNER_DIFFUSION = 0.38
MIN_FINGER = 0.15

# Metal5 enclosure of MIM and the largest MIM device (kit layout rules Mim.c and MIM.g)
MIM_ENCLOSURE = 0.6
MIM_MAX_AREA = 5625.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
TOKEN = re.compile(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+|=")
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "floor": math.floor, "ceil": math.ceil,
             "exp": math.exp, "log": math.log, "ln": math.log, "pow": pow}
BINARY = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
          ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
UNARY = {ast.USub: lambda a: -a, ast.UAdd: lambda a: a}


class AreaError(RuntimeError):
    pass


@dataclass
class Instance:
    model: str
    parameters: dict
    line: str


@dataclass
class Subcircuit:
    name: str
    defaults: dict = field(default_factory=dict)
    parameters: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    others: list = field(default_factory=list)


@dataclass
class Devices:
    mos: float = 0.0
    resistor: float = 0.0
    mim_plate: float = 0.0
    mim: float = 0.0
    kit_cells: float = 0.0

    def add(self, other, count=1):
        self.mos += count * other.mos
        self.resistor += count * other.resistor
        self.mim_plate += count * other.mim_plate
        self.mim += count * other.mim
        self.kit_cells += count * other.kit_cells

    @property
    def active(self):
        return self.mos + self.resistor


def evaluate(text, scope, where):
    text = text.strip().strip("{}'\"").strip()

    def literal(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SCALE.get((match.group(3) or "").lower(), 1.0))

    try:
        tree = ast.parse(NUMBER.sub(literal, text), mode="eval")
    except SyntaxError:
        raise AreaError(f"{where}: cannot read '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in scope:
                raise AreaError(f"{where}: '{node.id}' is not a parameter")
            return scope[key]
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return float(FUNCTIONS[node.func.id.lower()](*(walk(argument) for argument in node.args)))
        raise AreaError(f"{where}: cannot read '{text}'")

    try:
        value = walk(tree)
    except (ZeroDivisionError, OverflowError, ValueError) as error:
        raise AreaError(f"{where}: '{text}': {error}") from None
    if not math.isfinite(value):
        raise AreaError(f"{where}: '{text}' is not finite")
    return value


def statements(path):
    result = []
    for statement in netlist.statements(Path(path).read_text().splitlines()):
        text = statement.text.strip()
        if text.startswith("+"):
            raise AreaError(f"{path}: continuation line before any statement")
        if text and not text.startswith("*"):
            result.append(text)
    return result


def split_parameters(tokens, where):
    positional, parameters = [], {}
    index = 0
    while index < len(tokens):
        if index + 1 < len(tokens) and tokens[index + 1] == "=":
            if index + 2 >= len(tokens) or tokens[index + 2] == "=":
                raise AreaError(f"{where}: '{tokens[index]}=' has no value")
            parameters[tokens[index].lower()] = tokens[index + 2]
            index += 3
        elif tokens[index] == "=":
            raise AreaError(f"{where}: stray '='")
        else:
            if parameters:
                raise AreaError(f"{where}: '{tokens[index]}' after the parameters")
            positional.append(tokens[index])
            index += 1
    return positional, parameters


def read_library(paths):
    library = {}
    for path in paths:
        current = None
        for line in statements(path):
            where = f"{Path(path).name}: {line[:60]}"
            tokens = TOKEN.findall(line)
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: nested .subckt")
                positional, defaults = split_parameters([t for t in tokens[1:] if t.lower() != "params:"], where)
                if not positional:
                    raise AreaError(f"{where}: .subckt without a name")
                name = positional[0].lower()
                if name in library:
                    raise AreaError(f"{where}: {name} is defined twice")
                current = Subcircuit(name, defaults)
                library[name] = current
            elif keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends without .subckt")
                current = None
            elif current is None:
                continue
            elif keyword == ".param":
                _, parameters = split_parameters(tokens[1:], where)
                current.parameters.extend(parameters.items())
            elif keyword.startswith("x"):
                positional, parameters = split_parameters(tokens, where)
                if len(positional) < 2:
                    raise AreaError(f"{where}: instance without a subcircuit")
                current.instances.append(Instance(positional[-1].lower(), parameters, where))
            elif not keyword.startswith("."):
                current.others.append(where)
        if current is not None:
            raise AreaError(f"{path}: .subckt {current.name} has no .ends")
    return library


def scope_of(subcircuit, overrides=None):
    scope = {}
    for key, text in subcircuit.defaults.items():
        scope[key] = evaluate(text, scope, f"{subcircuit.name}: {key}")
    scope.update(overrides or {})
    for key, text in subcircuit.parameters:
        scope[key] = evaluate(text, scope, f"{subcircuit.name}: {key}")
    return scope


def instance_values(instance, scope, defaults):
    values = dict(defaults)
    for key, text in instance.parameters.items():
        values[key] = evaluate(text, scope, instance.line)
    return values


def mos_area(values):
    fingers = max(1, round(values["ng"]))
    finger_width = max(values["w"] / fingers, MIN_FINGER * 1e-6)
    length = fingers * values["l"] + (2 * END_DIFFUSION + (fingers - 1) * INNER_DIFFUSION) * 1e-6
    return finger_width * length * values["m"] * 1e12


def mim_footprint(plate_um2):
    units = math.ceil(plate_um2 / MIM_MAX_AREA)
    side = math.sqrt(plate_um2 / units)
    return units * (side + 2 * MIM_ENCLOSURE) ** 2


def kit_cell_sizes(lef_path):
    sizes, macro = {}, None
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise AreaError(f"{lef_path}: {error.strerror or error}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1].lower()
        elif macro and len(fields) >= 4 and fields[0] == "SIZE" and fields[2] == "BY":
            try:
                sizes[macro] = float(fields[1]) * float(fields[3])
            except ValueError:
                raise AreaError(f"{lef_path}: {macro} has a garbled SIZE") from None
    if not sizes:
        raise AreaError(f"{lef_path}: no MACRO with a SIZE")
    return sizes


class Netlist:
    def __init__(self, library, kit_sizes):
        self.library = library
        self.kit_sizes = kit_sizes

    def devices(self, name, overrides=None):
        subcircuit = self.subcircuit(name)
        if subcircuit.others:
            raise AreaError(f"{subcircuit.others[0]}: only subcircuit instances have an area here")
        scope = scope_of(subcircuit, overrides)
        total = Devices()
        for instance in subcircuit.instances:
            model = instance.model
            if model in MOS:
                values = instance_values(instance, scope, {"ng": 1.0, "m": 1.0})
                self.need(values, ("w", "l"), instance)
                total.mos += mos_area(values)
            elif model == RESISTOR:
                values = instance_values(instance, scope, {"b": 0.0, "m": 1.0})
                self.need(values, ("w", "l"), instance)
                total.resistor += values["w"] * values["l"] * (values["b"] + 1) * values["m"] * 1e12
            elif model == MIM:
                values = instance_values(instance, scope, {"m": 1.0})
                self.need(values, ("w", "l"), instance)
                plate = values["w"] * values["l"] * 1e12
                total.mim_plate += plate * values["m"]
                total.mim += mim_footprint(plate) * values["m"]
            elif model in self.kit_sizes:
                values = instance_values(instance, scope, {"m": 1.0})
                total.kit_cells += self.kit_sizes[model] * values["m"]
            elif model in self.library:
                values = instance_values(instance, scope, {"m": 1.0})
                count = values.pop("m")
                total.add(self.devices(model, values), count)
            else:
                raise AreaError(f"{instance.line}: no area for '{model}'")
        return total

    def subcircuit(self, name):
        if name not in self.library:
            raise AreaError(f"no subcircuit {name} in the netlists")
        return self.library[name]

    def count(self, top, leaves):
        counts = {}
        self.walk(top, {}, leaves, 1, counts, [])
        return counts

    def walk(self, name, overrides, leaves, multiple, counts, path):
        if name in path:
            raise AreaError(f"{' > '.join(path + [name])}: recursive subcircuit")
        scope = scope_of(self.subcircuit(name), overrides)
        for instance in self.subcircuit(name).instances:
            values = instance_values(instance, scope, {"m": 1.0})
            times = multiple * values.pop("m")
            if instance.model in leaves or instance.model in self.kit_sizes:
                counts[instance.model] = counts.get(instance.model, 0) + times
            elif instance.model in self.library:
                self.walk(instance.model, values, leaves, times, counts, path + [name])
            else:
                raise AreaError(f"{instance.line}: '{instance.model}' is neither a cell nor a subcircuit")

    @staticmethod
    def need(values, keys, instance):
        for key in keys:
            if key not in values:
                raise AreaError(f"{instance.line}: no {key}")


def drawn_area(build, cell):
    path = Path(build) / "signoff" / cell / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise AreaError(f"{path}: {error.strerror or error}, so 'signoff run signoff/{cell}.toml' is missing") from None
    except json.JSONDecodeError as error:
        raise AreaError(f"{path}: {error}") from None
    figure = f"{cell}.area_um2"
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or figure not in figures:
        raise AreaError(f"{path}: no figure {figure}")
    value = number(figures[figure], f"{path}: {figure}")
    if value <= 0:
        raise AreaError(f"{path}: {figure} is {value}")
    return value, str(report.get("verdict", "no verdict"))


def logic_area(build):
    try:
        value = Values(Path(build) / "signoff" / TOP).printed("flow", "typ", "area_um2")
    except DatasheetError as error:
        raise AreaError(f"no flow area from a signoff run of signoff/{TOP}.toml: {error}") from None
    if value <= 0:
        raise AreaError(f"flow area_um2 is {value}")
    return value


def leaf_cells(config):
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except OSError as error:
        raise AreaError(f"{config}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise AreaError(f"{config}: no [library] cells") from None
    return [cell.lower() for cell in cells]


def estimate(build, netlists, lef, config=CONFIG, top=TOP, drawn=DRAWN):
    netlist = Netlist(read_library(netlists), kit_cell_sizes(lef))
    leaves = leaf_cells(config)
    counts = netlist.count(top, leaves)
    missing = [cell for cell in leaves if cell not in counts]
    if missing:
        raise AreaError(f"cells not instantiated under {top}: {', '.join(missing)}")
    devices = {cell: netlist.devices(cell) for cell in leaves}

    # scale from the drawn cells, their mim and kit cells taken out first
    measured = {cell: drawn_area(build, cell) for cell in drawn}
    rest = {cell: measured[cell][0] - devices[cell].mim - devices[cell].kit_cells for cell in drawn}
    for cell in drawn:
        if devices[cell].active <= 0 or rest[cell] <= 0:
            raise AreaError(f"{cell}: no MOS or resistor area to scale from")
    ratios = {cell: rest[cell] / devices[cell].active for cell in drawn}
    low, high = min(ratios.values()), max(ratios.values())
    spread = ", ".join(f"{cell} {ratios[cell]:.2f}" for cell in drawn)

    rows = []
    for cell in leaves:
        if cell in measured:
            area, verdict = measured[cell]
            rows.append((cell, counts[cell], area, area, "drawn", f"{cell}.area_um2 of its signoff run ({verdict})"))
            continue
        parts = devices[cell]
        terms = []
        if parts.active:
            terms.append(f"{low:.2f} to {high:.2f} x {parts.active:.1f} um2 of MOS and resistor")
        if parts.mim_plate:
            terms.append(f"{parts.mim:.0f} um2 for {parts.mim_plate:.0f} um2 of MIM plate")
        if parts.kit_cells:
            terms.append(f"{parts.kit_cells:.1f} um2 of kit cells")
        if not terms:
            raise AreaError(f"{cell} has no devices")
        fixed = parts.mim + parts.kit_cells
        rows.append((cell, counts[cell], low * parts.active + fixed, high * parts.active + fixed, "estimated",
                     "estimate from the schematic: " + ", plus ".join(terms)))
    for model in sorted(counts):
        if model in netlist.kit_sizes:
            size = netlist.kit_sizes[model]
            rows.append((model, counts[model], size, size, "kit", f"LEF SIZE of {model}"))
    flow = logic_area(build)
    rows.append((LOGIC, 1, flow, flow, "flow",
                 "standard-cell area of the routed logic (flow.area_um2), without the block's margin"))

    notes = [
        "Estimated cells are not drawn. A MOS device counts with its active area, the finger width times "
        f"the gates and the kit's {END_DIFFUSION} um of end and {INNER_DIFFUSION} um of inner diffusion, "
        f"and a resistor with its body. Their sum is scaled by the lowest and the highest ratio of drawn area "
        f"less MIM to such area in {', '.join(drawn)} ({spread}), which gives each estimate as a range.",
        f"A MIM capacitor takes its plate split into equal square devices of at most {MIM_MAX_AREA:.0f} um2, "
        f"the kit's largest, each with {MIM_ENCLOSURE} um of Metal5 around it. Nothing is placed under a MIM, "
        "so the MIM and MOS areas add.",
    ]
    return rows, notes


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "instances", "low_each_um2", "high_each_um2", "low_um2", "high_um2", "source",
                         "method"])
        for cell, instances, low, high, source, method in rows:
            writer.writerow([cell, f"{instances:g}", f"{low:.1f}", f"{high:.1f}", f"{instances * low:.1f}",
                             f"{instances * high:.1f}", source, method])


def table(rows):
    lines = [f"{'cell':<14} {'instances':>9} {'low um2':>10} {'high um2':>10}  source"]
    low_total = high_total = 0.0
    for cell, instances, low, high, source, _ in rows:
        low_total += instances * low
        high_total += instances * high
        lines.append(f"{cell:<14} {instances:>9g} {instances * low:>10.1f} {instances * high:>10.1f}  {source}")
    lines.append(f"{'total':<14} {'':>9} {low_total:>10.1f} {high_total:>10.1f}")
    return lines, (low_total, high_total)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="area of the IP by cell, drawn, flow or estimated")
    parser.add_argument("--build", required=True, type=Path, help="build folder with the signoff runs")
    parser.add_argument("--out", required=True, type=Path, help="csv to write")
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of the cell netlists")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--lef", type=Path, help=f"kit standard-cell LEF (default $PDK_ROOT/{LEF})")
    args = parser.parse_args(argv)
    try:
        lef = args.lef
        if lef is None:
            if not os.environ.get("PDK_ROOT"):
                raise AreaError("PDK_ROOT is not set and no --lef is given")
            lef = Path(os.environ["PDK_ROOT"]) / LEF
        netlists = sorted(args.spice.glob("*.spice"))
        if not netlists:
            raise AreaError(f"no netlists in {args.spice}")
        rows, notes = estimate(args.build, netlists, lef, args.config)
        write_csv(args.out, rows)
    except (AreaError, DatasheetError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    lines, _ = table(rows)
    print("\n".join(lines + [""] + notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
