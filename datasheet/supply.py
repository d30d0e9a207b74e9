import argparse
import csv
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from datasheet.netlist import statements
from meas import raw
from meas.calibrate import WINDOW_PERIODS
from meas.cli import LO_HZ
from meas.raw import RawError
from meas.signals import MeasureError, mean_over_periods
from model.spice import figures

PROGRAM = "datasheet.supply"
LEVELS = ("tune_null", "channel", "channel_open", "tia")
TOP = "tune_null"
SUPPLY = "vdd"
DECK = "run.sp"
DECK_OUT = "supply.sp"
RAW_OUT = "supply.raw"
LOG_OUT = "supply.log"
CSV_OUT = "supply.csv"
PREFIX = "supply_"
SUM_TOLERANCE = 0.01
REFERENCE_TOLERANCE = 0.02
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class SupplyError(RuntimeError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    source: Path
    body: list = field(default_factory=list)


@dataclass
class Block:
    path: str
    cell: str
    node: str

    @property
    def source(self):
        return "v" + self.node


def instance_parts(statement):
    tokens = statement.tokens[1:]
    lowered = [token.lower() for token in tokens]
    if "params:" in lowered:
        tokens = tokens[:lowered.index("params:")]
    while tokens and "=" in tokens[-1]:
        tokens = tokens[:-1]
    if len(tokens) < 1:
        raise SupplyError(f"instance '{statement.text.strip()}' names no subcircuit")
    return tokens[:-1], tokens[-1].lower()


def includes(statement):
    tokens = statement.text.split()
    if statement.keyword in (".include", ".inc") and len(tokens) >= 2:
        return tokens[1].strip("'\"")
    if statement.keyword == ".lib" and len(tokens) >= 3:
        return tokens[1].strip("'\"")
    return None


def read_deck(folder, name):
    # the deck and every file it includes by a relative path, which are copied beside it
    files = {}
    pending = [Path(name)]
    while pending:
        relative = pending.pop()
        if relative in files:
            continue
        path = folder / relative
        if not path.is_file():
            raise SupplyError(f"{path} does not exist")
        lines = path.read_text().splitlines(keepends=True)
        files[relative] = lines
        for statement in statements(lines):
            target = includes(statement)
            if target is None or Path(target).is_absolute():
                continue
            nested = Path(os.path.normpath(relative.parent / target))
            if nested.parts and nested.parts[0] == "..":
                raise SupplyError(f"{relative} includes {target}, outside the run folder")
            pending.append(nested)
    return files


def structure(files):
    subcircuits = {}
    top = []
    for source, lines in files.items():
        current = None
        control = False
        for statement in statements(lines):
            keyword = statement.keyword
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control or not keyword or keyword.startswith("*"):
                continue
            elif keyword == ".subckt":
                if current is not None:
                    raise SupplyError(f"{source}: subcircuit {statement.tokens[1]} is nested in {current.name}")
                tokens = [token for token in statement.tokens[2:] if "=" not in token and token.lower() != "params:"]
                current = Subcircuit(statement.tokens[1].lower(), [token.lower() for token in tokens], source)
                if current.name in subcircuits:
                    raise SupplyError(f"subcircuit {current.name} is defined twice")
                subcircuits[current.name] = current
            elif keyword == ".ends":
                if current is None:
                    raise SupplyError(f"{source}: .ends without .subckt")
                current = None
            elif current is not None:
                current.body.append(statement)
            else:
                top.append((source, statement))
    return subcircuits, top


def supply_port(subcircuit):
    if SUPPLY not in subcircuit.ports:
        raise SupplyError(f"subcircuit {subcircuit.name} has no {SUPPLY} port")
    return subcircuit.ports.index(SUPPLY)


def plan(files, levels=LEVELS, top=TOP):
    subcircuits, top_statements = structure(files)
    for level in levels:
        if level not in subcircuits:
            raise SupplyError(f"level subcircuit {level} is not in the deck")

    roots = []
    for source, statement in top_statements:
        if statement.keyword.startswith("x"):
            nodes, cell = instance_parts(statement)
            if cell in levels:
                roots.append((statement.tokens[0].lower(), nodes, cell))
    if len(roots) != 1 or roots[0][2] != top:
        found = ", ".join(f"{name} ({cell})" for name, _, cell in roots) or "none"
        raise SupplyError(f"the deck must hold exactly one instance of {top} among the levels, found {found}")
    name, nodes, cell = roots[0]
    if nodes[supply_port(subcircuits[top])].lower() != SUPPLY:
        raise SupplyError(f"{name} is not supplied from the top-level {SUPPLY}")

    blocks, unsupplied, rewrites, visits = [], [], {}, {}

    def visit(path, level):
        visits[level] = visits.get(level, 0) + 1
        subcircuit = subcircuits[level]
        rail = subcircuit.ports[supply_port(subcircuit)]
        for statement in subcircuit.body:
            keyword = statement.keyword
            if keyword.startswith("."):
                continue
            if not keyword.startswith("x"):
                if rail in (token.lower() for token in statement.tokens[1:]):
                    raise SupplyError(f"{statement.tokens[0]} in {level} sits on {rail} outside any block")
                continue
            nodes, cell = instance_parts(statement)
            instance = statement.tokens[0].lower()
            if cell not in subcircuits:
                raise SupplyError(f"{instance} in {level} instantiates {cell}, which is not in the deck")
            child = f"{path}.{instance}"
            if cell in levels:
                if nodes[supply_port(subcircuits[cell])].lower() != rail:
                    raise SupplyError(f"{child} is not supplied from the {rail} of {level}")
                if visits.get(cell):
                    raise SupplyError(f"level {cell} is instantiated more than once")
                visit(child, cell)
                continue
            if rail not in (node.lower() for node in nodes):
                unsupplied.append(Block(child, cell, ""))
                continue
            block = Block(child, cell, PREFIX + child.replace(".", "_"))
            blocks.append(block)
            rewrites[(subcircuit.source, statement.first)] = (statement, rail, block.node)

    visit(name, cell)

    repeated = [level for level in levels if visits.get(level, 0) != 1]
    if repeated:
        raise SupplyError(f"every level must be instantiated exactly once, not so for {', '.join(repeated)}")
    taken = {token.lower() for lines in files.values() for statement in statements(lines) for token in statement.tokens}
    clashes = [block.node for block in blocks if block.node in taken or block.source in taken]
    if clashes:
        raise SupplyError(f"node or source names already in the deck: {', '.join(clashes)}")
    return blocks, unsupplied, rewrites


def rewrite_instance(statement, rail, node):
    name, *rest = statement.tokens
    nodes, _ = instance_parts(statement)
    rest = [node if index < len(nodes) and token.lower() == rail else token for index, token in enumerate(rest)]
    line = " ".join([name, *rest])
    if statement.comment:
        line += " " + statement.comment.strip()
    return line + "\n"


def control_lines(lines, blocks, raw_name):
    vectors = [f"i({block.source})" for block in blocks]
    control = [statement for statement in statements(lines) if statement.keyword in (".control", ".endc")]
    if len(control) != 2 or control[0].keyword != ".control":
        raise SupplyError("the deck must hold one .control section")
    inside = [statement for statement in statements(lines) if control[0].first < statement.first < control[1].first]
    saves = [statement for statement in inside if statement.keyword == "save"]
    writes = [statement for statement in inside if statement.keyword == "write"]
    analyses = [statement for statement in inside if statement.keyword == "tran"]
    if not analyses:
        raise SupplyError("the deck's control section runs no tran")

    saved = {token.lower() for statement in saves for token in statement.tokens[1:]}
    extra = [f"i({SUPPLY})"] if saves and f"i({SUPPLY})" not in saved else []
    after = {}
    if saves:
        after[saves[-1].last] = [f"save {' '.join(extra + vectors)}\n"]
    anchor = writes[-1].last if writes else control[1].first - 1
    if anchor < analyses[-1].last:
        raise SupplyError("the deck writes its results before its last tran")
    after[anchor] = after.get(anchor, []) + [f"write {raw_name} i({SUPPLY}) {' '.join(vectors)}\n"]
    return after


def rewrite(files, deck, levels=LEVELS, top=TOP, raw_name=RAW_OUT):
    blocks, unsupplied, rewrites = plan(files, levels, top)
    if not blocks:
        raise SupplyError("no block is supplied from the levels")
    output = {}
    for source, lines in files.items():
        replaced = {}
        after = {}
        for (where, first), (statement, rail, node) in rewrites.items():
            if where == source:
                replaced[first] = (statement.last, rewrite_instance(statement, rail, node))
        if source == deck:
            supplies = [statement for statement in statements(lines)
                        if statement.keyword == SUPPLY and len(statement.tokens) > 2
                        and statement.tokens[1].lower() == SUPPLY]
            if len(supplies) != 1:
                raise SupplyError(f"the deck must hold one source {SUPPLY} on node {SUPPLY}")
            after[supplies[0].last] = [f"{block.source} {SUPPLY} {block.node} 0\n" for block in blocks]
            for index, added in control_lines(lines, blocks, raw_name).items():
                after[index] = after.get(index, []) + added

        result = []
        skip_to = -1
        for index, line in enumerate(lines):
            if index <= skip_to:
                pass
            elif index in replaced:
                skip_to, text = replaced[index]
                result.append(text)
            else:
                result.append(line)
            if source == deck and index == 0:
                result.append(f".global {' '.join(block.node for block in blocks)}\n")
            result.extend(after.get(index, []))
        output[source] = result
    return output, blocks, unsupplied


def spiceinit(run_folder):
    # signoff writes its own .spiceinit at the root of the sim folder, above the run folders
    for parent in run_folder.resolve().parents:
        candidate = parent / "spice" / ".spiceinit"
        if (parent / ".signoff").exists() and candidate.is_file():
            return candidate
    candidate = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICEINIT
    if not candidate.is_file():
        raise SupplyError(f"no .spiceinit above {run_folder} and none in the kit at {candidate}")
    return candidate


def reference_idd(run_folder):
    # figures of the post script, in post.log or run.log
    logs = [run_folder / name for name in ("post.log", "run.log") if (run_folder / name).is_file()]
    if not logs:
        raise SupplyError(f"no post.log or run.log in {run_folder}")
    values = [found["idd_ma"] for found in (figures(log.read_text(errors="replace")) for log in logs)
              if "idd_ma" in found]
    if len(values) != 1:
        raise SupplyError(f"{run_folder} holds idd_ma in {len(values)} logs, exactly one is needed")
    if not values[0] > 0:
        raise SupplyError(f"{run_folder}: idd_ma reads {values[0]}")
    return values[0] * 1e-3


def simulate(folder, deck, log):
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SupplyError("ngspice is not installed")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SupplyError(f"ngspice failed on {deck} ({detail}), see {log}")
    return seconds


def window_means(time, vectors, period=1 / LO_HZ, count=WINDOW_PERIODS):
    return {name: mean_over_periods(time, values, time[-1], period, count) for name, values in vectors.items()}


def check_balance(total_of_blocks, total, reference):
    if not total > 0:
        raise SupplyError(f"supply current reads {total * 1e3:.4g} mA, i({SUPPLY}) must flow out of {SUPPLY}")
    if abs(total_of_blocks - total) > SUM_TOLERANCE * total:
        raise SupplyError(f"blocks add up to {total_of_blocks * 1e3:.4f} mA against {total * 1e3:.4f} mA "
                          f"from i({SUPPLY}), more than {SUM_TOLERANCE:.0%} apart")
    if abs(total_of_blocks - reference) > REFERENCE_TOLERANCE * reference:
        raise SupplyError(f"blocks add up to {total_of_blocks * 1e3:.4f} mA against idd_ma = {reference * 1e3:.4f} "
                          f"of the run folder, more than {REFERENCE_TOLERANCE:.0%} apart")


def by_cell(blocks, currents):
    groups = {}
    for block in blocks:
        paths, current = groups.get(block.cell, ([], 0.0))
        groups[block.cell] = (paths + [block.path], current + currents[block.source])
    return groups


def measure(folder, blocks):
    plot = raw.load(folder / RAW_OUT)
    vectors = {block.source: plot.vector(f"i({block.source})") for block in blocks}
    vectors[SUPPLY] = plot.vector(f"i({SUPPLY})")
    means = window_means(plot.scale, vectors)
    return means, -means.pop(SUPPLY)


def write_csv(path, groups):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "instances", "current_ma"])
        for cell, (paths, current) in groups.items():
            writer.writerow([cell, " ".join(paths), f"{current * 1e3:.5g}"])


def table(groups, total_of_blocks, total, reference, unsupplied):
    width = max(len(cell) for cell in groups)
    lines = [f"{'block':<{width}}  {'current (mA)':>12}  instances"]
    for cell, (paths, current) in groups.items():
        lines.append(f"{cell:<{width}}  {current * 1e3:12.4f}  {' '.join(paths)}")
    lines.append(f"{'sum':<{width}}  {total_of_blocks * 1e3:12.4f}")
    lines.append(f"{'i(' + SUPPLY + ')':<{width}}  {total * 1e3:12.4f}  same run")
    lines.append(f"{'idd_ma':<{width}}  {reference * 1e3:12.4f}  run folder")
    if unsupplied:
        lines.append("no vdd connection: " + ", ".join(f"{block.cell} ({block.path})" for block in unsupplied))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="supply current by block of a calibrate run")
    parser.add_argument("--run", required=True, help="run folder of the calibrate bench")
    parser.add_argument("--out", required=True, help="folder for the rewritten deck, its run and supply.csv")
    args = parser.parse_args(argv)

    try:
        run_folder = Path(args.run)
        out = Path(args.out)
        if not run_folder.is_dir():
            raise SupplyError(f"run folder {run_folder} does not exist")
        if out.resolve() == run_folder.resolve() or run_folder.resolve() in out.resolve().parents:
            raise SupplyError("the output folder must lie outside the run folder")
        reference = reference_idd(run_folder)

        files = read_deck(run_folder, DECK)
        rewritten, blocks, unsupplied = rewrite(files, Path(DECK))
        out.mkdir(parents=True, exist_ok=True)
        for relative, lines in rewritten.items():
            target = out / (DECK_OUT if relative == Path(DECK) else relative)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("".join(lines))
        shutil.copy(spiceinit(run_folder), out / ".spiceinit")
        (out / RAW_OUT).unlink(missing_ok=True)

        seconds = simulate(out, DECK_OUT, out / LOG_OUT)
        currents, total = measure(out, blocks)
        total_of_blocks = sum(currents.values())
        check_balance(total_of_blocks, total, reference)

        groups = by_cell(blocks, currents)
        write_csv(out / CSV_OUT, groups)
    except (SupplyError, MeasureError, RawError, OSError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    print(table(groups, total_of_blocks, total, reference, unsupplied))
    print(f"ngspice took {seconds / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
