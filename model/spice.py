import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
LEVELS = [ROOT / "spice" / "tia.spice", ROOT / "spice" / "channel.spice"]
JOBS = 3

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^\s*\.option\s+seed\s*=.*$", re.IGNORECASE)

# lines of an ngspice log that void a run, though ngspice may still exit 0
FATAL = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error",
        r"\berror:",
        r"timestep too small",
        r"iteration limit",
        r"no such vector",
        r"could not find",
        r"unknown subckt",
        r"simulation\(s\) aborted",
        r"measure .* failed",
        r"is not a valid",
        r"unknown model type",
        r"model issue",
    )
]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temp = float(environment["SIGNOFF_TEMP"])
        except ValueError as error:
            raise SimulationError(f"garbled corner: {error}") from None
        corner = cls(environment["SIGNOFF_CORNER"], vdd, temp, Path(environment["SIGNOFF_HEADER"]),
                     Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        if not corner.folder.is_dir():
            raise SimulationError(f"run folder {corner.folder} does not exist")
        return corner


def mismatch_header(text, seed):
    # the kit's mismatch sections sit beside each corner section as NAME_mismatch
    lines = []
    seeded = False
    for line in text.splitlines():
        match = LIBRARY.match(line)
        if match:
            path, section = match.groups()
            wanted = section + "_mismatch"
            if Path(path).is_file() and re.search(rf"^\s*\.lib\s+{re.escape(wanted)}\s*$",
                                                  Path(path).read_text(errors="replace"),
                                                  re.IGNORECASE | re.MULTILINE):
                line = f".lib {path} {wanted}"
        elif SEED.match(line):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def compose(template, corner, name, header=None, levels=True, params=None):
    # the template's title, then the corner's models and cells, then the template's body with its
    # relative includes made absolute, because the deck runs in the signoff run folder
    source = template if isinstance(template, Path) else DECKS / template
    if not source.is_file():
        raise SimulationError(f"deck {source} does not exist")
    title, *body = source.read_text().splitlines()
    lines = [title]
    if header is None:
        lines.append(f".include {corner.header}")
    else:
        path = corner.folder / f"{name}.header.spice"
        path.write_text(header)
        lines.append(f".include {path}")
    lines.append(f".include {corner.netlist}")
    if levels:
        lines += [f".include {path}" for path in LEVELS]
    for line in body:
        match = INCLUDE.match(line)
        if match and ROOT / "benches" / "include" / "channel.sp" == (source.parent / match.group(1)).resolve():
            continue
        if params and line.strip().lower() == ".end":
            lines += [f".param {key}={value}" for key, value in params.items()]
        if match and not Path(match.group(1)).is_absolute():
            target = (source.parent / match.group(1)).resolve()
            if not target.exists():
                target = corner.folder / match.group(1)
            line = f".include {target}"
        lines.append(line)
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def figures(text):
    result = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        result[match.group(1)] = value
    return result


def check_log(name, text, code):
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FATAL):
            raise SimulationError(f"{name}: {line.strip()}")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}")


def run(decks, jobs=JOBS):
    # at most `jobs` ngspice processes at once, one thread each; returns figures and CPU seconds a deck
    pending = list(decks)
    running = {}
    results = {}
    try:
        while pending or running:
            while pending and len(running) < jobs:
                deck = pending.pop(0)
                # ngspice's notes on stderr land in the middle of a figure's line when both streams
                # share one file, so figures are read from stdout alone
                log = deck.with_suffix(".log")
                errors = deck.with_suffix(".err")
                handles = (log.open("w"), errors.open("w"))
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handles[0],
                                           stderr=handles[1])
                running[process.pid] = (process, deck, (log, errors), handles)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            process, deck, (log, errors), handles = running.pop(pid)
            for handle in handles:
                handle.close()
            process.returncode = os.waitstatus_to_exitcode(status)
            text = log.read_text(errors="replace")
            check_log(deck.name, text + "\n" + errors.read_text(errors="replace"), process.returncode)
            results[deck.stem] = (figures(text), usage.ru_utime + usage.ru_stime)
    finally:
        # a failed deck stops the others that this call started
        for process, _, _, handles in running.values():
            process.kill()
            process.wait()
            for handle in handles:
                handle.close()
    return results


def finite(name, values, keys):
    missing = [key for key in keys if key not in values]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} in the log")
    bad = [key for key in keys if not math.isfinite(values[key])]
    if bad:
        raise SimulationError(f"{name}: {', '.join(bad)} not finite")
    return [values[key] for key in keys]
