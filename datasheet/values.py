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

    def __init__(self, root, table=True):
        self.root = Path(root)
        self.spec = self.root / "spec"
        self.rows = {}
        self.logs = {}
        if not table:
            if not self.spec.is_dir():
                raise DatasheetError(f"no run folder {self.spec}")
            return
        path = self.spec / "values.csv"
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror or error}") from None
        if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
            raise DatasheetError(f"{path}: no rows, or not a signoff values table")
        for line, row in enumerate(rows, start=2):
            where = f"{path}:{line}"
            self.rows.setdefault(row["row"], {})[row["where"]] = (number(row["value"], where), row["netlist"])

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

    def at_folder(self, bench, corner, settings):
        """run folder of a row's `at` case, named CORNER_KEY_VALUE..."""
        parent = self.spec / bench
        for folder in sorted(parent.glob(f"{corner}_*")):
            words = folder.name[len(corner) + 1:].split("_")
            if len(words) % 2:
                continue
            found = dict(zip(words[::2], words[1::2]))
            try:
                if found.keys() == settings.keys() and all(
                        math.isclose(float(found[key]), float(value)) for key, value in settings.items()):
                    return folder
            except ValueError:
                continue
        wanted = ", ".join(f"{key}={value}" for key, value in settings.items())
        raise DatasheetError(f"no run folder of {bench} at {corner} with {wanted} in {parent}")

    def logs_of(self, folder):
        folder = Path(folder)
        if folder not in self.logs:
            paths = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
            if not paths:
                raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
            found, text = {}, []
            for path in paths:
                try:
                    content = path.read_text(errors="replace")
                except OSError as error:
                    raise DatasheetError(f"{path}: {error.strerror or error}") from None
                found.update(figures(content))
                text.append(content)
            self.logs[folder] = (found, "\n".join(text))
        return self.logs[folder]

    def printed_in(self, folder, figure):
        found, _ = self.logs_of(folder)
        if figure not in found:
            raise DatasheetError(f"{folder}: no figure {figure}")
        return number(found[figure], f"{folder}: {figure}")

    def printed(self, bench, corner, figure):
        return self.printed_in(self.folder(bench, corner), figure)

    def log_text(self, bench, corner):
        return self.logs_of(self.folder(bench, corner))[1]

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
