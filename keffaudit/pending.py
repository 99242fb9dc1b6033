"""Guard on the pending list: no accuracy check may stand on it."""

import re
from pathlib import Path

PROJECT = "keffaudit"
WILDCARDS = "*?["
ROW = re.compile(r"(\S+)\s+(\S.*)")

# Every spec row of ours is an exactness or accuracy gate, and an arcs item means the
# written library holds a model that misses, so both checks are refused whole.
# CHECK -> (how ITEM is tested, fragments)
#   any       every row of the check, with or without an item
#   contains  items that contain a fragment
ACCURACY = {
    "reference": ("any", ()),
    "arcs": ("any", ()),
    "spec": ("any", ()),
    "goals": ("contains", ("kit_median",)),
}


class PendingError(Exception):
    pass


def literal_prefix(pattern):
    cut = min((pattern.index(c) for c in WILDCARDS if c in pattern), default=len(pattern))
    return pattern[:cut]


def is_glob(pattern):
    return any(c in pattern for c in WILDCARDS)


def names_project(name):
    if not is_glob(name):
        return name == PROJECT or name.startswith(PROJECT + "-")
    prefix = literal_prefix(name)
    return prefix.startswith(PROJECT) or PROJECT.startswith(prefix)


def names_accuracy(name, check, item):
    """True when the row could cover an accuracy item of signoff."""
    if not names_project(name) or check not in ACCURACY:
        return False
    test, fragments = ACCURACY[check]
    if test == "any" or item is None:
        return True

    # An ITEM may be a glob, so it is taken as accuracy whenever it could match one.
    return is_glob(item) or any(fragment in item for fragment in fragments)


def split_key(key, number):
    parts = key.split(":", 2)
    if len(parts) < 2 or not parts[0] or not parts[1]:
        raise PendingError(f"line {number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
    if is_glob(parts[1]):
        raise PendingError(f"line {number}: key {key!r} has a wildcard in its CHECK")
    if len(parts) == 3 and not parts[2]:
        raise PendingError(f"line {number}: key {key!r} has an empty ITEM")
    return parts[0], parts[1], parts[2] if len(parts) == 3 else None


def check_rows(text):
    rows = []
    seen = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue

        match = ROW.fullmatch(line)
        if not match:
            raise PendingError(f"line {number}: {line!r} is not a key and a reason")
        key, reason = match.group(1), match.group(2).strip()
        name, check, item = split_key(key, number)
        if key in seen:
            raise PendingError(f"line {number}: key {key} is already on line {seen[key]}")
        seen[key] = number

        if names_accuracy(name, check, item):
            raise PendingError(f"line {number}: {key} names an accuracy check, which must "
                               "pass and can never stand on the pending list")
        rows.append((key, reason))
    return rows


def check_file(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"cannot read {path}: {error}") from error
    return check_rows(text)


def left_out_cells(rows, corner="tt"):
    """Cells that stand as NAME:liberty:CELL/CORNER/present rows."""
    cells = []
    for key, _ in rows:
        name, check, item = split_key(key, 0)
        parts = (item or "").split("/")
        if names_project(name) and check == "liberty" and len(parts) == 3 \
                and parts[1:] == [corner, "present"]:
            cells.append(parts[0])
    return cells


def left_out_constraints(rows):
    """Constraint tables that stand as left_out:constraint:CELL/PIN/TIMING_TYPE/TABLE rows."""
    tables = []
    for key, _ in rows:
        name, check, item = split_key(key, 0)
        if name != "left_out" or check != "constraint":
            continue
        parts = (item or "").split("/")
        if len(parts) != 4 or not all(parts) or is_glob(item):
            raise PendingError(f"{key}: a left-out constraint is CELL/PIN/TIMING_TYPE/TABLE")
        tables.append(tuple(parts))
    return tables
