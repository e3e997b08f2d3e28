import csv
import io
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
