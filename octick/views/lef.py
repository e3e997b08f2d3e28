import os
import re
from pathlib import Path

from . import ViewsError

SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


def kit_lef():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ViewsError("PDK_ROOT is not set, so the kit's LEF cannot be found")
    return Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def read_sizes(path):
    """Width and height (um) of every MACRO and SITE in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: missing")
    sizes = {}
    block = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if block is None and words[0] in ("MACRO", "SITE") and len(words) >= 2:
            block = words[1]
            continue
        if block is None and words[0] == "PROPERTYDEFINITIONS":
            block = words[0]
            continue
        if block is None:
            continue
        if words == ["END", block]:
            block = None
            continue
        if words[0] == "SIZE":
            m = SIZE.match(line.strip())
            try:
                size = (float(m[1]), float(m[2])) if m else None
            except ValueError:
                size = None
            if size is None or min(size) <= 0:
                raise ViewsError(f"{path}:{number}: {block}: cannot read {line.strip()!r}")
            if block in sizes:
                raise ViewsError(f"{path}:{number}: {block} has a second SIZE")
            sizes[block] = size
    return sizes


def size(path, macro):
    sizes = read_sizes(path)
    if macro not in sizes:
        raise ViewsError(f"{path}: no SIZE for MACRO {macro}")
    return sizes[macro]


def area_text(width, height):
    """The area as the kit's Liberty prints it, in um2 to 4 decimals with no trailing zeros."""
    return f"{width * height:.4f}".rstrip("0").rstrip(".")
