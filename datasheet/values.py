import csv
import json
import math
import re
from pathlib import Path

from model.spice import figures

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
SAMPLE = re.compile(r"^typ sample (\d+)$")


class DatasheetError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


class Values:
    """spec rows from a signoff run's values.csv, and printed figures from its run folders"""

    def __init__(self, root):
        self.root = Path(root)
        self.spec = self.root / "spec"
        path = self.spec / "values.csv"
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror or error}") from None
        if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
            raise DatasheetError(f"{path}: no rows, or not a signoff values table")
        self.rows = {}
        for line, row in enumerate(rows, start=2):
            where = f"{path}:{line}"
            self.rows.setdefault(row["row"], {})[row["where"]] = (number(row["value"], where), row["netlist"])
        self.logs = {}

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"values.csv has no row {name}")
        return self.rows[name]

    def at(self, name, corner):
        if "." in name:
            bench, figure = name.split(".", 1)
            return self.printed(bench, corner, figure)
        entries = self.row(name)
        if corner not in entries:
            raise DatasheetError(f"row {name} has no value at {corner}")
        return entries[corner][0]

    def netlist(self, name):
        kinds = {kind for _, kind in self.row(name).values()}
        if len(kinds) != 1:
            raise DatasheetError(f"row {name} mixes netlists {sorted(kinds)}")
        return kinds.pop()

    def corners(self, name, corners=CORNERS):
        return {corner: self.at(name, corner) for corner in corners}

    def samples(self, name):
        result = {}
        for where, (value, _) in self.row(name).items():
            match = SAMPLE.match(where)
            if match:
                result[int(match.group(1))] = value
        if not result:
            raise DatasheetError(f"row {name} has no mismatch samples")
        return result

    def folder(self, bench, corner):
        folder = self.spec / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"no run folder {folder}")
        return folder

    def printed(self, bench, corner, figure):
        key = (bench, corner)
        if key not in self.logs:
            folder = self.folder(bench, corner)
            paths = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
            if not paths:
                raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
            found = {}
            for path in paths:
                try:
                    found.update(figures(path.read_text(errors="replace")))
                except OSError as error:
                    raise DatasheetError(f"{path}: {error.strerror or error}") from None
            self.logs[key] = (folder, found)
        path, found = self.logs[key]
        if figure not in found:
            raise DatasheetError(f"{path}: no figure {figure}")
        return number(found[figure], f"{path}: {figure}")

    def model(self, corner):
        path = self.folder("model", corner) / "model.json"
        try:
            return json.loads(path.read_text()), path
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None

    def draws(self, corner):
        data, path = self.model(corner)
        try:
            residuals = [number(draw["residual_mv"], f"{path}: draw") for draw in data["draws"]]
        except (KeyError, TypeError) as error:
            raise DatasheetError(f"{path}: no draws ({error})") from None
        if not residuals:
            raise DatasheetError(f"{path}: no draws")
        return residuals
