import re
import sys
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

# TOLERANCES
# Numbers are compared as the decimal text of the file, so an entry exactly at its
# tolerance passes and no float rounding moves it across.
TIME_FLOOR = Decimal("0.002")  # ns
FRACTION = Decimal("0.05")
TIME_UNIT = "1ns"

TIME, RATIO, EQUAL = "time", "ratio", "equal"
OTHER = "other numbers"

# kinds in the order printed, other constraint types after removal_rising
KINDS = {
    "cell delay": TIME,
    "transition": TIME,
    "setup_rising": TIME,
    "hold_rising": TIME,
    "recovery_rising": TIME,
    "removal_rising": TIME,
    "min_pulse_width": TIME,
    "minimum_period": TIME,
    "internal power": RATIO,
    "pin capacitance": RATIO,
    "leakage": RATIO,
    OTHER: EQUAL,
}
CONSTRAINT_AFTER = "removal_rising"

TABLE_KINDS = {
    "cell_rise": "cell delay", "cell_fall": "cell delay",
    "rise_transition": "transition", "fall_transition": "transition",
    "rise_power": "internal power", "fall_power": "internal power",
}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
PIN_KINDS = {
    "capacitance": "pin capacitance", "rise_capacitance": "pin capacitance",
    "fall_capacitance": "pin capacitance", "min_period": "minimum_period",
    "min_pulse_width_high": "min_pulse_width", "min_pulse_width_low": "min_pulse_width",
}

# attributes that tell two groups of one name apart
SELECTORS = ("related_pin", "related_pg_pin", "timing_type", "timing_sense", "when")

INDEX = re.compile(r"index_(\d+)$")

HEADER = ("octick.views compare: time kinds pass where |new - old| <= max(2 ps, 5 % of |old|), "
          "internal power, pin capacitance and leakage where |new - old| <= 5 % of |old| "
          "(two zeros are equal), other numbers where equal")


class CompareError(Exception):
    """A Liberty file that is missing, cannot be read or cannot be compared."""


# READING

@dataclass
class Item:
    where: str
    parent: tuple
    kind: str | None = None  # a kind for numbers and tables, None for the structure
    value: object = None
    points: tuple = ()  # index vectors of a table


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def decimal(value, where):
    try:
        number = Decimal(repr(value) if isinstance(value, float) else str(value).strip())
    except InvalidOperation:
        raise CompareError(f"{where}: {str(value).strip()!r} is not a number") from None
    if not number.is_finite():
        raise CompareError(f"{where}: {value} is not a finite number")
    return number


def numbers(value, where):
    """The rows of numbers in one quoted string or a list of them (an index or values)."""
    rows = []
    for string in value if isinstance(value, list) else [value]:
        if not isinstance(string, EscapedString):
            raise CompareError(f"{where}: expected quoted numbers, found {string!r}")
        words = string.value.replace("\\\n", "").split(",")
        rows.append(tuple(decimal(w, where) for w in words))
    if not rows:
        raise CompareError(f"{where}: no numbers")
    return rows


class Reader:
    """Every group, attribute and table of one Liberty file, by a key that does not depend on
    the order of groups in the file."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.exists():
            raise CompareError(f"{self.path}: missing")
        try:
            source = self.path.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise CompareError(f"{self.path}: cannot be read ({e})") from None
        try:
            library = parse_liberty(source)
        except Exception as e:
            raise CompareError(f"{self.path}: not Liberty ({e})") from None
        if library.group_name != "library":
            raise CompareError(f"{self.path}: the top group is {library.group_name}, not library")
        unit = library.get_attributes("time_unit")
        if [text(u) for u in unit] != [TIME_UNIT]:
            found = ", ".join(text(u) for u in unit) or "none"
            raise CompareError(f"{self.path}: time_unit {found} where {TIME_UNIT} is expected")

        self.templates = {g.args[0]: g for g in library.groups
                          if g.group_name.endswith("_template") and g.args}
        self.items = {}
        root = ()
        self.items[root] = Item("library", None)
        self.items[root + (("name",),)] = Item("library name", root,
                                                value=" ".join(text(a) for a in library.args))
        try:
            self.walk(library, root, "")
        except CompareError as e:
            raise CompareError(f"{self.path}: {e}") from None
        except Exception as e:
            raise CompareError(f"{self.path}: cannot be compared ({e!r})") from None

    def add(self, key, item):
        self.items[key] = item

    def walk(self, group, key, where, parent=None):
        table = "values" in group
        if table and len(group.get_attributes("values")) != 1:
            raise CompareError(f"{where}: {len(group.get_attributes('values'))} values where 1 "
                               f"is expected")

        for define in group.defines:
            label = f"define {define.attribute_name} of {define.group_name}"
            self.add(key + (("define", define.attribute_name, define.group_name),),
                     Item(f"{where} {label}".strip(), key, value=define.attribute_type))

        seen = Counter()
        for attribute in group.attributes:
            name, value = attribute.name, attribute.value
            seen[name] += 1
            akey = key + (("attr", name, seen[name]),)
            label = f"{where or 'library'} {name}"
            if seen[name] > 1:
                label += f" ({seen[name]})"
            if name == "values" and table:
                continue
            if INDEX.match(name):
                vector = numbers(value, label)
                if len(vector) != 1:
                    raise CompareError(f"{label}: {len(vector)} strings where 1 is expected")
                self.add(akey, Item(label, key, value=vector[0]))
            elif isinstance(value, list):
                for k, element in enumerate(value):
                    self.scalar(akey + (k,), f"{label}[{k}]", key, element, OTHER)
            else:
                self.scalar(akey, label, key, value, attribute_kind(group.group_name, name))

        if table:
            self.table(group, key, where, parent)

        seen = Counter()
        for child in group.groups:
            identity = group_key(child)
            seen[identity] += 1
            ckey = key + (identity + (seen[identity],),)
            label = group_label(child, where)
            if seen[identity] > 1:
                label += f" ({seen[identity]})"
            self.add(ckey, Item(label, key))
            if "values" in child:
                self.add(ckey + (("args",),), Item(f"{label} template", ckey,
                                                   value=", ".join(text(a) for a in child.args)))
            self.walk(child, ckey, label, group)

    def scalar(self, key, where, parent, value, kind):
        if is_number(value):
            self.add(key, Item(where, parent, kind, decimal(value, where)))
        else:
            self.add(key, Item(where, parent, value=f"{type(value).__name__} {text(value)}"))

    def table(self, group, key, where, parent):
        name = group.group_name
        if name in TABLE_KINDS:
            kind = TABLE_KINDS[name]
        elif name in CONSTRAINT_TABLES:
            types = [text(v) for v in parent.get_attributes("timing_type")] \
                if parent is not None and parent.group_name == "timing" else []
            if len(types) != 1:
                raise CompareError(f"{where}: a constraint table outside a timing group with "
                                   f"one timing_type")
            kind = types[0]
        else:
            raise CompareError(f"{where}: no tolerance is known for {name} tables")

        indices = {}
        template = self.templates.get(text(group.args[0])) if group.args else None
        for source in (template, group):
            if source is None:
                continue
            for attribute in source.attributes:
                if m := INDEX.match(attribute.name):
                    indices[int(m[1])] = numbers(attribute.value, f"{where} {attribute.name}")[0]
        if sorted(indices) not in ([], [1], [1, 2]):
            raise CompareError(f"{where}: indices {sorted(indices)} where index_1 and at most "
                               f"index_2 are expected")
        points = tuple(indices[k] for k in sorted(indices))

        rows = numbers(group.get_attributes("values")[0], f"{where} values")
        if len(points) == 2:
            shape = (len(points[0]), len(points[1]))
        else:
            shape = (1, len(points[0]) if points else 1)
        if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
            raise CompareError(f"{where}: values of {len(rows)} rows of "
                               f"{', '.join(str(len(r)) for r in rows)} where the indices give "
                               f"{shape[0]} of {shape[1]}")
        self.add(key + (("values",),), Item(where, key, kind, rows, points))


def attribute_kind(group_name, name):
    if group_name == "pin" and name in PIN_KINDS:
        return PIN_KINDS[name]
    if (group_name, name) in (("cell", "cell_leakage_power"), ("leakage_power", "value")):
        return "leakage"
    return OTHER


def group_key(group):
    if "values" in group:
        return (group.group_name,)
    selectors = tuple((name, text(v)) for name in SELECTORS for v in group.get_attributes(name))
    return (group.group_name, tuple(text(a) for a in group.args), selectors)


def group_label(group, where):
    name = group.group_name
    args = ", ".join(text(a) for a in group.args)

    def selected(name):
        values = group.get_attributes(name)
        return text(values[0]) if values else None

    if name == "cell":
        return args
    if name in ("pin", "bus", "pg_pin"):
        return f"{where}/{args}"
    if name in ("timing", "internal_power", "leakage_power"):
        label = selected("timing_type") or name
        if related := selected("related_pin"):
            label += f" from {related}"
        if when := selected("when"):
            label += f" when {when}"
        return f"{where} {label}".strip()
    if "values" in group:
        return f"{where} {name}"
    return f"{where} {name} ({args})".strip()


# COMPARING

def tolerance(kind_type, old):
    if kind_type == TIME:
        return max(TIME_FLOOR, FRACTION * abs(old))
    if kind_type == RATIO:
        return FRACTION * abs(old)
    return Decimal(0)


def relative(difference, old):
    if difference == 0:
        return Decimal(0)
    if old == 0:
        return Decimal("Infinity")
    return abs(difference) / abs(old)


@dataclass
class Entry:
    where: str
    old: Decimal
    new: Decimal

    @property
    def difference(self):
        return self.new - self.old


class Tally:
    """The entries of one kind, the largest difference among them, and the worst against its
    own tolerance. The first entry is kept when two are equal."""

    def __init__(self, kind):
        self.kind = kind
        self.type = kinds_type(kind)
        self.count = 0
        self.outside = 0
        self.largest = None
        self.largest_size = None
        self.worst = None
        self.worst_ratio = None

    def size(self, entry):
        if self.type == TIME:
            return abs(entry.difference)
        return relative(entry.difference, entry.old)

    def add(self, entry):
        self.count += 1
        limit = tolerance(self.type, entry.old)
        difference = abs(entry.difference)
        if difference > limit:
            self.outside += 1
        ratio = relative(difference, limit)
        if self.worst is None or ratio > self.worst_ratio:
            self.worst, self.worst_ratio = entry, ratio
        size = self.size(entry)
        if self.largest is None or size > self.largest_size:
            self.largest, self.largest_size = entry, size

    def passes(self, entry):
        return abs(entry.difference) <= tolerance(self.type, entry.old)

    def show(self, entry):
        if self.type == TIME:
            shown = f"{entry.difference * 1000:+.3f} ps"
        elif entry.old == 0 and entry.difference != 0:
            shown = "from 0"
        else:
            shown = f"{relative(entry.difference, entry.old) * 100 * sign(entry.difference):+.3f} %"
        return f"{shown:>11}  {entry.where}  old {entry.old} new {entry.new}"


def sign(x):
    return -1 if x < 0 else 1


def kinds_type(kind):
    return KINDS.get(kind, TIME)


def ordered_kinds(found):
    extra = sorted(k for k in found if k not in KINDS)
    out = []
    for kind in KINDS:
        out.append(kind)
        if kind == CONSTRAINT_AFTER:
            out += extra
    return out


def location(points, i, j):
    if len(points) == 2:
        return f"[{i}][{j}] ({points[0][i]}, {points[1][j]})"
    if len(points) == 1:
        return f"[{j}] ({points[0][j]})"
    return ""


def entries(old, new):
    if old.points:
        for i, (row_old, row_new) in enumerate(zip(old.value, new.value)):
            for j, (a, b) in enumerate(zip(row_old, row_new)):
                yield Entry(f"{old.where} {location(old.points, i, j)}".strip(), a, b)
    elif isinstance(old.value, list):
        yield Entry(old.where, old.value[0][0], new.value[0][0])
    else:
        yield Entry(old.where, old.value, new.value)


def shown(value):
    if isinstance(value, tuple):
        return "(" + ", ".join(str(v) for v in value) + ")"
    return str(value)


def compare(old, new):
    """Kind tallies and structure differences of two read files."""
    structure = []
    tallies = {}
    for key in list(old.items) + [k for k in new.items if k not in old.items]:
        a, b = old.items.get(key), new.items.get(key)
        if a is None or b is None:
            item, there, other = (a, "old", new.items) if b is None else (b, "new", old.items)
            if item.parent in other:
                what = "a number" if item.kind else "present"
                structure.append(f"{item.where}: {what} in the {there} file only")
            continue
        if (a.kind is None) != (b.kind is None):
            structure.append(f"{a.where}: {shown(a.value)} in the old file, "
                             f"{shown(b.value)} in the new")
            continue
        if a.kind is None:
            if a.value != b.value:
                structure.append(f"{a.where}: {shown(a.value)} in the old file, "
                                 f"{shown(b.value)} in the new")
            continue
        if a.points != b.points:
            continue  # the index items report it
        tally = tallies.setdefault(a.kind, Tally(a.kind))
        for entry in entries(a, b):
            tally.add(entry)
    return tallies, structure


def present(reader):
    return {item.kind for item in reader.items.values() if item.kind}


# REPORT

def pair_report(old_path, new_path, out):
    """Print one pair's lines and give its exit status and the kinds outside tolerance."""
    print(f"old {old_path}, new {new_path}", file=out)
    readers = []
    for path in (old_path, new_path):
        try:
            readers.append(Reader(path))
        except CompareError as e:
            print(f"  error: {e}", file=out)
    if len(readers) != 2:
        print("  not compared", file=out)
        return 2, 0
    old, new = readers
    tallies, structure = compare(old, new)
    in_old, in_new = present(old), present(new)

    failed = 0
    for kind in ordered_kinds(in_old | in_new):
        label = f"  {kind:<16}"
        if kind not in in_old and kind not in in_new:
            print(f"{label} absent from both files", file=out)
            continue
        # the structure lines below say which group is missing or differs
        if kind not in in_old or kind not in in_new:
            there = "old" if kind in in_old else "new"
            print(f"{label} in the {there} file only  FAIL", file=out)
            continue
        tally = tallies.get(kind)
        if tally is None:
            print(f"{label} no table of equal indices in both files  FAIL", file=out)
            continue
        verdict = "PASS" if tally.outside == 0 else f"FAIL, {tally.outside} outside"
        print(f"{label} {tally.show(tally.largest)}  ({plural(tally.count, 'entry', 'entries')})"
              f"  {verdict}", file=out)
        if tally.outside:
            failed += 1
            if tally.passes(tally.largest):
                print(f"  {'':<16} worst against its tolerance: {tally.show(tally.worst)}",
                      file=out)
    for line in structure:
        print(f"  structure: {line}", file=out)
    if structure:
        return 2, failed
    return (1 if failed else 0), failed


def plural(count, one, many=None):
    return f"{count} {one if count == 1 else many or one + 's'}"


def run(files, out=sys.stdout):
    if not files or len(files) % 2:
        print("octick.views compare: expected pairs of Liberty files, OLD NEW [OLD NEW ...]",
              file=out)
        return 2
    print(HEADER, file=out)
    status, failed, errors = 0, 0, 0
    pairs = list(zip(files[0::2], files[1::2]))
    for old, new in pairs:
        code, kinds = pair_report(old, new, out)
        status = max(status, code)
        failed += kinds
        errors += code == 2
    if status == 0:
        print(f"octick.views compare: PASS, every kind of {plural(len(pairs), 'pair')} within "
              f"tolerance", file=out)
        return 0
    reasons = []
    if failed:
        reasons.append(f"{plural(failed, 'kind')} outside tolerance")
    if errors:
        reasons.append(f"{plural(errors, 'pair')} missing, unreadable or of another structure")
    print(f"octick.views compare: FAIL, {' and '.join(reasons)}", file=out)
    return status
