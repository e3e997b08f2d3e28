import csv
import io
import json
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def case_project(tmp_path):
    """A scratch project root with the test inverter's parameters in cells/."""
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    return tmp_path


def case_toml(project, name="oc_case_inv"):
    return project / "cells" / name / f"{name}.toml"


def edit(project, old, new, name="oc_case_inv"):
    """Change one line of a test cell's parameters; the old text must be there."""
    path = case_toml(project, name)
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


# VALUES.CSV OF A SIGNOFF RUN

class ValuesError(Exception):
    pass


def read_values(text, rows, corner, netlist=None):
    """The value of each row at the corner, from the netlist named (layout or schematic)
    or from either."""
    table = csv.DictReader(io.StringIO(text))
    if not {"row", "where", "value"} <= set(table.fieldnames or ()):
        raise ValuesError(f"values.csv has no row, where and value columns: {table.fieldnames}")
    found = {}
    for line in table:
        row = line["row"]
        if row not in rows or line["where"] != corner:
            continue
        if netlist is not None and line.get("netlist") != netlist:
            continue
        if row in found:
            raise ValuesError(f"{row} is in values.csv twice at {corner}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise ValuesError(f"{row} = {line['value']!r} in values.csv is not a number")
        found[row] = value
    if missing := [row for row in rows if row not in found]:
        on = f" on the {netlist}" if netlist else ""
        raise ValuesError(f"values.csv has no {', '.join(missing)} at {corner}{on}")
    return found


# CHARACTERISATION RESULTS

# The cases hold the typical corner, and the other two are copies with their own corner.
CHAR_CORNERS = {
    "typ_1p20V_25C": ("tt", 1.2, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
    "fast_1p32V_m40C": ("ff", 1.32, -40),
}


@pytest.fixture
def char_dir(tmp_path):
    """A build/char of three corners made from tests/cases/char/typ_1p20V_25C."""
    root = tmp_path / "char"
    for corner, (process, vdd, temp) in CHAR_CORNERS.items():
        (root / corner).mkdir(parents=True)
        for case in sorted((CASES / "char" / "typ_1p20V_25C").glob("*.json")):
            data = json.loads(case.read_text())
            data["corner"] = {"name": corner, "process": process, "vdd": vdd, "temp": temp}
            (root / corner / case.name).write_text(json.dumps(data, indent=1))
    return root


def edit_result(char_dir, corner, cell, change):
    """Apply change to one result's JSON data and write it back."""
    path = char_dir / corner / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1))
    return path
