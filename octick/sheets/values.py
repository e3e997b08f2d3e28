import csv
import io
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from octick.views import CORNERS

from . import SheetsError

COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("layout", "schematic")
WHERE = re.compile(r"^(?P<corner>\S+)(?: temp=(?P<temp>-?\d+(?:\.\d+)?)| sample (?P<sample>\d+))?$")


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    temp: float | None
    sample: int | None
    value: float
    unit: str

    @property
    def kind(self):
        if self.temp is not None:
            return "temp"
        if self.sample is not None:
            return "sample"
        return "corner"


class Values:
    """The layout's lines of a sign-off run's spec/values.csv, by row."""

    def __init__(self, path, text=None):
        self.path = Path(path)
        if text is None:
            if not self.path.is_file():
                raise SheetsError(f"{self.path}: missing; `make signoff` writes it")
            try:
                text = self.path.read_text()
            except UnicodeDecodeError as e:
                raise SheetsError(f"{self.path}: not text ({e})") from None
        self.rows = {}
        self.schematic_only = set()
        self._read(text)

    def fail(self, line, message):
        raise SheetsError(f"{self.path}:{line}: {message}")

    def _read(self, text):
        table = csv.DictReader(io.StringIO(text), restkey="\0extra")
        names = table.fieldnames or []
        if missing := [c for c in COLUMNS if c not in names]:
            self.fail(1, f"no {', '.join(missing)} column (the header is {','.join(names)!r})")
        seen = set()
        on_schematic = set()
        for line in table:
            number = table.line_num
            if "\0extra" in line or any(line[c] is None for c in COLUMNS):
                self.fail(number, f"not {len(names)} fields")
            row = line["row"].strip()
            if not row:
                self.fail(number, "the row is empty")
            netlist = line["netlist"].strip()
            if netlist not in NETLISTS:
                self.fail(number, f"netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
            where = WHERE.match(line["where"].strip())
            if not where or where["corner"] not in CORNERS:
                self.fail(number, f"where {line['where']!r} is not a corner of "
                                  f"{', '.join(CORNERS)}, alone or with ' temp=T' or ' sample N'")
            key = (row, line["where"].strip(), netlist)
            if key in seen:
                self.fail(number, f"{row} at {key[1]} on the {netlist} is given twice")
            seen.add(key)
            try:
                value = float(line["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                self.fail(number, f"{row} = {line['value']!r} is not a number")
            if netlist != "layout":
                on_schematic.add(row)
                continue
            entry = Value(row=row, corner=where["corner"],
                          temp=None if where["temp"] is None else float(where["temp"]),
                          sample=None if where["sample"] is None else int(where["sample"]),
                          value=value, unit=line["unit"].strip())
            lines = self.rows.setdefault(row, [])
            if lines and lines[0].unit != entry.unit:
                self.fail(number, f"{row} is in {entry.unit!r} here and in {lines[0].unit!r} above")
            if lines and lines[0].kind != entry.kind:
                self.fail(number, f"{row} mixes lines by corner, by temperature and by sample")
            lines.append(entry)
        self.schematic_only = on_schematic - set(self.rows)

    def row(self, name, allow_missing=False):
        """The row's lines, or None where it is absent and absence is allowed."""
        if name in self.rows:
            return self.rows[name]
        if name in self.schematic_only:
            raise SheetsError(f"{self.path}: {name} is there for the schematic only, and a "
                              f"datasheet takes the extracted layout's")
        if allow_missing:
            return None
        raise SheetsError(f"{self.path}: no row {name}; --allow-missing writes the page "
                          f"with the figure marked as not available")


# SIGN-OFF CONFIGURATION

def config_files(config, root="."):
    """A signoff configuration and every file it includes, in the order read, each with its
    TOML tables."""
    found, pending = {}, [Path(config)]
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        if not path.is_file():
            raise SheetsError(f"{path}: missing, so the spec rows cannot be looked up")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
            raise SheetsError(f"{path}: not TOML ({e})") from None
        found[path] = data
        include = data.get("include", [])
        pending += [Path(root) / name for name in ([include] if isinstance(include, str)
                                                   else include)]
    return found


def spec_rows(config, root="."):
    """Every [[spec]] table of a signoff configuration and the files it includes."""
    rows = []
    for path, data in config_files(config, root).items():
        for entry in data.get("spec", []):
            if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
                raise SheetsError(f"{path}: a [[spec]] lacks its name or figure")
            rows.append(entry)
    return rows


def row_of_figure(rows, figure, config):
    """The name of the one row that judges the figure, or None. A row that gates outranks a
    stretch row, because a figure with no bound can only stand in a stretch row."""
    judging = [r for r in rows if r["figure"] == figure]
    gating = [r["name"] for r in judging if not r.get("stretch", False)]
    names = gating or [r["name"] for r in judging]
    if len(names) > 1:
        raise SheetsError(f"{config}: rows {', '.join(names)} all judge {figure}, and a "
                          f"datasheet takes one")
    return names[0] if names else None
