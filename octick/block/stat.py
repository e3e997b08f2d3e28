import math
import re
from dataclasses import dataclass

from . import BlockError

MODULE = re.compile(r"^=== (.+) ===$")
ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S.*)$")
CHIP = re.compile(r"^Chip area for module '\\?(\S+)': (\S+)$")
UNKNOWN = re.compile(r"^Area for cell type \\?(\S+) is unknown!$")
SEQUENTIAL = re.compile(r"^of which used for sequential elements: ")

# Yosys prints each cell type's area to three decimals.
ROUNDING_UM2 = 0.0005


@dataclass
class Stat:
    area: float   # um2, the chip area line
    cells: dict   # cell type: (count, area of all its instances in um2)


def number(text, where, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BlockError(f"{where}: {text!r} is not a usable number")
    return value


def parse(text, top, name="stat"):
    """The chip area and the cells by type of one flattened module in Yosys's `stat -liberty`
    report."""
    lines = [line.strip() for line in text.splitlines()]
    modules = [(i, m[1]) for i, line in enumerate(lines) if (m := MODULE.match(line))]
    if not modules:
        raise BlockError(f"{name}: no module section, so the report is empty or cut short")
    if [module for _, module in modules] != [top]:
        found = ", ".join(module for _, module in modules)
        raise BlockError(f"{name}: reports {found}, not the flattened module {top} alone")
    start = modules[0][0] + 1

    # HEADER
    i = start
    header = []
    while i < len(lines) and (not lines[i] or lines[i][0] in "+|"):
        header.append(lines[i])
        i += 1
    if not any("Local Area" in line for line in header):
        raise BlockError(f"{name}: no area column, so stat was run without -liberty")

    # SUMMARY AND CELL TABLE
    total = None
    cells = {}
    while i < len(lines) and lines[i]:
        m = ROW.match(lines[i])
        where = f"{name}:{i + 1}"
        if not m:
            raise BlockError(f"{where}: cannot read {lines[i]!r}")
        count = number(m[1], where, int)
        if total is None:
            if m[3] == "cells":
                total = count
            i += 1
            continue
        cell = m[3]
        if cell in cells:
            raise BlockError(f"{where}: {cell} is listed twice")
        cells[cell] = (count, None if m[2] == "-" else number(m[2], where))
        i += 1
    if total is None:
        raise BlockError(f"{name}: no cells row, so the report is cut short")

    # FOOTER
    chip = None
    unknown = []
    for j in range(i, len(lines)):
        line = lines[j]
        if not line or SEQUENTIAL.match(line):
            continue
        if m := UNKNOWN.match(line):
            unknown.append(m[1])
        elif m := CHIP.match(line):
            if m[1] != top or chip is not None:
                raise BlockError(f"{name}:{j + 1}: unexpected {line!r}")
            chip = number(m[2], f"{name}:{j + 1}")
        else:
            raise BlockError(f"{name}:{j + 1}: cannot read {line!r}")

    # CHECKS
    unknown += [cell for cell, (_, area) in cells.items() if area is None and cell not in unknown]
    if unknown:
        raise BlockError(f"{name}: no Liberty area for {', '.join(unknown)} (a blackbox or a "
                         f"cell missing from every Liberty file given)")
    if unmapped := [cell for cell in cells if cell.startswith("$")]:
        raise BlockError(f"{name}: unmapped cells {', '.join(unmapped)}")
    if not cells:
        raise BlockError(f"{name}: {top} holds no cells")
    counted = sum(count for count, _ in cells.values())
    if counted != total:
        raise BlockError(f"{name}: the cell table adds up to {counted} cells, not the "
                         f"{total} stated, so it is cut short or garbled")
    if chip is None:
        raise BlockError(f"{name}: no chip area line, so the report is cut short")
    if chip == 0:
        raise BlockError(f"{name}: the chip area is 0 um2")
    summed = sum(area for _, area in cells.values())
    if abs(summed - chip) > ROUNDING_UM2 * len(cells):
        raise BlockError(f"{name}: the cell areas add up to {summed:.4f} um2, not the chip "
                         f"area {chip:.4f} um2")
    return Stat(area=chip, cells=cells)
